*-------------------------------------------------------------------
* master.sp  calibration master: replica, SC resistor, CDS, comparator
*-------------------------------------------------------------------
.subckt master vdd vss vref vcalp vcaln phi1 phi2 idle pol smp pre dec itune ib cmp
* replica
* out2 and its sense pins are one node, held at vref by the replica's own CMFB, so out1's sinks
* track by matching and only the SC resistors load out1.
Xrep vdd vss vref inp inn o1p o1n o2 o2 o2 o2 ctl ctl ctl itune ib vdd gm_rep
Xsc vdd vss vref o1p o1n capp capn s1 s1b rs rsb prs prsb sc_res
Xcds vdd vss vref vcalp vcaln pol smp pre dec phi1 phi2 idle inp inn capp capn cmpp cmpn strobe az azb
+ s1 s1b rs rsb prs prsb cds
* comparator
* cmp = 1 means G too high, held until the next decision, so the SAR reads it at the rising clk
* edge that ends dec.
Xsa vdd vss vref cmpp cmpn strobe az azb cmp strongarm
.ends master
