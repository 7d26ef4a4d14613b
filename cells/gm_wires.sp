*-------------------------------------------------------------------
* gm_wires.sp  estimated wire loads of the transconductor body
*-------------------------------------------------------------------
* Each figure is the net's wiring in the drawn gm_cell's extraction at tt, coupling included, so
* the schematic and the replica (not drawn) carry the drawn cell's loads
.subckt gm_wires vss sp sn gp gn dp dn ga gb a3 a4 b3 b4 vx vta vtb mid
CWSP   sp   vss 76f
CWSN   sn   vss 63f
CWGP   gp   vss 83f
CWGN   gn   vss 82f
CWDP   dp   vss 102f
CWDN   dn   vss 105f
CWGA   ga   vss 125f
CWGB   gb   vss 99f
CWA3   a3   vss 75f
CWA4   a4   vss 74f
CWB3   b3   vss 78f
CWB4   b4   vss 73f
CWVX   vx   vss 67f
CWVTA  vta  vss 75f
CWVTB  vtb  vss 80f
CWMID  mid  vss 42f
.ends gm_wires
