* Corner sf
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_sf
.temp 27
.param supply=3.3
.param bottom=0
.param fall=1e-09
.param dwell=1e-08
.param rise=1e-08
