* Corner ff_hot_low
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.temp 125
.param supply=2.97
.param ramp=0.001
