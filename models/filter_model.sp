*-------------------------------------------------------------------
* filter_model.sp  ladder of four gmc_cell models
*-------------------------------------------------------------------
* compiled cell model, ROOT from the environment
.control
pre_osdi $ROOT/build/gmc_cell.osdi
.endc

.include ../levels/ladder_caps.sp

.subckt filter_model vdd vss vref inp inn outp outn code0 code1 code2 code3 code4 code5
+ i_lsb=0.2857e-6 i_g=20e-6 r1=19.9e3 i_k=1 tau_x0=7e-9 tau_x1=0 i_ref=20e-6
+ g_o0=30e-9 g_o1=0 c_o=50e-15 c_in=20e-15 g_sns=0.25e-6 c_sns=0.625e-12
+ c_scale=1 r_scale=1

.model gmc_cell_va gmc_cell i_lsb={i_lsb} i_base=42.5 i_g={i_g} r1={r1} i_k={i_k} i_ref={i_ref}
+ tau_x0={tau_x0} tau_x1={tau_x1} g_o0={g_o0} g_o1={g_o1} c_o={c_o} c_in={c_in}
+ g_sns={g_sns} c_sns={c_sns}

* cells D A B C
ND vdd vss vref inp  inn  n1p  n1n  n1p  n1n  n1p  n1n  code0 code1 code2 code3 code4 code5 gmc_cell_va
NA vdd vss vref n1p  n1n  n2p  n2n  n1n  n1p  n2p  n2n  code0 code1 code2 code3 code4 code5 gmc_cell_va
NB vdd vss vref n2p  n2n  n1n  n1p  outp outn vref vref code0 code1 code2 code3 code4 code5 gmc_cell_va
NC vdd vss vref outp outn outn outp n2n  n2p  outp outn code0 code1 code2 code3 code4 code5 gmc_cell_va

* integrating caps in MIM units
C1   n1p_c n1n_c {c1_units*59.405f*c_scale}
C2   n2p_c n2n_c {c2_units*59.405f*c_scale}
C3   n3p_c n3n_c {c3_units*59.405f*c_scale}

* phase-lead resistors, half each side
RL1p n1p  n1p_c {641.6*r_scale}
RL1n n1n  n1n_c {641.6*r_scale}
RL2p n2p  n2p_c {302.9*r_scale}
RL2n n2n  n2n_c {302.9*r_scale}
RL3p outp n3p_c {741.8*r_scale}
RL3n outn n3n_c {741.8*r_scale}
.ends filter_model
