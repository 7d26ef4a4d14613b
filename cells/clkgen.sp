*-------------------------------------------------------------------
* clkgen.sp  two-phase non-overlapping clock from the 10 MHz clk
*-------------------------------------------------------------------
* stop high (the SAR's done) holds the phases as with clk low: phi1 low, phi2 high, so the
* master's switches rest with C_sc reset to vref and the calibration clock no longer toggles
* anything near the filter once the code is frozen.
* Every gate switches at a clk edge except one slow node and phi2's rise after it, so the
* simulator meets three clusters of transitions a cycle instead of a dozen staggered ones. The phi1-fall to phi2-rise gap, in
* which cds closes its sampling and strobes the comparator, is the rise of that node to the
* phi2 NAND's threshold: 3.9 ns at ff_cold, 6.5 ns at tt, 13.8 ns at ss_cold (``sim master``,
* commit e308e66). The phi2-fall to phi1-rise edge only has to keep the switches apart: phi1
* starts once phi2 has fallen at its own pin, 0.34 ns later at ff_cold (scratch deck of clkgen
* with sc_res, cds and strongarm, commit e308e66).
.subckt clkgen vdd vss clk stop phi1 phi1b phi2 phi2b

* input gate: ckb = NAND(clk, NOT stop) restores slow edges and stops the clock
Xs0   stop  stopb vdd vss clkgen_inv
Xb0   clk   stopb ckb   vdd vss clkgen_nand2
Xb1   ckb   ck    vdd vss clkgen_inv

* phi2: phi2b rises one stage before phi2 falls, so the TG's pfet turns off first
Xd    ck    dly   vdd vss clkgen_dly
Xg2   ckb   dly   phi2b vdd vss clkgen_nand2 wn=2.6 wp=3
Xo2   phi2b phi2  vdd vss clkgen_inv wn=2 wp=4 lgn=0.18

* phi1: enabled by phi2 low at its pin; phi1b leads phi1 by one stage as on phi2
Xs2   phi2  phi2n vdd vss clkgen_inv wn=0.65 wp=0.42 lgp=0.5  $ low threshold, slow rise: 0.34 ns apart at ff_cold
Xg1   ck    phi2n phi1b vdd vss clkgen_nand2 wn=2.6 wp=3
Xo1   phi1b phi1  vdd vss clkgen_inv wn=2 wp=4 lgn=0.18

* estimated wire loads: the phases run to sc_res and cds
Cw1   phi1  vss 20f
Cw2   phi1b vss 15f
Cw3   phi2  vss 20f
Cw4   phi2b vss 15f
Cw5   ckb   vss 2f
Cw6   ck    vss 3f
Cw7   dly   vss 2f
Cw8   phi2n vss 2f
.ends clkgen

* inverter: pfet twice the nfet for about equal edges. nfets wider than 0.65 um take L = 0.18,
* out of the bin that stalls Newton at -40 C
.subckt clkgen_inv a y vdd vss wn=0.65 wp=1.3 lgn=0.15 lgp=0.15
XMn   y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lgn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMp   y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lgp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_inv

* NAND: series nfets at L = 0.18
.subckt clkgen_nand2 a b y vdd vss wn=1.3 wp=1.3
XMna  y a x   vss sky130_fd_pr__nfet_01v8 w={wn} l=0.18 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps={wn+0.3}
XMnb  x b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.18 ad={0.15*wn} as={0.29*wn} pd={wn+0.3}    ps={2*wn+0.58}
XMpa  y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMpb  y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_nand2

* gap stage: slow rise through L = 1 um into 128 fF of MIM, the devices and cap of cds's own
* delay stages, so the gap tracks its island-reset delay; fast fall, so phi2 ends with clk low
.subckt clkgen_dly a y vdd vss
XMn   y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp   y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.24 as=0.24 pd=2.26 ps=2.26
XC    y vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends clkgen_dly
