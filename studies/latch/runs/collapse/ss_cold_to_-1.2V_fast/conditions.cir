* Corner ss_cold
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp -40
.param supply=2.97
.param bottom=-1.2
.param fall=1e-09
.param dwell=1e-08
.param rise=1e-08
