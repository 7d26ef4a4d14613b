sc_res design bench: R_sc against 1/(f*C_sc)
*-------------------------------------------------------------------
* sc_res.sp  SC resistance against 1/(f*C_sc)
*-------------------------------------------------------------------
.param polv=1
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 0.9
Vcp vcalp 0 0.925
Vcn vcaln 0 0.875
Vpol pol 0 {polv*vdd}
Vsmp smp 0 0
Vclk clk 0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)
Xcg vdd vss clk 0 vdd phi1 phi1b phi2 phi2b idle clkgen
* sc_res on clkgen's phases, no preset
Xsc vdd vss vref outp outn capp capn phi1 phi1b phi2 phi2b 0 vdd sc_res
Xcds vdd vss vref vcalp vcaln pol smp 0 0 phi1 phi2 0 inp inn capp capn cmpp cmpn strobe rst rstb
+ s1 s1b rs rsb prs prsb cds
* replica current, G_rep*v_cal
* R_sc is the mean of pol = 1 and pol = 0 (C1 whole, then C1 in series with C2 beside C_x), as the
* CDS sees it.
Iip 0 outp 0.628u
Iin outn 0 0.628u
* 40-unit copy at 1 pC
XCt ct 0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m=40 mult=40
It 0 ct PWL(0 0 1n 10u 100n 10u 101n 0)
Rct ct 0 1g
* off copies of node switches
Vcj  cj 0 dc 0.9 ac 1
Vsw  sw 0 0.9
XJ1n sw 0   cj 0   sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ1p sw vdd cj vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.27 as=0.27 pd=2.54 ps=2.54
XJ2n cj 0   sw 0   sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XJ2p cj vdd sw vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.54 as=0.54 pd=4.54 ps=4.54
XJ3n cj 0   sw 0   sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XJ3p cj vdd sw vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.54 as=0.54 pd=4.54 ps=4.54
XJ4n cj 0   sw 0   sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ4p cj vdd sw vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.save v(outp) v(outn) v(capp) v(capn) v(phi1) v(ct) i(vcj)
.tran 0.1n 2.52u
.control
run
meas tran vct find v(ct) at=2e-7
meas tran tf when v(phi1)=0.9 fall=25
let tc = tf + 1.5e-9
let vcd = v(capp) - v(capn)
let vnd = v(outp) - v(outn)
meas tran vcap1 find vcd at=$&tc
meas tran vnode1 find vnd at=$&tf
let cmim = 1e-12/vct
set cmims = $&cmim
set vc1s = $&vcap1
set vn1s = $&vnode1
alterparam polv = 0
reset
run
meas tran tf2 when v(phi1)=0.9 fall=25
let tc = tf2 + 1.5e-9
let vcd = v(capp) - v(capn)
let vnd = v(outp) - v(outn)
meas tran vcap2 find vcd at=$&tc
meas tran vnode2 find vnd at=$&tf2
set vc2s = $&vcap2
set vn2s = $&vnode2
ac lin 1 1e6 1e6
let cj = imag(-i(vcj))/(2*pi*1e6)
let c_j_ff = cj*1e15
echo "c_j_ff = $&c_j_ff"
let csc = ($cmims + 20e-15 + cj)/2
let rcap = ($vc1s + $vc2s)/2/0.628e-6
let rnode = ($vn1s + $vn2s)/2/0.628e-6
* sc_err_pct takes v_out on the capacitor side just after the phi1 gate opens, as cds does.
* sc_err_node_pct takes it on the node side, which the replica current through R_on lifts.
let sc_err_pct = (rcap*1e7*csc - 1)*100
let sc_err_node_pct = (rnode*1e7*csc - 1)*100
* halves' switched capacitance
let halves_pct = ($vc2s - $vc1s)/(($vc1s + $vc2s)/2)*100
echo "halves_pct = $&halves_pct"
let c_sc_pf = csc*1e12
let r_sc_kohm = rcap*1e-3
echo "c_sc_pf = $&c_sc_pf"
echo "r_sc_kohm = $&r_sc_kohm"
echo "sc_err_pct = $&sc_err_pct"
echo "sc_err_node_pct = $&sc_err_node_pct"
.endc
.end
