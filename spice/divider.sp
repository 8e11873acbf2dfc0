* feedback divider, 12 to 18, tspc
.subckt divider vdd vss clk rst n0 n1 n2 n3 n4 fb fbb

* clock input and gate
Nclkp clkb clk vdd vdd pmos_rvt nfin=2 $ the only load on the ring node
Nclkn clkb clk vss vss nmos_rvt nfin=2
Nrstp rstb rst vdd vdd pmos_rvt nfin=1 $ static line, minimum size
Nrstn rstb rst vss vss nmos_rvt nfin=1

* enable opens only while clk is low, so release never makes an edge of its own
Nenp enb rstb vdd vdd pmos_rvt nfin=1 $ minimum, enb only moves at release
Nenn1 enb rstb en1 vss nmos_rvt nfin=1
Nenn2 en1 clkb vss vss nmos_rvt nfin=1
Nckp1 ck1 clkb vdd vdd pmos_rvt nfin=4 $ series pair drives eight clock gates
Nckp2 ck enb ck1 vdd pmos_rvt nfin=4
Nckn1 ck clkb vss vss nmos_rvt nfin=2 $ half the series pmos, matches the fall to the rise
Nckn2 ck enb vss vss nmos_rvt nfin=1 $ only holds ck low in reset

* The reset state is one input cycle past the rise of fb (a, q0, q1 and q3 high, q2 low).
* fb is therefore high through reset, and its first rise comes N - 1 clock edges after the first.

* prescaler flop a, a+ = nor(a, b)
Nap1 a1 a vdd vdd pmos_rvt nfin=2 $ three in series must charge xa within half a 5 ghz cycle
Nap2 a2 b a1 vdd pmos_rvt nfin=2
Nap3 xa ck a2 vdd pmos_rvt nfin=2
Nan1 xa a vss vss nmos_rvt nfin=1 $ parallel pull-down, one fin is enough
Nan2 xa b vss vss nmos_rvt nfin=1
Nap4 ya ck vdd vdd pmos_rvt nfin=2 $ precharge and output stages at two fins for 5 ghz
Nan3 ya xa a3 vss nmos_rvt nfin=2
Nan4 a3 ck vss vss nmos_rvt nfin=2
Nap5 a ya vdd vdd pmos_rvt nfin=2
Nan5 a ya a4 vss nmos_rvt nfin=2
Nan6 a4 ck vss vss nmos_rvt nfin=2
Narst a rstb vdd vdd pmos_rvt nfin=1 $ no fight, ck is held low in reset

* prescaler flop b, b+ = a and mc, so mc makes the prescaler divide by 3
Nbp1 b1 ab vdd vdd pmos_rvt nfin=2
Nbp2 b2 mcb b1 vdd pmos_rvt nfin=2
Nbp3 xb ck b2 vdd pmos_rvt nfin=2
Nbn1 xb ab vss vss nmos_rvt nfin=1
Nbn2 xb mcb vss vss nmos_rvt nfin=1
Nbp4 yb ck vdd vdd pmos_rvt nfin=2
Nbn3 yb xb b3 vss nmos_rvt nfin=2
Nbn4 b3 ck vss vss nmos_rvt nfin=2
Nbp5 b yb vdd vdd pmos_rvt nfin=2
Nbn5 b yb b4 vss nmos_rvt nfin=2
Nbn6 b4 ck vss vss nmos_rvt nfin=2
Nbrst b rst vss vss nmos_rvt nfin=1

* half-rate clock
Nabp ab a vdd vdd pmos_rvt nfin=2 $ keeps the load on the dynamic node a small
Nabn ab a vss vss nmos_rvt nfin=2
Ncksp cks ab vdd vdd pmos_rvt nfin=3 $ sixteen clock gates of the counter
Ncksn cks ab vss vss nmos_rvt nfin=3

