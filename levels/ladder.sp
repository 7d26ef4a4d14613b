*-------------------------------------------------------------------
* ladder.sp  third-order Butterworth leapfrog of four transconductors
*-------------------------------------------------------------------
* Doubly terminated prototype C1 = 1, L2 = 2, C3 = 1:
*   cell  input  output 1            output 2
*   D     vin    +G vin  -> n1       +G vin  -> n1   (D feeds n1 twice: DC gain 1)
*   A     n1     +G v1   -> n2       -G v1   -> n1   (termination)
*   C     n3     -G v3   -> n3       -G v3   -> n2   (termination)
*   B     n2     -G v2   -> n1       +G v2   -> n3
* A negative output is the pair wired crossed. Common mode by node (R4): D's CMFB holds n1, A's n2,
* C's n3; every output pair's sinks take the control of the CMFB owning the node it feeds; B's
* sense pins tie to vref and its control is left unused.
* Integrating capacitors, differential-equivalent (a floating cap counts whole, a grounded one half):
* C_d1 = 8 pF, C_d2 = 16 pF, C_d3 = 8 pF of which 1 pF is the 2 pF-per-side load outside the IP,
* so G = 2*pi*1 MHz*C_d1 = 50.3 uS. Each floating cap has its phase-lead resistors in series, half
* each side (R1); the load's 1 pF has none.
.subckt ladder vdd vss vref inp inn outp outn it1 it2 it3 it4 ib1 ib2 ib3 ib4
XD vdd vss vref inp inn n1p n1n n1p n1n n1p n1n ctl1 ctl1 ctl1 it1 ib1 vdd gm_cell
XA vdd vss vref n1p n1n n2p n2n n1n n1p n2p n2n ctl2 ctl2 ctl1 it2 ib2 vdd gm_cell
XB vdd vss vref n2p n2n n1n n1p outp outn vref vref ctlb ctl1 ctl3 it3 ib3 vss gm_cell
XC vdd vss vref outp outn outn outp n2n n2p outp outn ctl3 ctl3 ctl2 it4 ib4 vdd gm_cell
* Integrating caps, cap_mim_m3_1 at 2 fF/um^2, what is left after each node's own capacitance:
* the owning cell's CMFB sense string puts 0.625 pF differential on its node (0.25 pF across each
* 2 Mohm sense resistor, 1 pF grounded each side), so C1 = 8 - 0.625 = 7.375 pF = 2 x (42.94 um)^2,
* C2 = 16 - 0.625 = 15.375 pF = 4 x (43.84 um)^2, C3 = 8 - 1 (load) - 0.625 = 6.375 pF =
* 2 x (39.92 um)^2, each drawn 0.15 um smaller (the kit adds 0.15 um to w and l). The output
* pairs' own drain capacitance (estimated wire and device loads, about 0.1 pF a node) is not
* subtracted yet: first cut.
XC1a n1p_c n1n_c sky130_fd_pr__cap_mim_m3_1 w=42.79 l=42.79
XC1b n1p_c n1n_c sky130_fd_pr__cap_mim_m3_1 w=42.79 l=42.79
XC2a n2p_c n2n_c sky130_fd_pr__cap_mim_m3_1 w=43.69 l=43.69
XC2b n2p_c n2n_c sky130_fd_pr__cap_mim_m3_1 w=43.69 l=43.69
XC2c n2p_c n2n_c sky130_fd_pr__cap_mim_m3_1 w=43.69 l=43.69
XC2d n2p_c n2n_c sky130_fd_pr__cap_mim_m3_1 w=43.69 l=43.69
XC3a n3p_c n3n_c sky130_fd_pr__cap_mim_m3_1 w=39.77 l=39.77
XC3b n3p_c n3n_c sky130_fd_pr__cap_mim_m3_1 w=39.77 l=39.77
* Phase-lead resistors, res_high_po, half of R_lead on each side of each floating cap:
* tau_lead = R_lead*C = 7.62 ns cancels the drawn cell's excess phase at 1 MHz (2.74 deg at tt from
* the vi_loop bench on its extraction, tan(2.74 deg)/(2*pi*1 MHz) = 7.62 ns).
* At w = 5.73 um a unit is 72.8 ohm + 56.6 ohm/um * l (tt): 522 ohm (C1), 251 ohm (C2), 604 ohm (C3).
XRL1p n1p n1p_c vss sky130_fd_pr__res_high_po w=5.73 l=7.94
XRL1n n1n n1n_c vss sky130_fd_pr__res_high_po w=5.73 l=7.94
XRL2p n2p n2p_c vss sky130_fd_pr__res_high_po w=5.73 l=3.15
XRL2n n2n n2n_c vss sky130_fd_pr__res_high_po w=5.73 l=3.15
XRL3p outp n3p_c vss sky130_fd_pr__res_high_po w=5.73 l=9.38
XRL3n outn n3n_c vss sky130_fd_pr__res_high_po w=5.73 l=9.38
.ends ladder
