* a corner header without a low-voltage MOS section
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 125
.param vdd=1.08
