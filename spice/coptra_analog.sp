* coptra analog top: oscillator, divider, detector and output buffer
.subckt coptra_analog vdd vss ref hold drst n0 n1 n2 n3 n4
+ b0 b1 b2 b3 b4 b5 i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 q0 q1 q2 q3 q4 q5 q6
+ early late fb fbb out

* ring hold retimed beside the ring
* The flop takes the routed logic's delay out of the restart, which then starts from a
* reference edge. Its output inverts, so the hold line enters through an inverter.
Xholdin vss vdd hold hold_n INVx1_ASAP7_75t_R $ smallest inverter, it drives one flop input
Cwhold_n hold_n vss {cwire*wire_factor}
Xholdff vss vdd ref_g hold_n hold_r DFFHQNx1_ASAP7_75t_R $ smallest kit flop, its output drives only the ring's hold gates
Cwhold_r hold_r vss {cwire*wire_factor}

Xdco vdd vss hold_r p0 p1 p2 p3 p4 p5 p6 p7 b0 b1 b2 b3 b4 b5 i0 i1 i2 i3 i4 i5 i6 i7 i8 i9
+ q0 q1 q2 q3 q4 q5 q6 dco

* divider, its ratio and reset from the logic through kit buffers
Xdrst vss vdd drst rst_g BUFx2_ASAP7_75t_R $ smallest buffer, one reset gate and its wire
Xdn0 vss vdd n0 n0_g BUFx2_ASAP7_75t_R $ static ratio lines, a few 1-fin gates each
Xdn1 vss vdd n1 n1_g BUFx2_ASAP7_75t_R
Xdn2 vss vdd n2 n2_g BUFx2_ASAP7_75t_R
Xdn3 vss vdd n3 n3_g BUFx2_ASAP7_75t_R
Xdn4 vss vdd n4 n4_g BUFx2_ASAP7_75t_R
Cwrst rst_g vss {cwire*wire_factor}
Cwn0 n0_g vss {cwire*wire_factor}
Cwn1 n1_g vss {cwire*wire_factor}
Cwn2 n2_g vss {cwire*wire_factor}
Cwn3 n3_g vss {cwire*wire_factor}
Cwn4 n4_g vss {cwire*wire_factor}
Xdiv vdd vss p0 rst_g n0_g n1_g n2_g n3_g n4_g fb fbb divider
Cwfb fb vss {cwire*wire_factor}
Cwfbb fbb vss {cwire*wire_factor}

* reference input buffer, shared by nothing else inside the block
Xrefbuf vss vdd ref ref_g BUFx4_ASAP7_75t_R $ drives the 12-fin tail and precharge gates with a sharp edge
Cwref ref_g vss {cwire*wire_factor}
Xbbpd vdd vss ref_g fb fbb early late bbpd
Cwearly early vss {cwire*wire_factor}
Cwlate late vss {cwire*wire_factor}

Xbuf vdd vss p4 out clkbuf
.ends coptra_analog
