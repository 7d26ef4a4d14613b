node_cap: gm_cell's own capacitance at each pin pair, and at each ladder node, at 1 MHz
*-------------------------------------------------------------------
* node_cap.sp  the ladder nodes' device and wiring capacitance
*-------------------------------------------------------------------
Vdd  vdd 0 {vdd}
Vref vref 0 0.9
Vcmg cmg 0 0.7
Vd   vd 0 0 ac 1
IbX  vdd ib 10u
ItX  vdd it 20u

* pin pair sources
Einp inp  vc vd 0 0
Einn inn  vc vd 0 0
Eo1p o1p  vc vd 0 0
Eo1n o1n  vc vd 0 0
Eo2p o2p  vc vd 0 0
Eo2n o2n  vc vd 0 0
Esnp snp  vc vd 0 0
Esnn snn  vc vd 0 0
Vc   vc 0 0.9
X1   vdd 0 vref inp inn o1p o1n o2p o2n snp snn ctl cmg cmg it ib vdd gm_cell

.control
* one pin pair at a time
* C_d = Im((i_p - i_n)/2)/(2 pi f) counts a floating capacitance whole and a grounded one half, as
* the ladder's C_d1..C_d3 do. The input is held while an output is driven, so the cell's own G and
* excess phase stay out of the figure.
foreach pins o1 o2 sn in
  alter e{$pins}p gain = 0.5
  alter e{$pins}n gain = -0.5
  ac lin 1 1e6 1e6
  let c_ff = -1e15*imag((i(e{$pins}p) - i(e{$pins}n))/2)/(2*pi*1e6)
  echo "c_{$pins}_ff = $&c_ff"
  alter e{$pins}p gain = 0
  alter e{$pins}n gain = 0
end
.endc
.end
