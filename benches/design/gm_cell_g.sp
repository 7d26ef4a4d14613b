gm_cell_g: G of one gm_cell at Itune = 20 uA, outputs held at 0.9 V
*-------------------------------------------------------------------
* gm_cell_g.sp  G and supply current of one gm_cell
*-------------------------------------------------------------------
Vdd  vdd 0 {vdd}
Vref vref 0 0.9
Vcm  vc 0 0.9
Vcmg cmg 0 0.75
Vd   vd 0 0
Ep   gip vc vd 0 0.5
En   gin vc vd 0 -0.5
Vmg  vdd vddg 0
Ib   vdd ib 10u
It   vdd it 20u
XG   vddg 0 vref gip gin g1p g1n g2p g2n vref vref ctl cmg cmg it ib vddg gm_cell

* output holds at 0.9 V
Vh1p g1p 0 0.9
Vh1n g1n 0 0.9
Vh2p g2p 0 0.9
Vh2n g2n 0 0.9

.control
alter vd dc=0.001
op
let ip = (i(vh1p)-i(vh1n))/2
set s_p = "$&ip"
let idd = i(vmg)*1e6
set s_idd = "$&idd"
alter vd dc=-0.001
op
let im = (i(vh1p)-i(vh1n))/2
let g_us = ($s_p - im)/0.002*1e6
echo "g_us = $&g_us"
echo "idd_ua = $s_idd"
.endc
.end
