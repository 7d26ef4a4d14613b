* ladder: the third-order Butterworth leapfrog of four identical transconductors (architecture,
* "The ladder"). Doubly terminated prototype C1 = 1, L2 = 2, C3 = 1:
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
* each side: tau_lead = R_lead*C_d = tan(excess phase per cell)/(2*pi*1 MHz) (R1), set by the
* measured lag of the cells; the load's 1 pF has none. Estimated wire loads are marked as such.
* Ports: vdd vss vref inp inn outp outn it1..it4 (Itune of D A B C) ib1..ib4 (10 uA biases)
.subckt ladder vdd vss vref inp inn outp outn it1 it2 it3 it4 ib1 ib2 ib3 ib4
+ tlead=0
XD vdd vss vref inp inn n1p n1n n1p n1n n1p n1n ctl1 ctl1 ctl1 it1 ib1 gm_cell
XA vdd vss vref n1p n1n n2p n2n n1n n1p n2p n2n ctl2 ctl2 ctl1 it2 ib2 gm_cell
XB vdd vss vref n2p n2n n1n n1p outp outn vref vref ctlb ctl1 ctl3 it3 ib3 gm_cell
XC vdd vss vref outp outn outn outp n2n n2p outp outn ctl3 ctl3 ctl2 it4 ib4 gm_cell
* Integrating caps, cap_mim_m3_1 at 2 fF/um^2: 8 pF = 2 x (44.7 um)^2, 16 pF = 4 of those,
* 7 pF = 2 x (41.8 um)^2 (n3 also carries the 1 pF of the load).
XC1a n1p_c n1n_c sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XC1b n1p_c n1n_c sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XC2a n2p_c n2n_c sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XC2b n2p_c n2n_c sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XC2c n2p_c n2n_c sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XC2d n2p_c n2n_c sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XC3a n3p_c n3n_c sky130_fd_pr__cap_mim_m3_1 w=41.8 l=41.8
XC3b n3p_c n3n_c sky130_fd_pr__cap_mim_m3_1 w=41.8 l=41.8
* Phase-lead resistors, half of R_lead on each side (ideal until the lag is final: first cut).
RL1p n1p n1p_c {max(tlead/8p/2, 1m)}
RL1n n1n n1n_c {max(tlead/8p/2, 1m)}
RL2p n2p n2p_c {max(tlead/16p/2, 1m)}
RL2n n2n n2n_c {max(tlead/16p/2, 1m)}
RL3p outp n3p_c {max(tlead/7p/2, 1m)}
RL3n outn n3n_c {max(tlead/7p/2, 1m)}
.ends ladder
