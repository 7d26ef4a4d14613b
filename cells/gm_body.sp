*-------------------------------------------------------------------
* gm_body.sp  transconductor without R1, for the cell and replica
*-------------------------------------------------------------------
* R1 is placed outside, between sp and sn. gp, gn and mid are pins so that the loop benches find
* them by the same names in the drawn cell.
.subckt gm_body vdd vss vref inp inn sp sn gp gn mid out1p out1n out2p out2n snsp snsn cmfb_ctl cm1 cm2 itune ib cmen

*** bias from ib (10 uA)
* ib diode
XMB0  ib   ib   vss  vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.8 as=4.8 pd=32.6 ps=32.6
* fold reference
* I_g = I_F - I1 doubles an I_F error, so the sink is 256 um^2 and the PMOS diode 272 um^2,
* degenerated like each fold source.
XMB1  vbr  ib   vss  vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.8 as=4.8 pd=32.6 ps=32.6
XMB2  vbr  vbr  sb2  vdd sky130_fd_pr__pfet_01v8 w=68 l=4 nf=4 ad=10.2 as=10.2 pd=74 ps=74
XRB2A vdd  rb2a vss  sky130_fd_pr__res_high_po w=4 l=24
XRB2B rb2a rb2b vss  sky130_fd_pr__res_high_po w=4 l=24
XRB2C rb2b rb2c vss  sky130_fd_pr__res_high_po w=4 l=24
XRB2D rb2c sb2  vss  sky130_fd_pr__res_high_po w=4 l=24
* PMOS cascode bias
* The lvt diode keeps the fold and output sources 50 mV above VDSsat behind their degeneration at
* ss_cold and ss_hot.
XMB7  vbpc vbpc vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMB8  vbpc ib   vss  vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.8 as=4.8 pd=32.6 ps=32.6
* NMOS cascode bias
XMB3  vbnc vbnc vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMB4  vbnc vbpc vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6

*** Itune
* Itune diode
* W/L = 10 keeps the pin below vdd - 0.45 V at ss_cold. 360 um^2 for G matching.
XMT0  itune itune vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=18 as=18 pd=120.6 ps=120.6
* output-source reference
XMTR  vpo  itune vss vss sky130_fd_pr__nfet_01v8 w=30 l=6 ad=9 as=9 pd=60.6 ps=60.6
XMPR  vpo  vpo  spr  vdd sky130_fd_pr__pfet_01v8 w=33.33 l=3 ad=10 as=10 pd=67.3 ps=67.3
XRPRA vdd  rpra vss  sky130_fd_pr__res_high_po w=4 l=16
XRPRB rpra rprb vss  sky130_fd_pr__res_high_po w=4 l=16
XRPRC rprb spr  vss  sky130_fd_pr__res_high_po w=4 l=16

*** V-to-I halves (p: inp, sp, dp, ga; n: inn, sn, dn, gb)
XOPP  vdd vss inp sp gp ib vi_opamp
XOPN  vdd vss inn sn gn ib vi_opamp
* M1 pair
* Native, so the gate stays below vdd - 0.2 V at ss_cold. gm ~ 0.3 mS at 20 uA.
XM1P  dp gp sp vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM1N  dn gn sn vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.6 ps=20.6
* M1's Cgd zero is neutralized by cross-coupled caps of about Cgd from the other half's gate
XCNP  gn dp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCNN  gp dn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* I1 sinks, 20 uA: two NMOS units (512 um^2, flicker and matching); lvt cascodes leave them
* 50 mV above VDSsat at ss_hot
XMS1P sp1 ib   vss vss sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.6 as=9.6 pd=64.6 ps=64.6
XMC1P sp  vbnc sp1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.6 as=3.6 pd=27.6 ps=27.6
XMS1N sn1 ib   vss vss sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.6 as=9.6 pd=64.6 ps=64.6
XMC1N sn  vbnc sn1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.6 as=3.6 pd=27.6 ps=27.6
* fold sources, I_F = 40 uA
* Fingers as drawn (16 of 17 um, 5 of 20 um in the output sources), because Magic's latch-up rule
* keeps P diffusion within 15 um of an N tap.
XMFP  dp vbr sfp vdd sky130_fd_pr__pfet_01v8 w=272 l=4 nf=16 ad=40.8 as=40.8 pd=312 ps=312
XRFP  vdd sfp vss sky130_fd_pr__res_high_po w=4 l=24
XMFN  dn vbr sfn vdd sky130_fd_pr__pfet_01v8 w=272 l=4 nf=16 ad=40.8 as=40.8 pd=312 ps=312
XRFN  vdd sfn vss sky130_fd_pr__res_high_po w=4 l=24
* fold cascodes
XMFCP ga vbpc dp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=3 as=3 pd=20.6 ps=20.6
XMFCN gb vbpc dn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=3 as=3 pd=20.6 ps=20.6

