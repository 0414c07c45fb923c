* Corner sf
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_sf
.temp 27
.param supply=3.3
.option gmin=1e-15 abstol=1e-18
.param resolution=1.0
.param ramp=0.0001
