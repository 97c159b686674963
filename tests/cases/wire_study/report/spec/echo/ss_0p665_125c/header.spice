* ss_0p665_125c
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 
.temp 125
.param vdd=0.665
.param rscale=1.15
.param cscale=1.15
.param wscale=1.0
