* cmfb_amp: common-mode error amplifier of gm_cell's CMFB. Ports: vdd vss vin vref ctl vbn
*   vin: mid-point of the 2 Mohm sense string, vref: the wanted common mode, ctl: gate drive of the
*   CM trim sinks (raising ctl lowers the node CM), vbn: NMOS bias gate from gm_cell (10 uA a W/L = 1).
* The CM loop has two integrators (the node's CM capacitance and this amplifier's Cc), so it is a PI
* controller: mid-band gain gm_a*Rz ~ 1, zero 1/(Rz*Cc) ~ 0.5 MHz below the slowest crossover
* (1 trim pair, 3 pF of CM capacitance), crossover ~ 15 MHz at the fastest (4 pairs, 1 pF).
* A native source follower drives the trim-sink gates of up to four output pairs with a low
* impedance and keeps their gate capacitance off the PI node.
.subckt cmfb_amp vdd vss vin vref ctl vbn
* --- tail: 2 uA (W/L = 0.2 of the 10 uA unit)
XMT   tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=5
* --- input pair: lvt (tail >= 0.3 V at a 0.9 V input), W/L = 1/4 at 1 uA: gm_a ~ 12 uS;
*     vin on the mirror's diode side so that ctl rises with vin
XMI1  ya vin  tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XMI2  z  vref tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XML1  ya ya vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XML2  z  ya vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
* --- PI compensation of the CM loop: Rz = 80 kohm (w = 0.35: 996 ohm/um), Cc = 5 pF: zero at 0.4 MHz
XRZ   z cz vss sky130_fd_pr__res_high_po w=0.35 l=80
XCC   cz vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* --- buffer: native follower (Vgs ~ 0.2 V, so ctl reaches the trim gates at ss_cold), 20 uA: its
*     pole on the 8 trim gates of four pairs stays above 5x the fastest crossover
XMF   vdd z ctl vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.6
XMFB  ctl vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=3
.ends cmfb_amp
