* gm_cell: translinear tunable transconductor with dual outputs and its own CMFB.
* Ports: vdd vss vref inp inn out1p out1n out2p out2n snsp snsn cmfb_ctl cm1 cm2 itune ib ; param rk
*   G = Itune/(I_g*R1): +G*(v(inp)-v(inn)) flows out of out1p and out2p, -G*v_d out of out1n, out2n.
*   ib: 10 uA sourced in (bias block); itune: DAC current sourced in (12.1/20/30.1 uA at code 0/typ/63).
*   snsp/snsn: node pair whose CM this cell's CMFB holds at vref; cmfb_ctl: the CMFB output;
*   cm1/cm2: gates of out1's/out2's CM trim sinks (raising cm lowers that node's CM).
*   rk: R1 scale (1: the filter cell; 4: the replica, G/4).
* Currents from ib: I1 = 2*ib = 20 uA, I_F = 4*ib = 40 uA, so I_g = I_F - I1 = 20 uA and
* I_g*R1 = 0.384 V with R1 = 19.21 kohm; G = Itune/(I_g*R1) = 50.3 uS at Itune = 20 uA (tt, trimmed).
* The output mirrors have a gain of 2 (M = 2): each output side carries Itune*(1 +/- i/I_g).
* Estimated wire loads: none yet (schematic first cut).
.subckt gm_cell vdd vss vref inp inn out1p out1n out2p out2n snsp snsn cmfb_ctl cm1 cm2 itune ib rk=1
* R1 unit length: R(l) = 230.3 ohm/um*(l + 1.207 um) at w = 1.41 (head and ends included);
* l scales so that R1 = rk*19.21 kohm exactly: l = rk*(82.22 + 1.207) - 1.207. R1 is 3.4% below
* 1/(G*I_g) = 19.88 kohm: it makes up the tail and output-mirror losses so that G = 50.3 uS at tt.
.param lr1 = {rk*(82.22+1.207)-1.207}

*** bias from ib (10 uA); the pin is the NMOS unit diode (W/L = 1, L = 6 um like the I1 sinks)
XMB0  ib ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=6
* PMOS reference diode vbp: 10 uA; W/L = 6 gives Vov ~ 0.22 V (the fold sources' VSD <= 0.3 V at ss_cold)
XMB1  vbp ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=6
XMB2  vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2
* NMOS cascode bias vbnc: W/L = 1/4 diode at 10 uA, Vgs ~ Vt + 0.55 V (I1 sink Vov 0.27 + cascode Vov + margin)
XMB3  vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2
XMB4  vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
* PMOS cascode bias vbpc: W/L = 1 diode at 10 uA, Vsg ~ |Vt| + 0.45 V
XMB5  vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=6
XMB6  vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
* Itune input diode: W/L = 10 keeps the pin <= vdd - 0.45 V at ss_cold; L = 4 um (160 um^2) for the
* flicker noise of the main CM sinks that mirror it
XMT0  itune itune vss vss sky130_fd_pr__nfet_01v8 w=40 l=4

*** V-to-I halves (p: inp, sp, dp, ga; n: inn, sn, dn, gb)
* op-amps: hold M1's source at the half's input
XOPP  vdd vss inp sp gp ib vi_opamp
XOPN  vdd vss inn sn gn ib vi_opamp
* M1: native nvt (gate ~ 1.15 V, <= vdd - 0.2 V at ss_cold); W = 10 um, L = 0.6 um: gm ~ 0.3 mS at
* 20 uA keeps the source-node pole near 1 GHz; small Cgd
XM1P  dp gp sp vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM1N  dn gn sn vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.6 ps=20.6
* M1's Cgd zero: the op-amp drives M1's gate ~ v_in, so Cgd injects s*Cgd*v_in into the drain against
* v_in/R1: a RHP zero of G(s) at 1/(2*pi*R1*Cgd). Neutralized by cross-coupled caps of about Cgd from
* the other half's gate (which moves opposite) into this half's drain (measured: 0.04 deg at 1 MHz, tt).
XCNP  gn dp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCNN  gp dn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* R1: four units, two series pairs in parallel (= one unit, rk*19.21 kohm); common centroid in layout
XR1A  sp r1a vss sky130_fd_pr__res_high_po w=1.41 l={lr1}
XR1B  r1a sn vss sky130_fd_pr__res_high_po w=1.41 l={lr1}
XR1C  sp r1c vss sky130_fd_pr__res_high_po w=1.41 l={lr1}
XR1D  r1c sn vss sky130_fd_pr__res_high_po w=1.41 l={lr1}
* I1 sinks, 20 uA: two NMOS units in one device, W*L = 72 um^2 (flicker), Vov ~ 0.27 V; cascoded
XMS1P sp1 ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.6 as=3.6 pd=24.6 ps=24.6
XMC1P sp vbnc sp1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.8 as=1.8 pd=12.6 ps=12.6
XMS1N sn1 ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.6 as=3.6 pd=24.6 ps=24.6
XMC1N sn vbnc sn1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.8 as=1.8 pd=12.6 ps=12.6
* fold sources I_F = 40 uA: 4 PMOS units (W/L = 6 each), Vov ~ 0.22 V
XMFP  dp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=14.4 as=14.4 pd=96.6 ps=96.6
XMFN  dn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=14.4 as=14.4 pd=96.6 ps=96.6
* fold cascodes: carry I_g -/+ i (20 uA) down to the gain cell; W/L = 20 keeps dp low-impedance
XMFCP ga vbpc dp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=3 as=3 pd=20.6 ps=20.6
XMFCN gb vbpc dn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=3 as=3 pd=20.6 ps=20.6

*** translinear gain cell (weak inversion, W/L = 400: IC ~ 0.1 at 20 uA); L = 0.35 um: the diode node
* pole I_g/(n*UT*C) scales as 1/L^2 at fixed IC, so L sets it; WL = 49 um^2 is the first-cut compromise
* between that pole (excess phase), flicker noise and offset
* input diodes, sources on vx; vx = 2*I_g*Rx ~ 0.25 V gives the output pair's tail its headroom
XMDA  ga ga vx vss sky130_fd_pr__nfet_01v8 w=140 l=0.35 nf=7 ad=21 as=21 pd=168 ps=168
XMDB  gb gb vx vss sky130_fd_pr__nfet_01v8 w=140 l=0.35 nf=7 ad=21 as=21 pd=168 ps=168
XRX   vx vss vss sky130_fd_pr__res_high_po w=2.85 l=50
* output pair, tail = Itune; I4 (gate gb) rises with v_d
XMQ3  a3 ga vt vss sky130_fd_pr__nfet_01v8 w=140 l=0.35 nf=7 ad=21 as=21 pd=168 ps=168
XMQ4  a4 gb vt vss sky130_fd_pr__nfet_01v8 w=140 l=0.35 nf=7 ad=21 as=21 pd=168 ps=168
XMTT  vt itune vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=12 as=12 pd=80.6 ps=80.6

*** output mirrors: PMOS lvt, low-voltage cascode, gain 2 (unit W/L = 8 at Itune/2, Vov ~ 0.2 V);
* L = 0.5 um: the mirror node a3/a4 is a pole of G (about 0.35 deg at 1 MHz, tt); cascodes L = 1 um,
* W/L = 20: r_out ~ 20 Mohm a side (lvt PMOS ro is low), c1p/c1n poles above 300 MHz
XMP3  b3 a3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMPC3 a3 vbpc b3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=6 as=6 pd=40.6 ps=40.6
XMP4  b4 a4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMPC4 a4 vbpc b4 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=6 as=6 pd=40.6 ps=40.6
* out1p, out2p copy 2*I4; out1n, out2n copy 2*I3; mirror and cascode both two fingers
* of the input side's device (nf = 2: same finger width, same narrow-width Vt)
* (equal VSD: the low-voltage cascode window is |Vt| - VDSsat(cascode), about 0.2 V)
XMO1P c1p a4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.5 as=1.5 pd=11 ps=11
XMK1P out1p vbpc c1p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=3 as=3 pd=20.6 ps=20.6
XMO2P c2p a4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.5 as=1.5 pd=11 ps=11
XMK2P out2p vbpc c2p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=3 as=3 pd=20.6 ps=20.6
XMO1N c1n a3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.5 as=1.5 pd=11 ps=11
XMK1N out1n vbpc c1n vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=3 as=3 pd=20.6 ps=20.6
XMO2N c2n a3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.5 as=1.5 pd=11 ps=11
XMK2N out2n vbpc c2n vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=3 as=3 pd=20.6 ps=20.6
* CM sinks, cascoded: main sink 0.8*Itune from the itune diode (W = 32 vs 40, L = 4 um for flicker);
* trim sink W/L = 1 on cm1/cm2, ~0.15*Itune nominal, small gate (the CMFB follower drives 8 of
* them); the CMFB trims only the mismatch: small trim gm, so the CM loop's crossover stays within
* its PI range over 1 to 4 pairs
XMM1P s1p itune vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=10 as=10 pd=66.6 ps=66.6
XMR1P s1p cm1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
XMN1P out1p vbnc s1p vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
XMM1N s1n itune vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=10 as=10 pd=66.6 ps=66.6
XMR1N s1n cm1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
XMN1N out1n vbnc s1n vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
XMM2P s2p itune vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=10 as=10 pd=66.6 ps=66.6
XMR2P s2p cm2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
XMN2P out2p vbnc s2p vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
XMM2N s2n itune vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=10 as=10 pd=66.6 ps=66.6
XMR2N s2n cm2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
XMN2N out2n vbnc s2n vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6

*** CMFB: 2 Mohm sense resistors (two 1 Mohm segments each, w = 0.35: 995.9 ohm/um), error amp
XRSP1 snsp rsp vss sky130_fd_pr__res_high_po w=0.35 l=1004
XRSP2 rsp mid vss sky130_fd_pr__res_high_po w=0.35 l=1004
XRSN1 snsn rsn vss sky130_fd_pr__res_high_po w=0.35 l=1004
XRSN2 rsn mid vss sky130_fd_pr__res_high_po w=0.35 l=1004
* sense bypass caps (0.25 pF across each 2 Mohm): keep the sense string flat up to the CM loop's
* crossover (without them its RC pole sits near 2.5 MHz); they add 0.125 pF floating across the node
XCSP  snsp mid sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCSN  snsn mid sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* CM capacitance of the owned node, 1 pF a side: bounds the CM loop's plant (1.1 to 3.1 pF with the
* 0..2 pF grounded load) so one PI compensation holds over 1 to 4 pairs; adds 0.5 pF to C_d
XCGP  snsp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCGN  snsn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCMA  vdd vss mid vref cmfb_ctl ib cmfb_amp
.ends gm_cell
