//-------------------------------------------------------------------
// gmc_cell.va  tunable transconductor model, dual outputs
//-------------------------------------------------------------------
`include "disciplines.vams"

module gmc_cell(vdd, vss, vref, inp, inn, out1p, out1n, out2p, out2n, snsp, snsn,
                code0, code1, code2, code3, code4, code5);
  inout vdd, vss, vref, inp, inn, out1p, out1n, out2p, out2n, snsp, snsn;
  inout code0, code1, code2, code3, code4, code5;
  electrical vdd, vss, vref, inp, inn, out1p, out1n, out2p, out2n, snsp, snsn;
  electrical code0, code1, code2, code3, code4, code5;
  electrical vph;

  // DAC and transconductor
  parameter real i_lsb   = 0.2857e-6 from (0:inf);   // A
  parameter real i_base  = 42.5;                     // Itune at code 0, in I_lsb
  parameter real i_g     = 20e-6     from (0:inf);   // A, gain-cell input bias
  parameter real r1      = 19.9e3    from (0:inf);   // ohm
  parameter real i_k     = 1         exclude 0;      // A, gain-cell compression
  // excess phase: a real pole of time constant tau_x0 + tau_x1*i_ref/Itune
  parameter real tau_x0  = 7e-9      from [0:inf);   // s
  parameter real tau_x1  = 0;                        // s
  parameter real i_ref   = 20e-6     from (0:inf);   // A
  // differential admittances
  parameter real g_o0    = 30e-9     from [0:inf);   // S at Itune = i_ref
  parameter real g_o1    = 0;                        // S per unit of Itune/i_ref - 1
  parameter real c_o     = 50e-15    from [0:inf);   // F
  parameter real c_in    = 20e-15    from [0:inf);   // F
  parameter real g_sns   = 0.25e-6   from [0:inf);   // S
  parameter real c_sns   = 0.625e-12 from [0:inf);   // F
  // common-mode hold (the CMFB)
  parameter real g_cm    = 1e-3      from (0:inf);   // S
  parameter real v_logic = 20e-3     from (0:inf);   // V, width of a code pin's threshold

  real vth, code, itune, g, tau_x, g_o, vcm1, vcm2;

  analog begin
    // code pins, read continuously about vdd/2
    vth  = V(vdd, vss)/2;
    code =      0.5*(1 + tanh((V(code0, vss) - vth)/v_logic))
         +  2 * 0.5*(1 + tanh((V(code1, vss) - vth)/v_logic))
         +  4 * 0.5*(1 + tanh((V(code2, vss) - vth)/v_logic))
         +  8 * 0.5*(1 + tanh((V(code3, vss) - vth)/v_logic))
         + 16 * 0.5*(1 + tanh((V(code4, vss) - vth)/v_logic))
         + 32 * 0.5*(1 + tanh((V(code5, vss) - vth)/v_logic));

    itune = (i_base + code)*i_lsb;
    g     = itune/(i_g*r1)/(1 + itune/i_k);
    tau_x = tau_x0 + tau_x1*i_ref/itune;
    g_o   = g_o0 + g_o1*(itune/i_ref - 1);

    // excess phase pole on v_d (vph in volts, through a 1 ohm node)
    I(vph) <+ V(vph) - V(inp, inn);
    I(vph) <+ tau_x*ddt(V(vph));

    // outputs: G*v_d sourced into outXp, sunk from outXn
    I(out1n, out1p) <+ g*V(vph);
    I(out2n, out2p) <+ g*V(vph);
    I(out1p, out1n) <+ g_o*V(out1p, out1n) + c_o*ddt(V(out1p, out1n));
    I(out2p, out2n) <+ g_o*V(out2p, out2n) + c_o*ddt(V(out2p, out2n));

    I(inp, inn)   <+ c_in*ddt(V(inp, inn));
    I(snsp, snsn) <+ g_sns*V(snsp, snsn) + c_sns*ddt(V(snsp, snsn));

    // common-mode hold
    vcm1 = (V(out1p) + V(out1n))/2 - V(vref);
    vcm2 = (V(out2p) + V(out2n))/2 - V(vref);
    I(out1p, vss) <+ g_cm*vcm1;
    I(out1n, vss) <+ g_cm*vcm1;
    I(out2p, vss) <+ g_cm*vcm2;
    I(out2n, vss) <+ g_cm*vcm2;
  end
endmodule
