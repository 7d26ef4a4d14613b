// -------------------------------------------------------------------
// sar_reset_tb.sv  reset test: no unknown SAR output after reset
// -------------------------------------------------------------------
`timescale 1ns/1ps
module sar_reset_tb;
    localparam int TARGET = 37;   // cmp = 1 above this code

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       ovr_en = 1'b0;
    logic       cmp = 1'b0;
    logic [5:0] sar_code;
    logic       pol;
    logic       smp;
    logic       done;
    logic       pre;
    logic       dec;
    logic       checking = 1'b0;
    int         unknowns = 0;
    int         checks = 0;

    sar dut (.clk(clk), .rst_n(rst_n), .ovr_en(ovr_en), .cmp(cmp), .sar_code(sar_code), .pol(pol),
             .smp(smp), .done(done), .pre(pre), .dec(dec));

    always #50 clk = ~clk;

    // master stand-in: decides on the code it sees, between clock edges
    always @(negedge clk) cmp <= (sar_code > 6'(TARGET));

    // Icarus 13 takes $isunknown as true in a condition even where it returns 0: the reduction
    // XOR is unknown exactly when a bit is X or Z.
    task automatic check(input string where);
        checks++;
        if (^{sar_code, pol, smp, done, pre, dec} === 1'bx) begin
            unknowns++;
            $display("unknown output %s at %t: sar_code=%b pol=%b smp=%b done=%b pre=%b dec=%b",
                     where, $time, sar_code, pol, smp, done, pre, dec);
        end
    endtask

    // every output change and every falling clock edge once reset has been asserted
    always @(sar_code or pol or smp or done or pre or dec) if (checking) #0 check("on a change");
    always @(negedge clk) if (checking) check("at a falling clock edge");

    // stimulus steps
    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
        #20;
    endtask

    task automatic override(input int n);
        ovr_en = 1'b1;
        cycles(n);
        ovr_en = 1'b0;
    endtask

    task automatic reset_pulse(input int n);
        rst_n = 1'b0;
        cycles(n);
        rst_n = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // the flops power up unknown; the asynchronous reset must clear them with no clock edge
        #5 rst_n = 1'b0;
        #1 checking = 1'b1;
        check("1 ns after reset, before any clock edge");

        // full search
        cycles(5);
        rst_n = 1'b1;
        wait (done);
        cycles(10);

        // override after a search and during one
        override(10);
        cycles(40);
        override(3);
        wait (done);

        // reset after a search, then a 7 ns pulse in the middle of one
        cycles(5);
        reset_pulse(2);
        cycles(30);
        rst_n = 1'b0;
        #7 rst_n = 1'b1;
        wait (done);
        cycles(10);

        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        if (unknowns != 0) $fatal(1, "the SAR drove unknown outputs after reset");
        $display("sar reset test passed");
        $finish;
    end

    // a search that never ends fails too
    initial begin
        #200us;
        $fatal(1, "the test did not finish within 200 us");
    end
endmodule
