// -------------------------------------------------------------------
// sar.sv  successive-approximation search of the tuning code
// -------------------------------------------------------------------
// No rounding step: the replica's DAC output sits half an I_lsb below the filter's, so the plain
// search already ends on the nearest code.
`timescale 1ns/1ps
module sar #(
    parameter int N_START = 8,  // cycles for bias, DAC and replica to settle after reset
    parameter int HALF    = 5   // cycles in each polarity, the first presetting the SC node
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ovr_en,
    input  logic       cmp,
    output logic [5:0] sar_code,
    output logic       pol,
    output logic       smp,
    output logic       done,
    output logic       pre,
    output logic       dec
);
    localparam int TRIAL = 2 * HALF + 1;  // + half, - half, decision cycle
    localparam int CW    = $clog2(N_START > TRIAL ? N_START : TRIAL);

    logic          arst_n;
    logic          waiting;
    logic [CW-1:0] cnt;     // cycles within the start wait or within one bit trial
    logic [2:0]    bit_i;   // the bit under trial, 5 down to 0
    logic [5:0]    res;     // bits decided so far
    logic          search;

    // an override holds the search; its release calibrates again
    assign arst_n = rst_n & ~ovr_en;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            waiting <= 1'b1;
            cnt     <= '0;
            bit_i   <= 3'd5;
            res     <= '0;
            done    <= 1'b0;
        end else if (waiting) begin
            if (cnt == CW'(N_START - 1)) begin
                waiting <= 1'b0;
                cnt     <= '0;
            end else begin
                cnt <= cnt + 1'b1;
            end
        end else if (!done) begin
            if (cnt == CW'(TRIAL - 1)) begin
                cnt <= '0;
                if (!cmp) res[bit_i] <= 1'b1;  // G still low with this bit set: keep it
                if (bit_i == 3'd0) done <= 1'b1;
                else bit_i <= bit_i - 3'd1;
            end else begin
                cnt <= cnt + 1'b1;
            end
        end
    end

    assign search   = ~waiting & ~done;
    assign sar_code = done ? res : (res | (6'b000001 << bit_i));

    // +v_cal in the first half of a trial; pre in the first and smp in the last cycle of each
    // half. smp stays high through the decision cycle, so the master's reset skip holds across
    // it without a gap between two outputs.
    assign pol      = ~search | (cnt < CW'(HALF));
    assign pre      = search & ((cnt == '0) | (cnt == CW'(HALF)));
    assign smp      = search & ((cnt == CW'(HALF - 1)) | (cnt >= CW'(2 * HALF - 1)));
    assign dec      = search & (cnt == CW'(2 * HALF));
endmodule
