*-------------------------------------------------------------------
* ladder_caps.sp  the ladder's integrating capacitors in MIM units
*-------------------------------------------------------------------
* MIM units a group
* The model filter takes its capacitors from the same counts.
.param c1_units_a = 60  c1_units_b = 59
.param c2_units_a = 63  c2_units_b = 63  c2_units_c = 63  c2_units_d = 63
.param c3_units_a = 52  c3_units_b = 51
.param c1_units = {c1_units_a + c1_units_b}
.param c2_units = {c2_units_a + c2_units_b + c2_units_c + c2_units_d}
.param c3_units = {c3_units_a + c3_units_b}
