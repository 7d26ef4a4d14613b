*-------------------------------------------------------------------
* cmfb_amp.sp  common-mode error amplifier with power-down
*-------------------------------------------------------------------
.subckt cmfb_amp vdd vss vin vref ctl vbn en

* The CM loop has two integrators (the node's CM capacitance and Cc), so this is a PI controller:
* mid-band gain gm_a*Rz ~ 1, zero 1/(Rz*Cc) below the slowest crossover. A native follower drives
* the trim-sink gates of up to four output pairs.

* enable: en low gates the bias off, opens the follower and pulls ctl to vss; the PI node goes to
* vdd, because grounding it would let the pair conduct backwards into it
XMEI  enb en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEO  enb en  vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMEP  vbn en  vbg vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEG  vbg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEZ  z   en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEC  ctl enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail: 2 uA (W/L = 0.2 of the 10 uA unit)
XMT   tail vbg vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair: lvt, W/L = 1 at 1 uA, so a low Vgs leaves the tail 50 mV above VDSsat at ss_hot;
* vin on the diode side, so ctl rises with vin
XMI1  ya vin  tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2  z  vref tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load mirror 2/1: the gate area of 1/2 with twice the gm, so the pole on ya (52 fF of drawn
* wiring), about 11 MHz with 1/2 at ff_cold, moves well above the four-pair crossover
XML1  ya ya vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2  z  ya vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PI compensation: Rz = 40 kohm, Cc = 12.8 pF, zero at 0.31 MHz. With 60 kohm and 5 pF the drawn
* cell's wiring on ya and z left the four-pair loop 39 to 49 degrees; the lower mid-band gain
* brings its crossover down, and the larger Cc keeps the one-pair loop above the zero with low
* passives at ss and -40 C. 40 rather than 44 kohm: at ff_cold's own currents the four-pair
* loop had 49.3 degrees (Design notes, section 4)
XRZ   z cz vss sky130_fd_pr__res_high_po w=0.35 l=40
XCC   cz vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* native follower, 20 uA: ctl reaches the trim gates at ss_cold; its pole on eight trim gates
* stays above five times the fastest crossover
XMF   vf  z ctl vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
* supply switch of the follower: the native device still conducts at Vgs = 0, so en low opens its drain
XMES  vf  enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB  ctl vbg vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends cmfb_amp
