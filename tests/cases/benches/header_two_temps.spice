* a corner header with two temperatures
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.temp 125
.temp 25
.param vdd=1.08
