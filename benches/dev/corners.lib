* Seiquad development corners

.lib tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1
.endl tt

.lib ss_hot
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.temp 125
.param vdd=0.665 rscale=1.15 cscale=1.15
.endl ss_hot

.lib ff_cold
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.temp -40
.param vdd=0.735 rscale=0.85 cscale=0.85
.endl ff_cold
