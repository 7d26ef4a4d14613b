* master design bench with the real replica (gm_cell rk = 4): the decision at Itune = 20 uA
* and at 20.2 uA (+1%), two bits (40 clocks) each, SAR timing of rtl/sar.sv.
* Prints vdec_mv (v(cmpp)-v(cmpn) at the strobe of the second bit, Itune = 20 uA), the
* decision slope per 1% of Itune, itune_bal_ua (the Itune where G_rep*R_sc = 1, by linear
* interpolation), cmp at both points, and out1's common mode against vref.
.include levels/master.sp
.param itv=20u
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 0.9
Vcp vcalp 0 0.925
Vcn vcaln 0 0.875
Vclk clk 0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)
Vpol pol 0 PULSE(0 {vdd} 10.5n 1n 1n 999n 2000n)
Vsmp smp 0 PULSE(0 {vdd} 910.5n 1n 1n 99n 1000n)
Iit vdd itune {itv}
Iib vdd ib 10u
Xcg vdd vss clk 0 phi1 phi1b phi2 phi2b clkgen
Xm vdd vss vref vcalp vcaln phi1 phi1b phi2 phi2b pol smp itune ib cmp master
.save v(xm.cmpp) v(xm.cmpn) v(xm.strobe) v(cmp) v(xm.o1p) v(xm.o1n)
.tran 0.1n 4.05u
.control
run
meas tran ts when v(xm.strobe)=0.9 rise=2
let vd = v(xm.cmpp) - v(xm.cmpn)
meas tran vd1 find vd at=$&ts
let cm = (v(xm.o1p) + v(xm.o1n))/2
meas tran cm1 find cm at=$&ts
meas tran cmpa find v(cmp) at=4.04e-6
set vd1s = $&vd1
set cm1s = $&cm1
set cmpas = $&cmpa
alterparam itv = 20.2u
reset
run
meas tran ts2 when v(xm.strobe)=0.9 rise=2
let vd = v(xm.cmpp) - v(xm.cmpn)
meas tran vd2 find vd at=$&ts2
meas tran cmpb find v(cmp) at=4.04e-6
let vd1 = $vd1s
let vdec_mv = vd1*1e3
let slope_mv_per_pct = (vd2 - vd1)*1e3
let itune_bal_ua = 20 + 0.2*(0 - vd1)/(vd2 - vd1)
let cm_out1_mv = ($cm1s - 0.9)*1e3
let cmp_20u = $cmpas
echo "vdec_mv = $&vdec_mv"
echo "slope_mv_per_pct = $&slope_mv_per_pct"
echo "itune_bal_ua = $&itune_bal_ua"
echo "cm_out1_mv = $&cm_out1_mv"
echo "cmp_20u = $&cmp_20u"
echo "cmp_20u2 = $&cmpb"
.endc
.end
