* behavioural divider by 16 for loop benches, the ratio pins are not used
.subckt toggle_behavioural vdd vss clk rst q params: tau=1p
Bclock high vss V=0.5*(1+tanh(20*(v(clk,vss)/v(vdd,vss)-0.5)))
Breset set vss V=0.5*(1+tanh(20*(v(rst,vss)/v(vdd,vss)-0.5)))

* master follows the inverted output while the clock is low
Bmaster vss m I={1p/tau}*((1-v(high,vss))*(1-v(set,vss))*(v(vdd,vss)-v(q,vss)-v(m,vss))
+ +v(set,vss)*(v(vdd,vss)-v(m,vss)))
Cmaster m vss 1p

* slave follows the master while the clock is high
Bslave vss s I={1p/tau}*(v(high,vss)*(1-v(set,vss))*(v(m,vss)-v(s,vss))+v(set,vss)*(v(vdd,vss)-v(s,vss)))
Cslave s vss 1p

Bout q vss V=v(vdd,vss)*0.5*(1+tanh(20*(v(s,vss)/v(vdd,vss)-0.5)))
.ends toggle_behavioural

* Reset holds every stage high. The ripple counts down, so the first rising
* feedback edge comes on the sixteenth rising clock edge after release.
.subckt divider_behavioural vdd vss clk rst n0 n1 n2 n3 n4 fb fbb
Xstage1 vdd vss clk rst q1 toggle_behavioural
Xstage2 vdd vss q1 rst q2 toggle_behavioural
Xstage3 vdd vss q2 rst q3 toggle_behavioural
Xstage4 vdd vss q3 rst q4 toggle_behavioural
Bfb fb vss V=v(q4,vss)
Bfbb fbb vss V=v(vdd,vss)-v(q4,vss)
.ends divider_behavioural
