* behavioural ring and capacitor banks for loop benches
.subckt dco_behavioural vdd vss hold p0 b0 b1 b2 b3 b4 b5 i0 i1 i2 i3 i4 i5 i6 i7 i8 i9
+ q0 q1 q2 q3 q4 q5 q6
+ params: f0=4g band0=32 integ0=512 prop0=64 kb=0.025 ki=50u kp=5u phase0=0

* codes as numbers
Bband band vss V=(v(b0,vss)+2*v(b1,vss)+4*v(b2,vss)+8*v(b3,vss)+16*v(b4,vss)+32*v(b5,vss))/v(vdd,vss)
Binteg integ vss V=(v(i0,vss)+2*v(i1,vss)+4*v(i2,vss)+8*v(i3,vss)+16*v(i4,vss)+32*v(i5,vss)
+ +64*v(i6,vss)+128*v(i7,vss)+256*v(i8,vss)+512*v(i9,vss))/v(vdd,vss)
Bprop prop vss V=(v(q0,vss)+2*v(q1,vss)+4*v(q2,vss)+8*v(q3,vss)+16*v(q4,vss)+32*v(q5,vss)
+ +64*v(q6,vss))/v(vdd,vss)

* frequency in GHz, more capacitance is slower
Bfreq freq vss V={f0/1g}*(1-{kb}*(v(band,vss)-{band0})-{ki}*(v(integ,vss)-{integ0})-{kp}*(v(prop,vss)-{prop0}))
Brun run vss V=max(0, min(1, 1-v(hold,vss)/v(vdd,vss)))

* phase in cycles on a 1 nF integrator
* While held, the phase is pulled to phase0 within about 10 ps, so the first
* edge after release comes at a known time whatever ran before the hold.
Bphase vss phase I=v(run,vss)*v(freq,vss)-(1-v(run,vss))*100*(v(phase,vss)-{phase0})
Cphase phase vss 1n
Rphase phase vss 1e12

* output edges of about 11 ps at 4 GHz
Bout p0 vss V=v(vdd,vss)*0.5*(1+tanh(8*sin(2*pi*v(phase,vss))))
.ends dco_behavioural
