// tb_reset: every output of klastep_sys is known (no X or Z) once rst_n is asserted; prints
// reset_unknowns, the unknown output bits summed over all check instants.
// Checks 1 ns after rst_n falls from power-up (before any clock edge: the assert is asynchronous),
// after every clk edge while it is held, after every edge of the release and two back-to-back
// conversions, and again from an assert in the middle of a conversion.
`timescale 1ns/1ps
module tb_reset;
    logic clk = 1'b0, rst_n, start = 1'b0;
    logic [3:0] trim = 4'd8;
    real vin = 0.3;
    logic [13:0] data;
    logic valid, ovr, run, rst_int, trk, hold, sel_res;
    logic [9:0] n1, n2;

    klastep_sys dut (.*);

    always #50 clk = ~clk;       // 10 MHz; rising edges at 50, 150, ...

    integer unknowns = 0, checks = 0;
    task automatic check(input string when);
        logic [44:0] outs;
        integer k;
        outs = {data, valid, ovr, n1, n2, run, rst_int, trk, hold, sel_res};
        checks = checks + 1;
        for (k = 0; k < 45; k = k + 1)
            if (outs[k] === 1'bx || outs[k] === 1'bz) begin
                unknowns = unknowns + 1;
                if (unknowns <= 20)
                    $display("UNKNOWN at %0d ns (%s): data %b valid %b ovr %b n1 %b n2 %b run %b rst_int %b trk %b hold %b sel_res %b",
                             $time, when, data, valid, ovr, n1, n2, run, rst_int, trk, hold, sel_res);
            end
    endtask

    logic watching = 1'b0;
    always @(clk) if (watching) begin #1 check("after a clk edge"); end

    initial begin
        #5 rst_n = 1'b0;                   // from unknown at power-up, before the first clk edge
        #1 check("1 ns after rst_n falls");
        watching = 1'b1;                   // held through three cycles
        #300 rst_n = 1'b1;                 // released in the low half of a cycle
        #20 start = 1'b1;                  // two back-to-back conversions after the release
        #(64 * 2 * 100 + 300);
        #40 rst_n = 1'b0;                  // asserted mid-conversion
        #1 check("1 ns after rst_n falls mid-conversion");
        #300 rst_n = 1'b1;
        #1000;
        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule
