*-------------------------------------------------------------------
* master_model.sp  calibration master model for the SAR bench
*-------------------------------------------------------------------
* compiled master model, ROOT from the environment
.control
pre_osdi $ROOT/build/gmc_master.osdi
.endc

.subckt master_model vdd vss code0 code1 code2 code3 code4 code5 cmp
+ f_clk=10e6 c_sc=1.257e-12 i_lsb=0.2857e-6 i_g=20e-6 r1=19.9e3 i_k=1 v_os=0

.model gmc_master_va gmc_master f_clk={f_clk} c_sc={c_sc} i_lsb={i_lsb} i_base=42 i_g={i_g}
+ r1={r1} i_k={i_k} v_cal=50e-3 v_os={v_os}

Nmas vdd vss code0 code1 code2 code3 code4 code5 cmp gmc_master_va
.ends master_model
