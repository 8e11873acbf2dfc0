* behavioural sampling detector for loop benches
* early is asserted when the feedback is high at the rising reference edge,
* and both outputs hold until the next rising edge.
.subckt bbpd_behavioural vdd vss ref fb fbb early late params: tau=0.5p
Bfeedback level vss V=0.5+0.5*v(fb,fbb)/v(vdd,vss)
Bclock high vss V=0.5*(1+tanh(20*(v(ref,vss)/v(vdd,vss)-0.5)))

* master tracks the feedback while the reference is low
Bmaster vss m I={1p/tau}*(1-v(high,vss))*(v(level,vss)-v(m,vss))
Cmaster m vss 1p

* slave takes the sample while the reference is high
Bslave vss s I={1p/tau}*v(high,vss)*(v(m,vss)-v(s,vss))
Cslave s vss 1p

Bearly early vss V=v(vdd,vss)*0.5*(1+tanh(50*(v(s,vss)-0.5)))
Blate late vss V=v(vdd,vss)*0.5*(1-tanh(50*(v(s,vss)-0.5)))
.ends bbpd_behavioural