*** translinear gain cell (weak inversion, 20 uA a device)
* diodes
* L = 0.5 um keeps the diode-node pole near 100 MHz. 80 um^2 a device for offset and flicker.
XMDA  ga ga vx vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=8 ad=24 as=24 pd=192 ps=192
XMDB  gb gb vx vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=8 ad=24 as=24 pd=192 ps=192
* tail resistor
* vx = 2*I_g*Rx ~ 0.3 V is the headroom of the output-pair tails at code 63.
XRX   vx vss vss sky130_fd_pr__res_high_po w=2.85 l=65
* output pairs
XMQ3A a3 ga vta vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=8 ad=24 as=24 pd=192 ps=192
XMQ4A a4 gb vta vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=8 ad=24 as=24 pd=192 ps=192
XMTA  vta itune vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=36 as=36 pd=240.6 ps=240.6
XMQ3B b3 ga vtb vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=8 ad=24 as=24 pd=192 ps=192
XMQ4B b4 gb vtb vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=8 ad=24 as=24 pd=192 ps=192
XMTB  vtb itune vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 ad=36 as=36 pd=240.6 ps=240.6

*** folded outputs
* output sources and cascodes
* The sources carry no signal, so they are large and degenerated for offset at no cost in phase.
* W/L = 33 keeps them 50 mV above VDSsat at code 63 and ss_cold. Cascode L = 1 um for G*R_node >= 100.
XMP1P a3 vpo sr1p vdd sky130_fd_pr__pfet_01v8 w=100 l=3 nf=5 ad=15 as=15 pd=104 ps=104
XRP1P vdd sr1p vss sky130_fd_pr__res_high_po w=4 l=16
XMK1P out1p vbpc a3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=3 as=3 pd=24 ps=24
XMP1N a4 vpo sr1n vdd sky130_fd_pr__pfet_01v8 w=100 l=3 nf=5 ad=15 as=15 pd=104 ps=104
XRP1N vdd sr1n vss sky130_fd_pr__res_high_po w=4 l=16
XMK1N out1n vbpc a4 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=3 as=3 pd=24 ps=24
XMP2P b3 vpo sr2p vdd sky130_fd_pr__pfet_01v8 w=100 l=3 nf=5 ad=15 as=15 pd=104 ps=104
XRP2P vdd sr2p vss sky130_fd_pr__res_high_po w=4 l=16
XMK2P out2p vbpc b3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=3 as=3 pd=24 ps=24
XMP2N b4 vpo sr2n vdd sky130_fd_pr__pfet_01v8 w=100 l=3 nf=5 ad=15 as=15 pd=104 ps=104
XRP2N vdd sr2n vss sky130_fd_pr__res_high_po w=4 l=16
XMK2N out2n vbpc b4 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=3 as=3 pd=24 ps=24
* CM sinks
* The trim sink on cm1/cm2 takes about 0.2*Itune, so the CMFB trims only the mismatch.
XMM1P s1p itune vss vss sky130_fd_pr__nfet_01v8 w=18 l=6 ad=5.4 as=5.4 pd=36.6 ps=36.6
XMR1P s1p cm1   vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.9 as=0.9 pd=6.6 ps=6.6
XMN1P out1p vbnc s1p vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
XMM1N s1n itune vss vss sky130_fd_pr__nfet_01v8 w=18 l=6 ad=5.4 as=5.4 pd=36.6 ps=36.6
XMR1N s1n cm1   vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.9 as=0.9 pd=6.6 ps=6.6
XMN1N out1n vbnc s1n vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
XMM2P s2p itune vss vss sky130_fd_pr__nfet_01v8 w=18 l=6 ad=5.4 as=5.4 pd=36.6 ps=36.6
XMR2P s2p cm2   vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.9 as=0.9 pd=6.6 ps=6.6
XMN2P out2p vbnc s2p vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6
XMM2N s2n itune vss vss sky130_fd_pr__nfet_01v8 w=18 l=6 ad=5.4 as=5.4 pd=36.6 ps=36.6
XMR2N s2n cm2   vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.9 as=0.9 pd=6.6 ps=6.6
XMN2N out2n vbnc s2n vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=3 as=3 pd=20.6 ps=20.6

*** CMFB
* 2 Mohm sense resistors (995.9 ohm/um at w = 0.35)
XRSP1 snsp rsp vss sky130_fd_pr__res_high_po w=0.35 l=1004
XRSP2 rsp mid vss sky130_fd_pr__res_high_po w=0.35 l=1004
XRSN1 snsn rsn vss sky130_fd_pr__res_high_po w=0.35 l=1004
XRSN2 rsn mid vss sky130_fd_pr__res_high_po w=0.35 l=1004
* sense bypass caps
* They keep the string flat up to the CM loop's crossover (the RC pole alone is near 2.5 MHz).
XCSP  snsp mid sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCSN  snsn mid sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* CM load caps
* 1 pF a side, so one PI compensation holds over 1 to 4 pairs.
XCGP  snsp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCGN  snsn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCMA  vdd vss mid vref cmfb_ctl ib cmen cmfb_amp

*** wiring (estimated until drawn)
XWIRE vss sp sn gp gn dp dn ga gb a3 a4 b3 b4 vx vta vtb mid gm_wires

.ends gm_body
