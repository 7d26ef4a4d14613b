*-------------------------------------------------------------------
* bias.sp  reference current vref/R_ref and its copies
*-------------------------------------------------------------------
.subckt bias vdd vss vref ibg1 ibg2 ibg3 ibg4 ibg5 ibd vcalp vcaln

* op-amp input pair
* Strong inversion at 1 uA: a weak-inversion pair's gm at four times the slew on vg (~27 pF).
* Its 3.5 mV sigma offset moves every cell's I_ref alike, and the calibration absorbs it.
XM1  na   xg   ntail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2  vg   vref ntail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* op-amp load, the output devices' current density
XM3  na   na   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=8 ad=1.856 as=1.856 pd=13.38 ps=13.38
XM4  vg   na   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=8 ad=1.856 as=1.856 pd=13.38 ps=13.38
* op-amp tail
* A fixed part of 1 to 5 uA exists before the loop does, so vg slews from the first microsecond.
XM5  ntail nb  vss   vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfx nf    vss vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfd nf    nf  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5b ntail nf  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output device and copies
* 64/8 lvt: 512 um2 gives 0.5 mV sigma VT (about 0.3% a copy). The cascodes (40/1, weak
* inversion) give every main device the same VDS, so the copies equal I_ref.
XMr  sr   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMrc vcalp vcp sr    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMg1 s1   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMc1 ibg1 vcp  s1    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMg2 s2   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMc2 ibg2 vcp  s2    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMg3 s3   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMc3 ibg3 vcp  s3    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMg4 s4   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMc4 ibg4 vcp  s4    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMg5 s5   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMc5 ibg5 vcp  s5    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgd sd   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMcd ibd  vcp  sd    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* loop compensation
XCc  vdd  vg   sky130_fd_pr__cap_mim_m3_1 w=32 l=32          $ 2 pF beside the copies' 25 pF

* NMOS bias
* An uncascoded 1/10 copy, so nb exists before vcp does.
XMbp nb   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=8 ad=1.856 as=1.856 pd=13.38 ps=13.38
XMbn nb   nb   vss   vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate
* The lvt diode in strong inversion sits 0.34 to 0.43 V above the cascodes' VSG, which leaves the
* main devices a VDS that grows with temperature as their VDSsat does.
XMcs vcp  nb   vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcb vcp  vcp  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* st is high while the loop is dead and pulls vg and vcp down. The string's tap (vcaln) and nb end
* it near 60% of the final current, nb without the string's RC delay. XCst lifts st with the vdd
* ramp, so the kick starts within the ramp.

* start-up pull-up, under 0.3 uA at ff_cold
XMsp1 st1 vss  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp2 st2 vss  st1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp3 st  vss  st2   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* start-up senses
XMsn  st  vcaln vss  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsn2 st  nb    vss  vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCst  vdd st   sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* start-up kick
XMst  vg  st   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMst2 vcp st   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire loads
Cwvg  vg    vss   60f
Cwvcp vcp   vss   40f
Cw1   ibg1  vss   40f
Cw2   ibg2  vss   40f
Cw3   ibg3  vss   40f
Cw4   ibg4  vss   40f
Cw5   ibg5  vss   40f
Cwd   ibd   vss   40f

* loop probe for the bench (a wire in the product): x to the op-amp's inverting input
Vlp   xg    x     0

* R_ref string, 2.5 kohm units
XRa   vcalp x     vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRb   x     vcaln vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc1  vcaln r1    vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc2  r1    r2    vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc3  r2    r3    vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc4  r3    r4    vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc5  r4    r5    vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc6  r5    r6    vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc7  r6    r7    vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc8  r7    r8    vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc9  r8    r9    vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc10 r9    r10   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc11 r10   r11   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc12 r11   r12   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc13 r12   r13   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc14 r13   r14   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc15 r14   r15   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc16 r15   r16   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc17 r16   r17   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc18 r17   r18   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc19 r18   r19   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc20 r19   r20   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc21 r20   r21   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc22 r21   r22   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc23 r22   r23   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc24 r23   r24   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc25 r24   r25   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc26 r25   r26   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc27 r26   r27   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc28 r27   r28   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc29 r28   r29   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc30 r29   r30   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc31 r30   r31   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc32 r31   r32   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc33 r32   r33   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc34 r33   r34   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc35 r34   sns   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
* ammeter for the bench (I_ref); a wire in the product
Vsns  sns   vss   0
.ends bias
