* vi_opamp: two-stage Miller op-amp of one V-to-I half (gm_cell). Ports: vdd vss inp inm out vbn
*   inp: non-inverting input (the half's input), inm: inverting input (M1's source, the feedback)
*   out: drives the gate of M1 (native); vbn: NMOS bias gate from gm_cell (10 uA a W/L = 1 unit)
* First stage: NMOS lvt pair (input at 0.9 V, tail >= 0.25 V at ss_cold), PMOS mirror load.
* Second stage: PMOS common source, NMOS sink; Miller cap Cc with nulling resistor Rz.
.subckt vi_opamp vdd vss inp inm out vbn
* --- tail: 20 uA, W/L = 2 (gm_cell's ib diode is W/L = 1 at 10 uA)
XMT   tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.8 as=1.8 pd=12.6 ps=12.6
* --- input pair: lvt, W/L = 40 puts 10 uA in weak inversion (gm ~ 0.25 mS); inp on the output side
*     so that the amplifier is non-inverting from inp to out (the PMOS second stage inverts)
XMIN  xa inm tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=3 as=3 pd=21 ps=21
XMIP  x  inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=3 as=3 pd=21 ps=21
* --- mirror load: lvt, W/L = 4 at 10 uA (Vov ~ 0.3 V); L = 0.5 um keeps node x fast
XML1  xa xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
XML2  x  xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
* --- second stage: 4x the load's W/L at the same Vsg -> 40 uA (gm6 ~ 0.4 mS); sink W/L = 4
XM6   out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.4 as=2.4 pd=16.6 ps=16.6
XM7   out vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.6 as=3.6 pd=24.6 ps=24.6
* --- compensation: Cc sets the loop's unity-gain frequency, gm1/Cc; the nulling resistor
*     Rz > 1/gm6 moves the Miller zero gm6/Cc from the right half plane into the left.
XCC   out ccz sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRZ   ccz x vss sky130_fd_pr__res_high_po w=0.69 l=7.4
.ends vi_opamp
