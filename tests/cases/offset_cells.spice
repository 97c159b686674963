* Cells for the offset bench tests, names as signoff writes them
.subckt sa_strongarm inp inn clk clkb outp outn vdd vss
NM1 tail clk vss vss nmos_slvt l=20n nfin=8
NM2 xn inp tail vss nmos_slvt l=20n nfin=8
NM3 xp inn tail vss nmos_slvt l=20n nfin=8
NM13 ptail inp da vdd pmos_slvt l=20n nfin=8
C1 tail vss {0.15f*wscale} m=1
.ends
.subckt sa_rslatch s r q qb vdd vss
NM1 m1 r vdd vdd pmos_lvt l=20n nfin=4
NM3 q r vss vss nmos_lvt l=20n nfin=2
.ends
.subckt ref_network rep ibias level0 level1 level2 level3 level4 level5 level6 gain0 gain1 gain2 gain3 ref vdd vss
Ra rep ref {250*rscale} m=1
.ends
