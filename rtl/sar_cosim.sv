// -------------------------------------------------------------------
// sar_cosim.sv  the SAR wrapped for ngspice's d_cosim
// -------------------------------------------------------------------
// d_cosim wants one input vector and one output vector.
`timescale 1ns/1ps
module sar_cosim (
    input  logic [3:0] din,
    output logic [10:0] dout
);
    sar u_sar (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .ovr_en  (din[2]),
        .cmp     (din[3]),
        .sar_code(dout[5:0]),
        .pol     (dout[6]),
        .smp     (dout[7]),
        .done    (dout[8]),
        .pre     (dout[9]),
        .dec     (dout[10])
    );
endmodule
