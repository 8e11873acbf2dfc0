* ss_hot
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.param cwire=1.5e-16
.include "/work/main/signoff/wire_double.sp"
