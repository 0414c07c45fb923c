* Corner tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.param supply=3.3
.param step=0.1
.param edge=1e-06
.param dwell=5e-06
.param out_initial=3.3
.param va_initial=0
