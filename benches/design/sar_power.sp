sar_power design bench: the routed SAR's supply power over one calibration, on transistors
*-------------------------------------------------------------------
* sar_power.sp  SAR supply power at 10 MHz, kit cells
*-------------------------------------------------------------------
* The routed SAR in sky130_fd_sc_hd cells (make sar-spice). No wiring capacitance is extracted.
.include $ROOT/build/sar/sar.spice

* timeline
* The SAR decides bit j (5 down to 0) at clock edge n_start + (6 - j)*trial after the release and
* raises done at edge n_start + 6*trial.
.param t_rel = 300n n_start = 8 half = 5 t_clk = 100n t_edge = 50n
.param trial = {2*half + 1}
.param t_done = {t_rel + (n_start + 6*trial)*t_clk}
.csparam t_stop = {t_done + 1.5u}
.csparam t_from = {t_rel}
.csparam t_idle = {t_done + 0.5u}
.csparam t_rel_c = {t_rel}
.csparam t_clk_c = {t_clk}

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock and pins
Vclks  clks  0 pulse(0 {vdd} {t_edge} 2n 2n 48n {t_clk})
Rclk   clks  clk 500
Vrsts  rsts  0 pwl(0 0 {t_rel} 0 {t_rel + 2n} {vdd})
Rrst   rsts  rst_n 1k
Vovrs  ovrs  0 0
Rovr   ovrs  ovr_en 1k

* comparator decisions
* cmp = 1 clears the bit under trial, so the pattern 1 0 0 0 1 0 (MSB first) searches to code 29.
* Each level is set half a clock after the edge that ends the trial before.
.param t_bit = {trial*t_clk}
.param t_b5 = {t_rel + n_start*t_clk}
Vcmps  cmps  0 pwl(0 0 {t_b5} 0 {t_b5 + 2n} {vdd}
+ {t_b5 + t_bit} {vdd} {t_b5 + t_bit + 2n} 0
+ {t_b5 + 4*t_bit} 0 {t_b5 + 4*t_bit + 2n} {vdd}
+ {t_b5 + 5*t_bit} {vdd} {t_b5 + 5*t_bit + 2n} 0)
Rcmp   cmps  cmp 1k

* SAR and its estimated loads
Xsar vdd vss clk rst_n ovr_en cmp sar5 sar4 sar3 sar2 sar1 sar0 pol smp done pre dec sar
C5    sar5 0 5f
C4    sar4 0 5f
C3    sar3 0 5f
C2    sar2 0 5f
C1    sar1 0 5f
C0    sar0 0 5f
Cpol  pol  0 5f
Csmp  smp  0 5f
Cdone done 0 5f
Cpre  pre  0 5f
Cdec  dec  0 5f

* trtol = 1 with a 1 ns step limit, because at the default trtol of 7 trapezoidal steps let the
* flip-flops race through at clock edges, and with a 2 ns limit done still rose three edges early.
* These settings count right (done at edge 74, code 29, at tt).
.options trtol=1

.control
save v(vdd) i(Vdd) v(clk) v(done) v(sar5) v(sar4) v(sar3) v(sar2) v(sar1) v(sar0)
tran 0.5n $&t_stop 0 1n
let p_sar = -v(vdd)*i(Vdd)

* power in and after calibration
meas tran t_done_s when v(done)=0.9 rise=1
meas tran p_cal avg p_sar from=$&t_from to=$&t_done_s
meas tran p_done avg p_sar from=$&t_idle to=$&t_stop
let power_uw = p_cal*1e6
let power_done_uw = p_done*1e6
let done_cycles = floor((t_done_s - t_rel_c)/t_clk_c) + 1
echo "power_uw = $&power_uw"
echo "power_done_uw = $&power_done_uw"
echo "done_cycles = $&done_cycles"

* frozen code
let vh = v(vdd)[0]/2
let code = 0
let w = 1
foreach b 0 1 2 3 4 5
  let bitv = v(sar$b)[length(v(sar$b))-1]
  let code = code + w*(bitv gt vh)
  let w = 2*w
end
echo "code = $&code"
.endc
.end
