sc_res design bench: R_sc against 1/(f*C_sc)
*-------------------------------------------------------------------
* sc_res.sp  SC resistance against 1/(f*C_sc)
*-------------------------------------------------------------------
* i = 0.628 uA differential (G_rep * v_cal = 12.57 uS * 50 mV) out of the replica's out1p
* and into out1n, 10 MHz from clkgen, cds on the cap nodes as in the master (its C1 is
* part of the switched capacitance: whole with its island held, pol = 1, and with its C_x in
* series with C2 with the island floating, pol = 0; R_sc is the mean of the two, as the CDS
* sees it). sc_res runs on clkgen's phases here, with no preset.
* sc_err_pct = (R_sc*f*C_ref - 1)*100 with v_out on the capacitor side just after the phi1
* gate opens (what cds uses); sc_err_node_pct takes v_out on the node side at phi1's fall
* (review case 2: the replica current through R_on lifts the node above the cap).
* C_ref = C_sc*(1 - a^4)*(1 - 0.0094), the switched capacitance that the preset's settling scale
* brings back to C_sc (a = 0.3367, HALF = 5), less the master's trim against the filter at tt,
* with C_sc = 1.2566 pF scaled by this corner's MIM, measured on a copy of Cg.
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
* sc_res on clkgen's phases directly: no preset, no skipped reset
Xsc vdd vss vref outp outn capp capn phi1 phi1b phi2 phi2b 0 vdd sc_res
Xcds vdd vss vref vcalp vcaln pol smp 0 0 phi1 phi2 0 inp inn capp capn cmpp cmpn strobe rst rstb
+ s1 s1b rs rsb prs prsb cds
Iip 0 outp 0.628u
Iin outn 0 0.628u
* copy of Cg charged with 1 pC
XCt ct 0 sky130_fd_pr__cap_mim_m3_1 w=31.21 l=31.21
It 0 ct PWL(0 0 1n 10u 100n 10u 101n 0)
Rct ct 0 1g
.save v(outp) v(outn) v(capp) v(capn) v(phi1) v(ct)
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
let cfac = 1e-12/vct/(2e-15*31.21*31.21)
set cfs = $&cfac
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
let csc = 1.2566e-12*(1 - 0.3367^4)*(1 - 0.0094)*$cfs
let rcap = ($vc1s + vcap2)/2/0.628e-6
let rnode = ($vn1s + vnode2)/2/0.628e-6
let sc_err_pct = (rcap*1e7*csc - 1)*100
let sc_err_node_pct = (rnode*1e7*csc - 1)*100
let c_sc_pf = csc*1e12
let r_sc_kohm = rcap*1e-3
echo "c_sc_pf = $&c_sc_pf"
echo "r_sc_kohm = $&r_sc_kohm"
echo "sc_err_pct = $&sc_err_pct"
echo "sc_err_node_pct = $&sc_err_node_pct"
.endc
.end
