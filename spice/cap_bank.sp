* switched-capacitor bank on one ring node, gate high connects the capacitor
* every bit is 2^k copies of its array's unit cell (switch, capacitor, resistor and inner
* wire load), so the off-state step c^2/(c+cp) stays binary at every corner
* the resistor from each plate to vss holds an open switch's plate at a defined level and is
* shorted by the switch when it is on. A floating plate kept whatever level the last release
* or code change left it at, and the ring drifted for tens of nanoseconds while the switch's
* leakage moved it. Across the capacitor it loaded the node and shrank the integral span.
.subckt cap_bank node vss b0 b1 b2 b3 b4 b5 i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 q0 q1 q2 q3 q4 q5 q6
* unit capacitors
.param cb=7.8f ci=52a cq=13.8a
.param rb=100k ri=3meg rq=5meg

* coarse
Nb0 bn0 b0 vss vss nmos_rvt nfin=24 $ 24 fins, 250 ohm on 7.8 fF keeps the unit q at 20 at 4 GHz
Cb0 node bn0 {1*cb*cscale}
Rb0 bn0 vss {rb*rscale/1} $ 0.9 ns on the plate's 9 fF, and 20 times the 5.1 kohm of 7.8 fF at 4 GHz in series with it
Cwb0 bn0 vss {1*cwire*wire_factor}
Nb1 bn1 b1 vss vss nmos_rvt nfin=48 $ 2 unit cells
Cb1 node bn1 {2*cb*cscale}
Rb1 bn1 vss {rb*rscale/2}
Cwb1 bn1 vss {2*cwire*wire_factor}
Nb2 bn2 b2 vss vss nmos_rvt nfin=96 $ 4 unit cells
Cb2 node bn2 {4*cb*cscale}
Rb2 bn2 vss {rb*rscale/4}
Cwb2 bn2 vss {4*cwire*wire_factor}
Nb3 bn3 b3 vss vss nmos_rvt nfin=192 $ 8 unit cells
Cb3 node bn3 {8*cb*cscale}
Rb3 bn3 vss {rb*rscale/8}
Cwb3 bn3 vss {8*cwire*wire_factor}
Nb4 bn4 b4 vss vss nmos_rvt nfin=384 $ 16 unit cells
Cb4 node bn4 {16*cb*cscale}
Rb4 bn4 vss {rb*rscale/16}
Cwb4 bn4 vss {16*cwire*wire_factor}
Nb5 bn5 b5 vss vss nmos_rvt nfin=768 $ 32 unit cells
Cb5 node bn5 {32*cb*cscale}
Rb5 bn5 vss {rb*rscale/32}
Cwb5 bn5 vss {32*cwire*wire_factor}

* integral
Ni0 in0 i0 vss vss nmos_rvt nfin=1 $ one fin, 0.3 ps on 52 aF, 11 aF off beside 150 aF of wire
Ci0 node in0 {1*ci*cscale}
Ri0 in0 vss {ri*rscale/1} $ 0.64 ns on the plate's 213 aF, and 11 times the 265 kohm of its 150 aF of wire at 4 GHz
Cwi0 in0 vss {1*cwire*wire_factor}
Ni1 in1 i1 vss vss nmos_rvt nfin=2 $ 2 unit cells
Ci1 node in1 {2*ci*cscale}
Ri1 in1 vss {ri*rscale/2}
Cwi1 in1 vss {2*cwire*wire_factor}
Ni2 in2 i2 vss vss nmos_rvt nfin=4 $ 4 unit cells
Ci2 node in2 {4*ci*cscale}
Ri2 in2 vss {ri*rscale/4}
Cwi2 in2 vss {4*cwire*wire_factor}
Ni3 in3 i3 vss vss nmos_rvt nfin=8 $ 8 unit cells
Ci3 node in3 {8*ci*cscale}
Ri3 in3 vss {ri*rscale/8}
Cwi3 in3 vss {8*cwire*wire_factor}
Ni4 in4 i4 vss vss nmos_rvt nfin=16 $ 16 unit cells
Ci4 node in4 {16*ci*cscale}
Ri4 in4 vss {ri*rscale/16}
Cwi4 in4 vss {16*cwire*wire_factor}
Ni5 in5 i5 vss vss nmos_rvt nfin=32 $ 32 unit cells
Ci5 node in5 {32*ci*cscale}
Ri5 in5 vss {ri*rscale/32}
Cwi5 in5 vss {32*cwire*wire_factor}
Ni6 in6 i6 vss vss nmos_rvt nfin=64 $ 64 unit cells
Ci6 node in6 {64*ci*cscale}
Ri6 in6 vss {ri*rscale/64}
Cwi6 in6 vss {64*cwire*wire_factor}
Ni7 in7 i7 vss vss nmos_rvt nfin=128 $ 128 unit cells
Ci7 node in7 {128*ci*cscale}
Ri7 in7 vss {ri*rscale/128}
Cwi7 in7 vss {128*cwire*wire_factor}
Ni8 in8 i8 vss vss nmos_rvt nfin=256 $ 256 unit cells
Ci8 node in8 {256*ci*cscale}
Ri8 in8 vss {ri*rscale/256}
Cwi8 in8 vss {256*cwire*wire_factor}
Ni9 in9 i9 vss vss nmos_rvt nfin=512 $ 512 unit cells
Ci9 node in9 {512*ci*cscale}
Ri9 in9 vss {ri*rscale/512}
Cwi9 in9 vss {512*cwire*wire_factor}

* proportional
Nq0 qn0 q0 vss vss nmos_rvt nfin=1 $ one fin, smallest switch, its off capacitance is under the wire load
Cq0 node qn0 {1*cq*cscale}
Rq0 qn0 vss {rq*rscale/1} $ 0.9 ns on the plate's 175 aF, a plate this light barely moves the ring
Cwq0 qn0 vss {1*cwire*wire_factor}
Nq1 qn1 q1 vss vss nmos_rvt nfin=2 $ 2 unit cells
Cq1 node qn1 {2*cq*cscale}
Rq1 qn1 vss {rq*rscale/2}
Cwq1 qn1 vss {2*cwire*wire_factor}
Nq2 qn2 q2 vss vss nmos_rvt nfin=4 $ 4 unit cells
Cq2 node qn2 {4*cq*cscale}
Rq2 qn2 vss {rq*rscale/4}
Cwq2 qn2 vss {4*cwire*wire_factor}
Nq3 qn3 q3 vss vss nmos_rvt nfin=8 $ 8 unit cells
Cq3 node qn3 {8*cq*cscale}
Rq3 qn3 vss {rq*rscale/8}
Cwq3 qn3 vss {8*cwire*wire_factor}
Nq4 qn4 q4 vss vss nmos_rvt nfin=16 $ 16 unit cells
Cq4 node qn4 {16*cq*cscale}
Rq4 qn4 vss {rq*rscale/16}
Cwq4 qn4 vss {16*cwire*wire_factor}
Nq5 qn5 q5 vss vss nmos_rvt nfin=32 $ 32 unit cells
Cq5 node qn5 {32*cq*cscale}
Rq5 qn5 vss {rq*rscale/32}
Cwq5 qn5 vss {32*cwire*wire_factor}
Nq6 qn6 q6 vss vss nmos_rvt nfin=64 $ 64 unit cells
Cq6 node qn6 {64*cq*cscale}
Rq6 qn6 vss {rq*rscale/64}
Cwq6 qn6 vss {64*cwire*wire_factor}

.ends cap_bank