* johnson stage 0, tap q2 for 6 states or q3b for 8
* n3 is the inverse of n4 for every ratio from 12 to 18, and n2 is not needed
Nj0p1 j01 n3 vdd vdd pmos_rvt nfin=1 $ counter runs at half rate, minimum size
Nj0p2 j01 q2 vdd vdd pmos_rvt nfin=1
Nj0p3 j02 n4 j01 vdd pmos_rvt nfin=1
Nj0p4 j02 q3b j01 vdd pmos_rvt nfin=1
Nj0p5 x0 cks j02 vdd pmos_rvt nfin=1
Nj0n1 x0 n3 j03 vss nmos_rvt nfin=1
Nj0n2 j03 q2 vss vss nmos_rvt nfin=1
Nj0n3 x0 n4 j04 vss nmos_rvt nfin=1
Nj0n4 j04 q3b vss vss nmos_rvt nfin=1
Nj0p6 y0 cks vdd vdd pmos_rvt nfin=1
Nj0n5 y0 x0 j05 vss nmos_rvt nfin=1
Nj0n6 j05 cks vss vss nmos_rvt nfin=1
Nj0p7 q0 y0 vdd vdd pmos_rvt nfin=2 $ drives the output pair and the swallow gate
Nj0n7 q0 y0 j06 vss nmos_rvt nfin=2
Nj0n8 j06 cks vss vss nmos_rvt nfin=2
Nj0rst y0 rst vss vss nmos_rvt nfin=1 $ cks is high in reset, so the counter is reset through y

* johnson stage 1
Nj1p1 j11 q0 vdd vdd pmos_rvt nfin=1 $ half rate, minimum size
Nj1p2 x1 cks j11 vdd pmos_rvt nfin=1
Nj1n1 x1 q0 vss vss nmos_rvt nfin=1
Nj1p3 y1 cks vdd vdd pmos_rvt nfin=1
Nj1n2 y1 x1 j12 vss nmos_rvt nfin=1
Nj1n3 j12 cks vss vss nmos_rvt nfin=1
Nj1p4 q1 y1 vdd vdd pmos_rvt nfin=1
Nj1n4 q1 y1 j13 vss nmos_rvt nfin=1
Nj1n5 j13 cks vss vss nmos_rvt nfin=1
Nj1rst y1 rst vss vss nmos_rvt nfin=1 $ no fight, the precharge is off while cks is high

* johnson stage 2
Nj2p1 j21 q1 vdd vdd pmos_rvt nfin=1 $ half rate, minimum size
Nj2p2 x2 cks j21 vdd pmos_rvt nfin=1
Nj2n1 x2 q1 vss vss nmos_rvt nfin=1
Nj2p3 y2 cks vdd vdd pmos_rvt nfin=1
Nj2n2 y2 x2 j22 vss nmos_rvt nfin=1
Nj2n3 j22 cks vss vss nmos_rvt nfin=1
Nj2p4 q2 y2 vdd vdd pmos_rvt nfin=1
Nj2n4 q2 y2 j23 vss nmos_rvt nfin=1
Nj2n5 j23 cks vss vss nmos_rvt nfin=1
Nj2rst y2 rstb vdd vdd pmos_rvt nfin=1 $ no fight, q1 holds x2 low in reset

* johnson stage 3
Nj3p1 j31 q2 vdd vdd pmos_rvt nfin=1 $ minimum size, as stages 1 and 2
Nj3p2 x3 cks j31 vdd pmos_rvt nfin=1
Nj3n1 x3 q2 vss vss nmos_rvt nfin=1
Nj3p3 y3 cks vdd vdd pmos_rvt nfin=1
Nj3n2 y3 x3 j32 vss nmos_rvt nfin=1
Nj3n3 j32 cks vss vss nmos_rvt nfin=1
Nj3p4 q3 y3 vdd vdd pmos_rvt nfin=1
Nj3n4 q3 y3 j33 vss nmos_rvt nfin=1
Nj3n5 j33 cks vss vss nmos_rvt nfin=1
Nj3rst y3 rst vss vss nmos_rvt nfin=1 $ as y1
Nq3p q3b q3 vdd vdd pmos_rvt nfin=1 $ static within a half-rate cycle
Nq3n q3b q3 vss vss nmos_rvt nfin=1

