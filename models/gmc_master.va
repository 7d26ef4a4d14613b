//-------------------------------------------------------------------
// gmc_master.va  calibration master model, replica against R_sc
//-------------------------------------------------------------------
`include "disciplines.vams"

module gmc_master(vdd, vss, code0, code1, code2, code3, code4, code5, cmp);
  inout vdd, vss, code0, code1, code2, code3, code4, code5, cmp;
  electrical vdd, vss, code0, code1, code2, code3, code4, code5, cmp;

  parameter real f_clk   = 10e6      from (0:inf);   // Hz
  parameter real c_sc    = 1.257e-12 from (0:inf);   // F
  parameter real i_lsb   = 0.2857e-6 from (0:inf);   // A
  parameter real i_base  = 42.0;                     // replica's Itune at code 0, in I_lsb
  parameter real i_g     = 20e-6     from (0:inf);   // A
  parameter real r1      = 19.9e3    from (0:inf);   // ohm, the cell's R1
  parameter real i_k     = 1         exclude 0;      // A, gain-cell compression
  parameter real v_cal   = 50e-3     from (0:inf);   // V
  parameter real v_os    = 0;                        // V at the decision
  parameter real v_slope = 0.1e-3    from (0:inf);   // V, width of the comparator's decision
  parameter real v_logic = 20e-3     from (0:inf);   // V, width of a code pin's threshold

  real vth, code, itune, g_rep, r_sc, v_dec;

  analog begin
    vth  = V(vdd, vss)/2;
    code =      0.5*(1 + tanh((V(code0, vss) - vth)/v_logic))
         +  2 * 0.5*(1 + tanh((V(code1, vss) - vth)/v_logic))
         +  4 * 0.5*(1 + tanh((V(code2, vss) - vth)/v_logic))
         +  8 * 0.5*(1 + tanh((V(code3, vss) - vth)/v_logic))
         + 16 * 0.5*(1 + tanh((V(code4, vss) - vth)/v_logic))
         + 32 * 0.5*(1 + tanh((V(code5, vss) - vth)/v_logic));

    // replica: R1 four times, Itune half an I_lsb below the cells'
    itune = (i_base + code)*i_lsb;
    g_rep = itune/(i_g*4*r1)/(1 + itune/i_k);
    r_sc  = 1/(f_clk*c_sc);

    // both polarities of v_cal, difference of the two samples: 2*v_cal*(G_rep*R_sc - 1)
    v_dec = 2*v_cal*(g_rep*r_sc - 1) + v_os;

    // cmp = 1 when G_rep*R_sc > 1
    V(cmp, vss) <+ V(vdd, vss)*0.5*(1 + tanh(v_dec/v_slope));
  end
endmodule
