* Corner ss_cold
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp -40
.param supply=2.97
.option gmin=1e-15 abstol=1e-18
.param resolution=1.0
.param ramp=0.001
