.subckt bbpd vdd vss ref fb fbb early late

* input buffers
* each side is driven from the opposite input so the polarity stays; the buffer
* delay cancels the sense amplifier's aperture delay after the ref edge
Nbep high_e fbb vdd vdd pmos_lvt nfin=4          $ lvt and four fins set the delay that centres the flip
Nben high_e fbb vss vss nmos_lvt nfin=4
Nblp high_l fb vdd vdd pmos_lvt nfin=4
Nbln high_l fb vss vss nmos_lvt nfin=4

* sense amplifier
Ntail tail ref vss vss nmos_slvt nfin=14         $ low threshold and 14 fins set the turn-on that centres the flip
Nine fall_e high_e tail vss nmos_lvt nfin=8      $ pair offset near 15 mV, a small part of a ps here
Ninl fall_l high_l tail vss nmos_lvt nfin=8
Nne set_e set_l fall_e vss nmos_lvt nfin=4
Nnl set_l set_e fall_l vss nmos_lvt nfin=4
Npe set_e set_l vdd vdd pmos_lvt nfin=4
Npl set_l set_e vdd vdd pmos_lvt nfin=4

* the input device that turns off after the ref edge would leave its side of
* the latch with no path to the tail and unable to regenerate, so this device
* keeps both sides conducting whatever the inputs do after the edge
Nshort fall_e vdd fall_l vss nmos_lvt nfin=1     $ one fin, small against the pair so the aperture stays

* precharge
Nre set_e ref vdd vdd pmos_lvt nfin=2
Nrl set_l ref vdd vdd pmos_lvt nfin=2
Nrfe fall_e ref vdd vdd pmos_lvt nfin=1         $ clears the stack nodes to cut memory
Nrfl fall_l ref vdd vdd pmos_lvt nfin=1
* the tail is precharged too, because left floating it kept a level from
* earlier cycles that moved the flip point by 50 to 200 fs at ff_cold
Nrt tail ref vdd vdd pmos_lvt nfin=1             $ one fin restores the tail within the low half cycle

* output buffers
* the latch loads the sense nodes according to its state, which showed as 0.5 to
* 0.8 ps of hysteresis, so each sense node sees one small inverter instead
Nile1p dec_e1 set_e vdd vdd pmos_rvt nfin=1      $ light, equal load on the sense node
Nile1n dec_e1 set_e vss vss nmos_rvt nfin=1
Nile2p dec_e dec_e1 vdd vdd pmos_rvt nfin=2      $ drives the latch gate
Nile2n dec_e dec_e1 vss vss nmos_rvt nfin=2
Nill1p dec_l1 set_l vdd vdd pmos_rvt nfin=1
Nill1n dec_l1 set_l vss vss nmos_rvt nfin=1
Nill2p dec_l dec_l1 vdd vdd pmos_rvt nfin=2
Nill2n dec_l dec_l1 vss vss nmos_rvt nfin=2

* set-reset latch
Npee early dec_e vdd vdd pmos_rvt nfin=2
Npel early late vdd vdd pmos_rvt nfin=2
Nnee early late stack_e vss nmos_rvt nfin=2
Nnel stack_e dec_e vss vss nmos_rvt nfin=2       $ set input next to the rail
Npll late dec_l vdd vdd pmos_rvt nfin=2
Nple late early vdd vdd pmos_rvt nfin=2
Nnll late early stack_l vss nmos_rvt nfin=2
Nnle stack_l dec_l vss vss nmos_rvt nfin=2

* wire load
Che high_e vss {cwire*wire_factor}
Chl high_l vss {cwire*wire_factor}
Ctail tail vss {cwire*wire_factor}
Cfe fall_e vss {cwire*wire_factor}
Cfl fall_l vss {cwire*wire_factor}
Cse set_e vss {cwire*wire_factor}
Csl set_l vss {cwire*wire_factor}
Cke stack_e vss {cwire*wire_factor}
Ckl stack_l vss {cwire*wire_factor}
Cde1 dec_e1 vss {cwire*wire_factor}
Cdl1 dec_l1 vss {cwire*wire_factor}
Cde dec_e vss {cwire*wire_factor}
Cdl dec_l vss {cwire*wire_factor}
.ends bbpd
