* behavioural ring as a phase integrator, fitted to the ring at one corner
.subckt dco_phase vdd vss hold phase p0 b0 b1 b2 b3 b4 b5 i0 i1 i2 i3 i4 i5 i6 i7 i8 i9
+ q0 q1 q2 q3 q4 q5 q6
+ params: f0=4g band0=15 integ0=480 prop0=64 ki=58.3u kp=5u coarse=575 phase0=0.75

* codes as numbers
Bband band vss V=(v(b0,vss)+2*v(b1,vss)+4*v(b2,vss)+8*v(b3,vss)+16*v(b4,vss)+32*v(b5,vss))/v(vdd,vss)
Binteg integ vss V=(v(i0,vss)+2*v(i1,vss)+4*v(i2,vss)+8*v(i3,vss)+16*v(i4,vss)+32*v(i5,vss)
+ +64*v(i6,vss)+128*v(i7,vss)+256*v(i8,vss)+512*v(i9,vss))/v(vdd,vss)
Bprop prop vss V=(v(q0,vss)+2*v(q1,vss)+4*v(q2,vss)+8*v(q3,vss)+16*v(q4,vss)+32*v(q5,vss)
+ +64*v(q6,vss))/v(vdd,vss)

* period relative to the fitted one, linear in capacitance
Bperiod period vss V=1+{ki}*(v(integ,vss)-{integ0})+{kp}*(v(prop,vss)-{prop0})+{ki*coarse}*(v(band,vss)-{band0})
* run switches within about 30 mV of half supply, because the retiming flop's
* output moves by millivolts at every clock edge and must not slow the phase
Brun run vss V=0.5*(1-tanh(50*(v(hold,vss)/v(vdd,vss)-0.5)))

* phase in ring cycles on 1 pF
* While held, the phase is pulled to phase0 within about 10 ps, so the ring
* restarts from the same point whatever ran before the hold.
Bphase vss phase I={f0*1p}*v(run,vss)/v(period,vss)-(1-v(run,vss))*0.1*(v(phase,vss)-{phase0})
Cphase phase vss 1p
Rphase phase vss 1e12

* p0 rises at every whole cycle
* A sine keeps the step free of truncation-error limits, because p0 drives nothing.
Bp0 p0 vss V=v(vdd,vss)*0.5*(1+sin(2*pi*v(phase,vss)))
.ends dco_phase
