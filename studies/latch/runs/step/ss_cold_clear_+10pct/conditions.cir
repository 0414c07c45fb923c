* Corner ss_cold
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp -40
.param supply=2.97
.param step=0.1
.param edge=1e-06
.param dwell=5e-06
.param out_initial=0
.param va_initial=2.97
