* ring with eight capacitor banks and kit drivers on every gate line
.subckt dco vdd vss hold p0 p1 p2 p3 p4 p5 p6 p7 b0 b1 b2 b3 b4 b5 i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 q0 q1 q2 q3 q4 q5 q6

Xring vdd vss hold_g p0 p1 p2 p3 p4 p5 p6 p7 ring

* banks
Xbank0 p0 vss b0_g b1_g b2_g b3_g b4_g b5_g i0_g i1_g i2_g i3_g i4_g i5_g i6_g i7_g i8_g i9_g q0_g q1_g q2_g q3_g q4_g q5_g q6_g cap_bank
Xbank1 p1 vss b0_g b1_g b2_g b3_g b4_g b5_g i0_g i1_g i2_g i3_g i4_g i5_g i6_g i7_g i8_g i9_g q0_g q1_g q2_g q3_g q4_g q5_g q6_g cap_bank
Xbank2 p2 vss b0_g b1_g b2_g b3_g b4_g b5_g i0_g i1_g i2_g i3_g i4_g i5_g i6_g i7_g i8_g i9_g q0_g q1_g q2_g q3_g q4_g q5_g q6_g cap_bank
Xbank3 p3 vss b0_g b1_g b2_g b3_g b4_g b5_g i0_g i1_g i2_g i3_g i4_g i5_g i6_g i7_g i8_g i9_g q0_g q1_g q2_g q3_g q4_g q5_g q6_g cap_bank
Xbank4 p4 vss b0_g b1_g b2_g b3_g b4_g b5_g i0_g i1_g i2_g i3_g i4_g i5_g i6_g i7_g i8_g i9_g q0_g q1_g q2_g q3_g q4_g q5_g q6_g cap_bank
Xbank5 p5 vss b0_g b1_g b2_g b3_g b4_g b5_g i0_g i1_g i2_g i3_g i4_g i5_g i6_g i7_g i8_g i9_g q0_g q1_g q2_g q3_g q4_g q5_g q6_g cap_bank
Xbank6 p6 vss b0_g b1_g b2_g b3_g b4_g b5_g i0_g i1_g i2_g i3_g i4_g i5_g i6_g i7_g i8_g i9_g q0_g q1_g q2_g q3_g q4_g q5_g q6_g cap_bank
Xbank7 p7 vss b0_g b1_g b2_g b3_g b4_g b5_g i0_g i1_g i2_g i3_g i4_g i5_g i6_g i7_g i8_g i9_g q0_g q1_g q2_g q3_g q4_g q5_g q6_g cap_bank

