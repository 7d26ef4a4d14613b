gm_gradient: gm_cell G and offset under a linear threshold gradient
*-------------------------------------------------------------------
* gm_gradient.sp  gm_cell G and offset under a threshold gradient
*-------------------------------------------------------------------
* Run by gm_gradient.py, which puts the gradient's parameters and gm_cell's schematic ahead of
* this deck.
Vdd vdd 0 {vdd}
Vref vref 0 0.9
Vcm  vc 0 0.9
Vcmg cmg 0 0.75
Vd   vd 0 0
Ep   gip vc vd 0 0.5
En   gin vc vd 0 -0.5
IbG  vdd ibg 10u
ItG  vdd itg 20u
XG   vdd 0 vref gip gin g1p g1n g2p g2n vref vref ctlg cmg cmg itg ibg vdd gm_cell
Vh1p g1p 0 0.9
Vh1n g1n 0 0.9
Vh2p g2p 0 0.9
Vh2n g2n 0 0.9

* reltol 1e-6, because a 0.06% G shift is only 60 pA of the 100 nA that the +/-1 mV steps give
.options reltol=1e-6

.control
op
let io = (i(vh1p)-i(vh1n))/2
set s_0 = "$&io"
let io = (i(vh2p)-i(vh2n))/2
set s2_0 = "$&io"
alter vd dc=0.001
op
let io = (i(vh1p)-i(vh1n))/2
set s_p1 = "$&io"
let io = (i(vh2p)-i(vh2n))/2
set s2_p1 = "$&io"
alter vd dc=-0.001
op
let io = (i(vh1p)-i(vh1n))/2
set s_m1 = "$&io"
let io = (i(vh2p)-i(vh2n))/2
set s2_m1 = "$&io"

* G and offset, both outputs
let g_ss = ($s_p1 - $s_m1)/0.002
let g_us = g_ss*1e6
let vos_mv = -$s_0/g_ss*1000
let g2_ss = ($s2_p1 - $s2_m1)/0.002
let g2_us = g2_ss*1e6
let vos2_mv = -$s2_0/g2_ss*1000
echo "g_us = $&g_us"
echo "vos_mv = $&vos_mv"
echo "g2_us = $&g2_us"
echo "vos2_mv = $&vos2_mv"
.endc
.end
