*-------------------------------------------------------------------
* gm_wires_drawn.sp  no estimated loads: the drawn cell's own
*-------------------------------------------------------------------
* Layout versus schematic takes this empty body in place of gm_wires.sp, since the extraction of
* the drawn cell carries its real wiring
.subckt gm_wires vss sp sn gp gn dp dn ga gb a3 a4 b3 b4 vx vta vtb mid
.ends gm_wires
