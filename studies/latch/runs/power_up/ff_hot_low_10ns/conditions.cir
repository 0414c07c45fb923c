* Corner ff_hot_low
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.temp 125
.param supply=2.97
.option gmin=1e-15 abstol=1e-18
.param resolution=1.0
.param ramp=1e-08
