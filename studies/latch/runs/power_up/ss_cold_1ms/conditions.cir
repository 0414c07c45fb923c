* Corner ss_cold
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp -40
.param supply=2.97
.param ramp=0.001
