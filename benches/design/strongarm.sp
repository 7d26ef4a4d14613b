* strongarm design bench: input-referred offset and the smallest input resolved.
* Inputs about vref = 0.9 V as the cds islands drive them; strobe 5 ns wide every 100 ns
* (the phi1-phi2 gap in which cds strobes it is 3.7 ns at ff_cold, 13 ns at ss_cold).
* Run 1: a slow ramp of v(inp)-v(inn), -30 to +30 mV over 100 decisions; run 2: 100
* decisions over +/-1 mV (20 uV a step) about run 1's flip point; vos_mv = the middle of
* the step where cmp first goes high (within 10 uV); flips are looked for after the first
* decision (the SR latch starts either way). Run 3: decisions alternating about vos at 1 mV down to 3.2 uV (1-3-10);
* min_input_uv = the smallest of these resolved both ways within the strobe.
* With --samples 30 the spread of vos_mv is the offset sigma (review case 3).
.param vofs=0 vspan=0.06 mode=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck clk 0 PULSE(0 {vdd} 10n 0.2n 0.2n 5n 100n)
* ramp: v_d = vofs - vspan/2 + vspan*(t-10n)/20us, split about 0.9 V
Bp inp 0 V = 0.9 + 0.5*(mode < 0.5 ? ({vofs} - {vspan}/2 + {vspan}*(time-10n)/10u) : ({vofs} + (floor((time+40n)/100n) < 12 ? 1 : 0)*pwr(10, -3 - 0.5*floor(floor((time+40n)/100n)/2))*(floor((time+40n)/100n)-2*floor(floor((time+40n)/100n)/2) < 0.5 ? 1 : -1)))
Bn inn 0 V = 0.9 - 0.5*(mode < 0.5 ? ({vofs} - {vspan}/2 + {vspan}*(time-10n)/10u) : ({vofs} + (floor((time+40n)/100n) < 12 ? 1 : 0)*pwr(10, -3 - 0.5*floor(floor((time+40n)/100n)/2))*(floor((time+40n)/100n)-2*floor(floor((time+40n)/100n)/2) < 0.5 ? 1 : -1)))
Xsa vdd vss inp inn clk cmp strongarm
.save v(inp) v(inn) v(cmp) v(clk)
.tran 0.1n 10.05u
.control
run
meas tran tc1 when v(cmp)=0.9 rise=1 td=50n
let k1 = floor((tc1 - 10e-9)/100e-9)
let v1 = -0.03 + 0.06*(k1*100e-9)/10e-6
set v1s = $&v1
alterparam vofs = $&v1
alterparam vspan = 0.002
reset
run
meas tran tc2 when v(cmp)=0.9 rise=1 td=50n
let k2 = floor((tc2 - 10e-9)/100e-9)
let v1 = $v1s
let vos = v1 - 0.001 + 0.002*((k2 - 0.5)*100e-9)/10e-6
set voss = $&vos
alterparam vofs = $&vos
alterparam mode = 1
alterparam vspan = 0
reset
tran 0.05n 1.25u
let r = 0
let nres = 0
let amp = 1000
let k = 0
while k < 6
  let ta = (2*k + 1)*100e-9 - 30e-9
  let tb = (2*k + 2)*100e-9 - 30e-9
  meas tran ca find v(cmp) at=$&ta
  meas tran cb find v(cmp) at=$&tb
  if (ca > 0.9) & (cb < 0.9)
    let r = amp
  end
  let amp = amp/sqrt(10)
  let k = k + 1
end
let vos_mv = $voss*1e3
echo "vos_mv = $&vos_mv"
echo "min_input_uv = $&r"
.endc
.end
