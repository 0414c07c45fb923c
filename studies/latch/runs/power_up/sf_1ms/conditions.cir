* Corner sf
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_sf
.temp 27
.param supply=3.3
.param ramp=0.001
