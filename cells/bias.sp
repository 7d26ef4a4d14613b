* bias: reference current I_ref = vref/R_ref (res_high_po, 90 kohm at tt) and its PMOS copies
* .subckt bias vdd vss vref ibg1 ibg2 ibg3 ibg4 ibg5 ibd vcalp vcaln
*   vref          0.9 V reference, drives one MOS gate only (< 1 uA)
*   ibg1..5, ibd  10 uA (= I_ref) sourced into the pins, cascoded, 0.3 V .. vdd-0.45 V
*   vcalp, vcaln  vref +/- vref*25/900 (= +/-25 mV): taps on the R_ref string around node x = vref
* String: cascode drain vcalp -> Ra (1 unit) -> x -> Rb (1 unit) -> vcaln -> 35 units -> vss,
* every unit 2.5 kohm so R_ref = 36 units = 90 kohm and both taps are ratios of like units.
.subckt bias vdd vss vref ibg1 ibg2 ibg3 ibg4 ibg5 ibd vcalp vcaln

* --- op-amp forcing x = vref: NMOS lvt pair (0.9 V input CM at 1.62 V), PMOS mirror load
* pair: W/L = 16/4 lvt, 0.25 uA each: weak inversion (gm/Id ~ 25), 64 um2: ~1 mV sigma pair offset,
* which moves vcalp/vcaln together about vref (their difference stays vref*50/900)
XM1  na   x    ntail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4
XM2  vg   vref ntail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4
* load: W/L = 1.6/8 at 0.25 uA, the output devices' current density, so vg balances where they need it
* (systematic offset < 0.5 mV); 26 um2 keeps the mirror pole near 4 MHz, ten times the crossover
XM3  na   na   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=8
XM4  vg   na   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=8
* tail: 0.5 uA (1/2 of the nbias diode): gm ~ 8 uS puts the loop's crossover near 0.3 MHz, below the
* pole that the v_cal load (up to ~1 pF on vcalp, through Ra + R_ref) adds inside the loop
XM5  ntail nb  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=4

* --- PMOS output device and its copies: lvt W/L = 64/8 (512 um2: sigma VT 0.5 mV, ~0.3% sigma a copy;
* VDSsat ~ 0.2 V, so main ~0.35-0.43 V plus cascode fits under vdd-0.45 V)
* all seven share gate vg and a cascode (lvt 40/1, weak inversion, VDSsat ~ 0.1 V) at vcp,
* so every main device sees the same VDS and the copies equal I_ref
XMr  sr   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8
XMrc vcalp vcp sr    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1
XMg1 s1   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8
XMc1 ibg1 vcp  s1    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1
XMg2 s2   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8
XMc2 ibg2 vcp  s2    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1
XMg3 s3   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8
XMc3 ibg3 vcp  s3    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1
XMg4 s4   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8
XMc4 ibg4 vcp  s4    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1
XMg5 s5   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8
XMc5 ibg5 vcp  s5    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1
XMgd sd   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8
XMcd ibd  vcp  sd    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1

* --- loop compensation: dominant pole on vg (the copies' gates, ~25 pF, plus this 2 pF MIM);
* crossover 0.23-0.45 MHz, PM >= 57 deg with up to 1 pF on vcalp (its pole sits inside the loop)
XCc  vdd  vg   sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* --- NMOS bias: an uncascoded 1/10 copy (1 uA, lvt 6.4/8) into a diode; works even before vcp exists
XMbp nb   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=8
XMbn nb   nb   vss   vss sky130_fd_pr__nfet_01v8 w=2 l=4

* --- cascode gate: lvt diode at 2 uA, strong inversion (W/L = 1/4): VSG = cascode VSG + 0.34..0.43 V
* (the main devices' VDS; it grows with temperature as their VDSsat does)
XMcs vcp  nb   vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4
XMcb vcp  vcp  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4

* --- start-up: while the string is dead (vcaln below ~0.45 V) st is high and XMst pulls vg down, which
* turns every copy on; once vcaln nears its 0.875 V, XMsn holds st at vss and XMst is off. It senses the
* string, not nb: nb rises on leakage at ss_hot long before the loop has a usable tail current.
* pull-up: three W/L = 0.42/20 devices in series (< 0.3 uA at ff_cold), the only current left after start-up
XMsp1 st1 vss  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
XMsp2 st2 vss  st1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
XMsp3 st  vss  st2   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
* sense: W/L = 1/1 on vcaln (8 fF, no DC load on the tap)
XMsn  st  vcaln vss  vss sky130_fd_pr__nfet_01v8 w=1 l=1
* kick: W/L = 0.42/6, ~2 uA into the ~25 pF vg node (~0.1 V/us), so vg overshoots little on release;
* the same kick on vcp opens the cascodes at once (vcp's own sink waits for nb)
XMst  vg  st   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=6
XMst2 vcp st   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=6

* --- R_ref string: unit w = 1.41 (kit width), l = 9.65: 2.5 kohm at tt (325 ohm/sq + head)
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
