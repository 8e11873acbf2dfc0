* four-stage pseudo-differential ring, eight phases
* p(j) is driven by a main inverter from p(j+3) and a cross-coupled inverter from p(j+4)
.subckt ring vdd vss hold p0 p1 p2 p3 p4 p5 p6 p7

* header starve
Nhead vr vss vdd vdd pmos_rvt nfin=1600 $ 5.3 mA mean ring current drops 28 mV at 4 GHz
Cvr vr vss {cwire*wire_factor}
Cdecap vr vss {1p*cscale} $ supplies the edge currents of the ring locally

* hold inverse
Nhbn holdb hold vss vss nmos_rvt nfin=32 $ drives the 1920 fins of the p-side hold gates
Nhbp holdb hold vdd vdd pmos_rvt nfin=36 $ pmos gives 31 uA a fin against 35 uA for nmos
Chb holdb vss {cwire*wire_factor}

* hold pulls p0..p3 low and p4..p7 high, the differential state of a frozen edge
* only the p0/p4 pair fights its main inverter, and the other six pulls keep the node loads equal
Nh0 p0 hold vss vss nmos_rvt nfin=240 $ holds p0 at 0.10 V against a 168-fin main pmos
Nh1 p1 hold vss vss nmos_rvt nfin=240 $ load copy of nh0
Nh2 p2 hold vss vss nmos_rvt nfin=240 $ load copy of nh0
Nh3 p3 hold vss vss nmos_rvt nfin=240 $ load copy of nh0
Nh4 p4 holdb vr vdd pmos_rvt nfin=480 $ holds p4 at 0.57 V against a 144-fin main nmos, twice nh0 for the weaker pmos
Nh5 p5 holdb vr vdd pmos_rvt nfin=480 $ load copy of nh4
Nh6 p6 holdb vr vdd pmos_rvt nfin=480 $ load copy of nh4
Nh7 p7 holdb vr vdd pmos_rvt nfin=480 $ load copy of nh4

* main inverters
Nm0n p0 p3 vss vss nmos_rvt nfin=144 $ 31 ps stage delay into about 185 fF of bank at 4 GHz
Nm0p p0 p3 vr vdd pmos_rvt nfin=168 $ pmos 12 percent weaker a fin, for equal edges
Nm1n p1 p4 vss vss nmos_rvt nfin=144 $ as nm0n
Nm1p p1 p4 vr vdd pmos_rvt nfin=168 $ as nm0p
Nm2n p2 p5 vss vss nmos_rvt nfin=144 $ as nm0n
Nm2p p2 p5 vr vdd pmos_rvt nfin=168 $ as nm0p
Nm3n p3 p6 vss vss nmos_rvt nfin=144 $ as nm0n
Nm3p p3 p6 vr vdd pmos_rvt nfin=168 $ as nm0p
Nm4n p4 p7 vss vss nmos_rvt nfin=144 $ as nm0n
Nm4p p4 p7 vr vdd pmos_rvt nfin=168 $ as nm0p
Nm5n p5 p0 vss vss nmos_rvt nfin=144 $ as nm0n
Nm5p p5 p0 vr vdd pmos_rvt nfin=168 $ as nm0p
Nm6n p6 p1 vss vss nmos_rvt nfin=144 $ as nm0n
Nm6p p6 p1 vr vdd pmos_rvt nfin=168 $ as nm0p
Nm7n p7 p2 vss vss nmos_rvt nfin=144 $ as nm0n
Nm7p p7 p2 vr vdd pmos_rvt nfin=168 $ as nm0p

* cross-coupled inverters
Nx0n p0 p4 vss vss nmos_rvt nfin=48 $ one third of main, holds the pair in antiphase for 2.5 percent of speed
Nx0p p0 p4 vr vdd pmos_rvt nfin=54 $ one third of main
Nx1n p1 p5 vss vss nmos_rvt nfin=48 $ as nx0n
Nx1p p1 p5 vr vdd pmos_rvt nfin=54 $ as nx0p
Nx2n p2 p6 vss vss nmos_rvt nfin=48 $ as nx0n
Nx2p p2 p6 vr vdd pmos_rvt nfin=54 $ as nx0p
Nx3n p3 p7 vss vss nmos_rvt nfin=48 $ as nx0n
Nx3p p3 p7 vr vdd pmos_rvt nfin=54 $ as nx0p
Nx4n p4 p0 vss vss nmos_rvt nfin=48 $ as nx0n
Nx4p p4 p0 vr vdd pmos_rvt nfin=54 $ as nx0p
Nx5n p5 p1 vss vss nmos_rvt nfin=48 $ as nx0n
Nx5p p5 p1 vr vdd pmos_rvt nfin=54 $ as nx0p
Nx6n p6 p2 vss vss nmos_rvt nfin=48 $ as nx0n
Nx6p p6 p2 vr vdd pmos_rvt nfin=54 $ as nx0p
Nx7n p7 p3 vss vss nmos_rvt nfin=48 $ as nx0n
Nx7p p7 p3 vr vdd pmos_rvt nfin=54 $ as nx0p

* with the banks' resistors the held operating point failed to converge at ff_cold with
* every capacitor on, so newton starts from the held state
.nodeset v(p0)=0.1 v(p1)=0.1 v(p2)=0.1 v(p3)=0.1 v(p4)=0.6 v(p5)=0.6 v(p6)=0.6 v(p7)=0.6
.ends ring
