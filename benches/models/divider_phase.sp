* behavioural divider on the ring's phase, fitted to the divider at one corner
* fb rises delay after every ratio-th ring edge and is high over half of the
* ratio, with its first rise after ratio ring edges from the held phase, as the
* divider's reset leaves it. fbb is its complement, lead ahead on both edges.
* The ratio pins are not read.
.subckt divider_phase vdd vss phase fb fbb params: ratio=16 f0=4g delay=92p lead=7.4p rise=15p ctrunc=20f

* tanh slope for a 20 to 80% edge of rise, ln(4) / (2 pi f0 rise / ratio)
.param sharp={0.2206356*ratio/(f0*rise)}
Bfb fb vss V=v(vdd,vss)*0.5*(1+tanh({sharp}*sin(2*pi*(v(phase,vss)-{f0*delay})/{ratio})))
Bfbb fbb vss V=v(vdd,vss)*0.5*(1-tanh({sharp}*sin(2*pi*(v(phase,vss)-{f0*(delay-lead)})/{ratio})))

* charge for ngspice's truncation-error control, which resolves each edge
* Ideal sources drive fb and fbb, so the capacitors load nothing.
Ctfb fb vss {ctrunc}
Ctfbb fbb vss {ctrunc}
.ends divider_phase
