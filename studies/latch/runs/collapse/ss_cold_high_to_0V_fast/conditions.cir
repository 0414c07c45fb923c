* Corner ss_cold_high
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp -40
.param supply=3.63
.param bottom=0
.param fall=1e-09
.param dwell=1e-08
.param rise=1e-08