* swallow select, mc = n0.q2.q3 + n1.q1.(q0 + q2)
* n0 adds one input cycle in the high half of fb, n1 adds one in each half
Nmn1 mcb n0 m1 vss nmos_rvt nfin=1 $ mcb must settle within one input cycle of the counter edge
Nmn2 m1 q2 m2 vss nmos_rvt nfin=1
Nmn3 m2 q3 vss vss nmos_rvt nfin=1
Nmn4 mcb n1 m3 vss nmos_rvt nfin=1
Nmn5 m3 q1 m4 vss nmos_rvt nfin=1
Nmn6 m4 q0 vss vss nmos_rvt nfin=1
Nmn7 m4 q2 vss vss nmos_rvt nfin=1
Nmp1 m5 n0 vdd vdd pmos_rvt nfin=2 $ two pmos in series, twice the nmos width
Nmp2 m5 q2 vdd vdd pmos_rvt nfin=2
Nmp3 m5 q3 vdd vdd pmos_rvt nfin=2
Nmp4 mcb n1 m5 vdd pmos_rvt nfin=2
Nmp5 mcb q1 m5 vdd pmos_rvt nfin=2
Nmp6 m6 q0 m5 vdd pmos_rvt nfin=2
Nmp7 mcb q2 m6 vdd pmos_rvt nfin=2

* output pair
Nfbbp fbb q0 vdd vdd pmos_rvt nfin=3 $ drives the fb inverter and one detector input
Nfbbn fbb q0 vss vss nmos_rvt nfin=3
Nfbp fb fbb vdd vdd pmos_rvt nfin=2 $ one detector input
Nfbn fb fbb vss vss nmos_rvt nfin=2

* wire load
Cw01 clkb vss {cwire*wire_factor}
Cw02 rstb vss {cwire*wire_factor}
Cw03 enb vss {cwire*wire_factor}
Cw04 en1 vss {cwire*wire_factor}
Cw05 ck1 vss {cwire*wire_factor}
Cw06 ck vss {cwire*wire_factor}
Cw07 a1 vss {cwire*wire_factor}
Cw08 a2 vss {cwire*wire_factor}
Cw09 xa vss {cwire*wire_factor}
Cw10 ya vss {cwire*wire_factor}
Cw11 a3 vss {cwire*wire_factor}
Cw12 a vss {cwire*wire_factor}
Cw13 a4 vss {cwire*wire_factor}
Cw14 b1 vss {cwire*wire_factor}
Cw15 b2 vss {cwire*wire_factor}
Cw16 xb vss {cwire*wire_factor}
Cw17 yb vss {cwire*wire_factor}
Cw18 b3 vss {cwire*wire_factor}
Cw19 b vss {cwire*wire_factor}
Cw20 b4 vss {cwire*wire_factor}
Cw21 ab vss {cwire*wire_factor}
Cw22 cks vss {cwire*wire_factor}
Cw23 j01 vss {cwire*wire_factor}
Cw24 j02 vss {cwire*wire_factor}
Cw25 j03 vss {cwire*wire_factor}
Cw26 j04 vss {cwire*wire_factor}
Cw27 x0 vss {cwire*wire_factor}
Cw28 y0 vss {cwire*wire_factor}
Cw29 j05 vss {cwire*wire_factor}
Cw30 q0 vss {cwire*wire_factor}
Cw31 j06 vss {cwire*wire_factor}
Cw32 j11 vss {cwire*wire_factor}
Cw33 x1 vss {cwire*wire_factor}
Cw34 y1 vss {cwire*wire_factor}
Cw35 j12 vss {cwire*wire_factor}
Cw36 q1 vss {cwire*wire_factor}
Cw37 j13 vss {cwire*wire_factor}
Cw38 j21 vss {cwire*wire_factor}
Cw39 x2 vss {cwire*wire_factor}
Cw40 y2 vss {cwire*wire_factor}
Cw41 j22 vss {cwire*wire_factor}
Cw42 q2 vss {cwire*wire_factor}
Cw43 j23 vss {cwire*wire_factor}
Cw44 j31 vss {cwire*wire_factor}
Cw45 x3 vss {cwire*wire_factor}
Cw46 y3 vss {cwire*wire_factor}
Cw47 j32 vss {cwire*wire_factor}
Cw48 q3 vss {cwire*wire_factor}
Cw49 j33 vss {cwire*wire_factor}
Cw50 q3b vss {cwire*wire_factor}
Cw51 mcb vss {cwire*wire_factor}
Cw52 m1 vss {cwire*wire_factor}
Cw53 m2 vss {cwire*wire_factor}
Cw54 m3 vss {cwire*wire_factor}
Cw55 m4 vss {cwire*wire_factor}
Cw56 m5 vss {cwire*wire_factor}
Cw57 m6 vss {cwire*wire_factor}
.ends divider
