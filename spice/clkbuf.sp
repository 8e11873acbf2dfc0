* four inversions, so out follows in
.subckt clkbuf vdd vss in out
Nn1 a in vss vss nmos_rvt nfin=3 $ few fins to keep the ring node light
Np1 a in vdd vdd pmos_rvt nfin=4 $ one fin up centres the threshold for the slow ring edge
Ca a vss {cwire*wire_factor}

Nn2 b a vss vss nmos_rvt nfin=7 $ taper 2.3
Np2 b a vdd vdd pmos_rvt nfin=9 $ p/n 1.25 for equal rise and fall
Cb b vss {cwire*wire_factor}

Nn3 c b vss vss nmos_rvt nfin=16 $ taper 2.3
Np3 c b vdd vdd pmos_rvt nfin=20 $ p/n 1.25
Cc c vss {cwire*wire_factor}

Nn4 out c vss vss nmos_rvt nfin=32 $ sets the edge at the 20 fF tree
Np4 out c vdd vdd pmos_rvt nfin=40 $ p/n 1.25 holds the rising edge at ss_hot
.ends clkbuf