* gate line drivers
* each line is driven by two kit inverters, because the kit's BUFx2 and BUFx3 copies
* fail the operating point with their input low
Xprehold vss vdd hold hold_n INVx1_ASAP7_75t_R
Cwhold_n hold_n vss {cwire*wire_factor}
Xdrvhold vss vdd hold_n hold_g INVx4_ASAP7_75t_R
Cwhold_g hold_g vss {cwire*wire_factor}
Xpreb0 vss vdd b0 b0_n INVx1_ASAP7_75t_R
Cwb0_n b0_n vss {cwire*wire_factor}
Xdrvb0 vss vdd b0_n b0_g INVx2_ASAP7_75t_R
Cwb0_g b0_g vss {8*cwire*wire_factor}
Xpreb1 vss vdd b1 b1_n INVx1_ASAP7_75t_R
Cwb1_n b1_n vss {cwire*wire_factor}
Xdrvb1 vss vdd b1_n b1_g INVx2_ASAP7_75t_R
Cwb1_g b1_g vss {8*cwire*wire_factor}
Xpreb2 vss vdd b2 b2_n INVx1_ASAP7_75t_R
Cwb2_n b2_n vss {cwire*wire_factor}
Xdrvb2 vss vdd b2_n b2_g INVx4_ASAP7_75t_R
Cwb2_g b2_g vss {8*cwire*wire_factor}
Xpreb3 vss vdd b3 b3_n INVx1_ASAP7_75t_R
Cwb3_n b3_n vss {cwire*wire_factor}
Xdrvb3 vss vdd b3_n b3_g INVx4_ASAP7_75t_R
Cwb3_g b3_g vss {8*cwire*wire_factor}
Xpreb4 vss vdd b4 b4_n INVx1_ASAP7_75t_R
Cwb4_n b4_n vss {cwire*wire_factor}
Xdrvb4 vss vdd b4_n b4_g INVx4_ASAP7_75t_R
Cwb4_g b4_g vss {8*cwire*wire_factor}
Xpreb5 vss vdd b5 b5_n INVx1_ASAP7_75t_R
Cwb5_n b5_n vss {cwire*wire_factor}
Xdrvb5 vss vdd b5_n b5_g INVx4_ASAP7_75t_R
Cwb5_g b5_g vss {8*cwire*wire_factor}
Xprei0 vss vdd i0 i0_n INVx1_ASAP7_75t_R
Cwi0_n i0_n vss {cwire*wire_factor}
Xdrvi0 vss vdd i0_n i0_g INVx2_ASAP7_75t_R
Cwi0_g i0_g vss {8*cwire*wire_factor}
Xprei1 vss vdd i1 i1_n INVx1_ASAP7_75t_R
Cwi1_n i1_n vss {cwire*wire_factor}
Xdrvi1 vss vdd i1_n i1_g INVx2_ASAP7_75t_R
Cwi1_g i1_g vss {8*cwire*wire_factor}
Xprei2 vss vdd i2 i2_n INVx1_ASAP7_75t_R
Cwi2_n i2_n vss {cwire*wire_factor}
Xdrvi2 vss vdd i2_n i2_g INVx2_ASAP7_75t_R
Cwi2_g i2_g vss {8*cwire*wire_factor}
Xprei3 vss vdd i3 i3_n INVx1_ASAP7_75t_R
Cwi3_n i3_n vss {cwire*wire_factor}
Xdrvi3 vss vdd i3_n i3_g INVx2_ASAP7_75t_R
Cwi3_g i3_g vss {8*cwire*wire_factor}
Xprei4 vss vdd i4 i4_n INVx1_ASAP7_75t_R
Cwi4_n i4_n vss {cwire*wire_factor}
Xdrvi4 vss vdd i4_n i4_g INVx2_ASAP7_75t_R
Cwi4_g i4_g vss {8*cwire*wire_factor}
Xprei5 vss vdd i5 i5_n INVx1_ASAP7_75t_R
Cwi5_n i5_n vss {cwire*wire_factor}
Xdrvi5 vss vdd i5_n i5_g INVx2_ASAP7_75t_R
Cwi5_g i5_g vss {8*cwire*wire_factor}
Xprei6 vss vdd i6 i6_n INVx1_ASAP7_75t_R
Cwi6_n i6_n vss {cwire*wire_factor}
Xdrvi6 vss vdd i6_n i6_g INVx2_ASAP7_75t_R
Cwi6_g i6_g vss {8*cwire*wire_factor}
Xprei7 vss vdd i7 i7_n INVx1_ASAP7_75t_R
Cwi7_n i7_n vss {cwire*wire_factor}
Xdrvi7 vss vdd i7_n i7_g INVx4_ASAP7_75t_R
Cwi7_g i7_g vss {8*cwire*wire_factor}
Xprei8 vss vdd i8 i8_n INVx1_ASAP7_75t_R
Cwi8_n i8_n vss {cwire*wire_factor}
Xdrvi8 vss vdd i8_n i8_g INVx4_ASAP7_75t_R
Cwi8_g i8_g vss {8*cwire*wire_factor}
Xprei9 vss vdd i9 i9_n INVx1_ASAP7_75t_R
Cwi9_n i9_n vss {cwire*wire_factor}
Xdrvi9 vss vdd i9_n i9_g INVx4_ASAP7_75t_R
Cwi9_g i9_g vss {8*cwire*wire_factor}
Xpreq0 vss vdd q0 q0_n INVx1_ASAP7_75t_R
Cwq0_n q0_n vss {cwire*wire_factor}
Xdrvq0 vss vdd q0_n q0_g INVx2_ASAP7_75t_R
Cwq0_g q0_g vss {8*cwire*wire_factor}
Xpreq1 vss vdd q1 q1_n INVx1_ASAP7_75t_R
Cwq1_n q1_n vss {cwire*wire_factor}
Xdrvq1 vss vdd q1_n q1_g INVx2_ASAP7_75t_R
Cwq1_g q1_g vss {8*cwire*wire_factor}
Xpreq2 vss vdd q2 q2_n INVx1_ASAP7_75t_R
Cwq2_n q2_n vss {cwire*wire_factor}
Xdrvq2 vss vdd q2_n q2_g INVx2_ASAP7_75t_R
Cwq2_g q2_g vss {8*cwire*wire_factor}
Xpreq3 vss vdd q3 q3_n INVx1_ASAP7_75t_R
Cwq3_n q3_n vss {cwire*wire_factor}
Xdrvq3 vss vdd q3_n q3_g INVx2_ASAP7_75t_R
Cwq3_g q3_g vss {8*cwire*wire_factor}
Xpreq4 vss vdd q4 q4_n INVx1_ASAP7_75t_R
Cwq4_n q4_n vss {cwire*wire_factor}
Xdrvq4 vss vdd q4_n q4_g INVx2_ASAP7_75t_R
Cwq4_g q4_g vss {8*cwire*wire_factor}
Xpreq5 vss vdd q5 q5_n INVx1_ASAP7_75t_R
Cwq5_n q5_n vss {cwire*wire_factor}
Xdrvq5 vss vdd q5_n q5_g INVx2_ASAP7_75t_R
Cwq5_g q5_g vss {8*cwire*wire_factor}
Xpreq6 vss vdd q6 q6_n INVx1_ASAP7_75t_R
Cwq6_n q6_n vss {cwire*wire_factor}
Xdrvq6 vss vdd q6_n q6_g INVx2_ASAP7_75t_R
Cwq6_g q6_g vss {8*cwire*wire_factor}

* next-stage copies on the six phases without an outside load
Xload1 vss vdd p1 load1 INVx1_ASAP7_75t_R
Cload1 load1 vss {cwire*wire_factor}
Xload2 vss vdd p2 load2 INVx1_ASAP7_75t_R
Cload2 load2 vss {cwire*wire_factor}
Xload3 vss vdd p3 load3 INVx1_ASAP7_75t_R
Cload3 load3 vss {cwire*wire_factor}
Xload5 vss vdd p5 load5 INVx1_ASAP7_75t_R
Cload5 load5 vss {cwire*wire_factor}
Xload6 vss vdd p6 load6 INVx1_ASAP7_75t_R
Cload6 load6 vss {cwire*wire_factor}
Xload7 vss vdd p7 load7 INVx1_ASAP7_75t_R
Cload7 load7 vss {cwire*wire_factor}
.ends dco
