*-------------------------------------------------------------------
* master.sp  calibration master: replica, SC resistor, CDS, comparator
*-------------------------------------------------------------------
* The replica gm_rep (R1 four times larger, G_rep = G/4 = 12.57 uS at the
* calibrated code) drives sc_res from out1; out2p, out2n and its sense pins are one node,
* which its own CMFB holds at vref, so out1's sinks (cm1 = cmfb_ctl) track by matching and
* nothing resistive but the SC resistors loads out1 (R7). cds applies +/-v_cal by pol and
* samples v_out on sc_res's capacitor side; its island reset (az) auto-zeroes the comparator's
* preamp in the + half, and the comparator decides in phi2 of the decision cycle (dec) after the
* - half, on cap nodes that have been still since sample B; cmp = 1 means G_rep*R_sc > 1 (G too
* high), held until the next decision, so the SAR reads it at the rising clk edge that ends dec.
* While clkgen is idle (reset or done) out1 is tied to vref, so it never rails and the replica's
* CMFB stays in control.
.subckt master vdd vss vref vcalp vcaln phi1 phi2 idle pol smp pre dec itune ib cmp
Xrep vdd vss vref inp inn o1p o1n o2 o2 o2 o2 ctl ctl ctl itune ib vdd gm_rep
Xsc vdd vss vref o1p o1n capp capn s1 s1b rs rsb prs prsb sc_res
Xcds vdd vss vref vcalp vcaln pol smp pre dec phi1 phi2 idle inp inn capp capn cmpp cmpn strobe az azb
+ s1 s1b rs rsb prs prsb cds
Xsa vdd vss vref cmpp cmpn strobe az azb cmp strongarm
.ends master
