rc low-pass for the raw-file cases
*-------------------------------------------------------------------
* rc_ac.sp  known RC response written as binary and ASCII raw
*-------------------------------------------------------------------
V1 in 0 dc 0 ac 1
R1 in out 10k
C1 out 0 16p
.control
set filetype=binary
ac dec 10 1k 10Meg
write rc_ac.raw v(out)
set filetype=ascii
write rc_ac_ascii.raw v(out)
.endc
.end
