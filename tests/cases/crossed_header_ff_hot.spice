* run at ff, 0.665 V, 125 C
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.option seed=1 
.temp 125.0
.param vdd=0.665
.param rscale=0.85
.param cscale=0.85
.param wscale=1.0
.include cells.spice
