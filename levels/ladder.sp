*-------------------------------------------------------------------
* ladder.sp  third-order Butterworth leapfrog of four transconductors
*-------------------------------------------------------------------
.include ladder_caps.sp
.subckt ladder vdd vss vref inp inn outp outn it1 it2 it3 it4 ib1 ib2 ib3 ib4
* leapfrog of the doubly terminated C1 = 1, L2 = 2, C3 = 1
*   cell  input  output 1            output 2
*   D     vin    +G vin  -> n1       +G vin  -> n1   (D feeds n1 twice: DC gain 1)
*   A     n1     +G v1   -> n2       -G v1   -> n1   (termination)
*   C     n3     -G v3   -> n3       -G v3   -> n2   (termination)
*   B     n2     -G v2   -> n1       +G v2   -> n3
* A negative output is the pair wired crossed. D's CMFB holds n1, A's n2 and C's n3. Every output
* pair's sinks take the control of the CMFB owning the node it feeds, and B's sense pins tie to vref.
XD vdd vss vref inp inn n1p n1n n1p n1n n1p n1n ctl1 ctl1 ctl1 it1 ib1 vdd gm_cell
XA vdd vss vref n1p n1n n2p n2n n1n n1p n2p n2n ctl2 ctl2 ctl1 it2 ib2 vdd gm_cell
XB vdd vss vref n2p n2n n1n n1p outp outn vref vref ctlb ctl1 ctl3 it3 ib3 vss gm_cell
XC vdd vss vref outp outn outn outp n2n n2p outp outn ctl3 ctl3 ctl2 it4 ib4 vdd gm_cell
* integrating caps
* C_d1 = 8 pF, C_d2 = 16 pF, C_d3 = 8 pF differential-equivalent (a floating cap counts whole, a
* grounded one half), 1 pF of C_d3 being the load outside the IP, so G = 2*pi*1 MHz*C_d1 = 50.3 uS.
* Every MIM capacitor of the filter and of its master is a number of one unit, cap_mim_m3_1 at
* w = l = 5.3 um (59.4 fF at tt, the kit adds 0.15 um to each side), so C_d1/C_sc is a count at
* every cap corner. Each node's own capacitance comes off its design value: the cells' pins on it
* at 1 MHz on the extraction (node_cap bench at tt: 0.808 pF on n1, 0.768 pF on n2 and n3, the
* sense string's 0.689 pF included) and the 1 pF load outside the IP on n3.
* C1 = 119, C2 = 252, C3 = 103 units: C_d1 = 7.877 pF, C_d2 = 1.998 C_d1, C_d3 = 1.001 C_d1.
* C_d1 against the master's 40 units puts tt's frozen code near its fractional code.
XC1a n1p_c n1n_c sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m={c1_units_a} mult={c1_units_a}
XC1b n1p_c n1n_c sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m={c1_units_b} mult={c1_units_b}
XC2a n2p_c n2n_c sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m={c2_units_a} mult={c2_units_a}
XC2b n2p_c n2n_c sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m={c2_units_b} mult={c2_units_b}
XC2c n2p_c n2n_c sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m={c2_units_c} mult={c2_units_c}
XC2d n2p_c n2n_c sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m={c2_units_d} mult={c2_units_d}
XC3a n3p_c n3n_c sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m={c3_units_a} mult={c3_units_a}
XC3b n3p_c n3n_c sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m={c3_units_b} mult={c3_units_b}
* Phase-lead resistors, half of R_lead on each side of each floating cap: tau_lead = R_lead*C =
* 8.99 ns at tt, near the cell's excess phase at the calibrated code. tau_x grows with temperature,
* so the resistors are n+ diffusion (about 1400 ppm/K) rather than high-resistance poly (about
* 500 ppm/K), which at ss_cold put tau_lead 2.35 ns above tau_x and f3db 1.9% low. R_lead leaves
* f3db at the frozen codes about as far inside 1% at ss_cold as at ff_cold. res_generic_nd at
* w = 2 um: 642 ohm (C1), 303 ohm (C2), 742 ohm (C3) at tt.
XRL1p n1p n1p_c vss sky130_fd_pr__res_generic_nd w=2 l=10.79
XRL1n n1n n1n_c vss sky130_fd_pr__res_generic_nd w=2 l=10.79
XRL2p n2p n2p_c vss sky130_fd_pr__res_generic_nd w=2 l=5.09
XRL2n n2n n2n_c vss sky130_fd_pr__res_generic_nd w=2 l=5.09
XRL3p outp n3p_c vss sky130_fd_pr__res_generic_nd w=2 l=12.47
XRL3n outn n3n_c vss sky130_fd_pr__res_generic_nd w=2 l=12.47
.ends ladder
