* Transmit front end: driver, replica and reference networks
.subckt txfront ser_out seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15
+ park rep_park rd0 rd1 rd2 rd3 le0 le1 le2 le3 le4 le5 le6 ge0 ge1 ge2 ge3
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 go0 go1 go2 go3 ibias pad ref_even ref_odd vdd vss

* Fixed delay at the middle code
* The replica's delay codes then reach both signs of skew against the driver.
Xdelay_fixed ser_out vss vss vss vdd drive_in vdd vss rep_delay

* Driver
* Even segments park high and odd ones low, so every even count parks at mid-rail.
Xpredriver drive_in park drive_high drive_low vdd vss drv_predriver
Xseg0 drive_high seg0 pad vdd vss drv_segment
Xseg1 drive_low seg1 pad vdd vss drv_segment
Xseg2 drive_high seg2 pad vdd vss drv_segment
Xseg3 drive_low seg3 pad vdd vss drv_segment
Xseg4 drive_high seg4 pad vdd vss drv_segment
Xseg5 drive_low seg5 pad vdd vss drv_segment
Xseg6 drive_high seg6 pad vdd vss drv_segment
Xseg7 drive_low seg7 pad vdd vss drv_segment
Xseg8 drive_high seg8 pad vdd vss drv_segment
Xseg9 drive_low seg9 pad vdd vss drv_segment
Xseg10 drive_high seg10 pad vdd vss drv_segment
Xseg11 drive_low seg11 pad vdd vss drv_segment
Xseg12 drive_high seg12 pad vdd vss drv_segment
Xseg13 drive_low seg13 pad vdd vss drv_segment
Xseg14 drive_high seg14 pad vdd vss drv_segment
Xseg15 drive_low seg15 pad vdd vss drv_segment

* Replica
Xdelay_replica ser_out rd0 rd1 rd2 rd3 replica_in vdd vss rep_delay
Xrep_predriver replica_in park rep_park replica_high replica_low vdd vss rep_predriver

* Replica segments
* Each drives its own output stage into each reference network, so a replica pre-driver output
* carries the main one's load and a level step of one network never loads the other.
Xrep0 replica_high seg0 rep_even rep_odd vdd vss rep_segment
Xrep1 replica_low seg1 rep_even rep_odd vdd vss rep_segment
Xrep2 replica_high seg2 rep_even rep_odd vdd vss rep_segment
Xrep3 replica_low seg3 rep_even rep_odd vdd vss rep_segment
Xrep4 replica_high seg4 rep_even rep_odd vdd vss rep_segment
Xrep5 replica_low seg5 rep_even rep_odd vdd vss rep_segment
Xrep6 replica_high seg6 rep_even rep_odd vdd vss rep_segment
Xrep7 replica_low seg7 rep_even rep_odd vdd vss rep_segment
Xrep8 replica_high seg8 rep_even rep_odd vdd vss rep_segment
Xrep9 replica_low seg9 rep_even rep_odd vdd vss rep_segment
Xrep10 replica_high seg10 rep_even rep_odd vdd vss rep_segment
Xrep11 replica_low seg11 rep_even rep_odd vdd vss rep_segment
Xrep12 replica_high seg12 rep_even rep_odd vdd vss rep_segment
Xrep13 replica_low seg13 rep_even rep_odd vdd vss rep_segment
Xrep14 replica_high seg14 rep_even rep_odd vdd vss rep_segment
Xrep15 replica_low seg15 rep_even rep_odd vdd vss rep_segment
Xrep_load_even rep_even vdd vss rep_load
Xrep_load_odd rep_odd vdd vss rep_load

* Reference networks
Xref_even rep_even ibias le0 le1 le2 le3 le4 le5 le6 ge0 ge1 ge2 ge3 ref_even vdd vss ref_network
Xref_odd rep_odd ibias lo0 lo1 lo2 lo3 lo4 lo5 lo6 go0 go1 go2 go3 ref_odd vdd vss ref_network

* Wires between blocks
Cw_drive_in drive_in vss {1f*wscale}
Cw_drive_high drive_high vss {1f*wscale}
Cw_drive_low drive_low vss {1f*wscale}
Cw_replica_in replica_in vss {1f*wscale}
Cw_replica_high replica_high vss {1f*wscale}
Cw_replica_low replica_low vss {1f*wscale}
Cw_rep_even rep_even vss {1f*wscale}
Cw_rep_odd rep_odd vss {1f*wscale}
Cw_pad pad vss {1f*wscale}
Cw_ref_even ref_even vss {1f*wscale}
Cw_ref_odd ref_odd vss {1f*wscale}
.ends txfront
