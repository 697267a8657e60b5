// klastep_seq: the 64-cycle two-step frame of the Klastep channel.
//
// One conversion is analog cycles 0..63 of a 10 MHz clock (architecture, "Frame"):
//   0       differential reset of both integrators
//   1..30   step 1 on the input pins
//   31      integrators hold; the residue sample-and-hold has tracked v2 through the p2 of cycle 30
//           and the p1 of cycle 31 (window W(30) below)
//   32      residue S/H flips and holds; differential reset of both integrators
//   33..62  step 2 on the held residue (sel_res)
//   63      the filter forms the word; residue S/H released
// Idle (no start): integrators in differential reset, modulator phases stopped.
//
// Timing contract with the clock generator (cells/clkgen.spice). The levels are registered on
// the rising clk edge that BEGINS analog cycle `acyc` = a:
//   run      is captured by the clock generator at the next falling edge and then again while clk
//            is high, and gates p1 and p2 of cycle a + 1 (both halves of the next cycle);
//   rst_int, trk, hold, sel_res are captured at the falling edge of cycle a and hold for the
//            window W(a) = p2 of cycle a and p1 of cycle a + 1 (they change in the gap after p1
//            falls, never under a sampling phase).
// Windows of the frame: rst_int in W(63), W(0) and W(32) (and idle): the integrators are reset
// through the first p1 of each step and released before its first p2; trk in W(30): the S/H
// tracks v2 through its last integration and the hold of p1 of cycle 31; W(31) is a gap (the S/H
// keeps its sample, its OTA in reset) so that trk falls a whole window before INT2 is reset;
// hold and sel_res in W(32)..W(61): the S/H flips at p2 of cycle 32 and drives p1 of cycles 33
// to 62. `acyc` is the analog cycle in progress; the filter uses it to know which step the
// comparator bit registered at the end of that cycle belongs to.
//
// rst_n: asynchronous assert, synchronous release. A start during a conversion is ignored.
// rst_int is low while rst_n holds the logic in reset and rises once it is released (idle): the
// integrators' output short takes a boosted copy of it, which boosts only on a rising edge.
`timescale 1ns/1ps
module klastep_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic       busy,     // a conversion is in progress (acyc valid)
    output logic [5:0] acyc,     // analog cycle in progress, 0..63
    output logic       run,      // modulator phases (p1, p2, pc) enabled in the next cycle
    output logic       rst_int,  // integrators in differential reset in window W(acyc)
    output logic       trk,      // residue S/H tracks in W(acyc)
    output logic       hold,     // residue S/H holds in W(acyc)
    output logic       sel_res   // step-2 input (residue S/H output) in W(acyc)
);
    // synchronous release of the asynchronous reset
    logic rst_sync1, rst_sync2;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_sync2, rst_sync1} <= 2'b00;
        else        {rst_sync2, rst_sync1} <= {rst_sync1, 1'b1};

    // next analog cycle and whether the next cycle belongs to a conversion
    logic       next_busy;
    logic [5:0] next_cyc;
    always_comb begin
        if (busy && acyc != 6'd63) begin
            next_busy = 1'b1;
            next_cyc  = acyc + 6'd1;
        end else if (start) begin        // back-to-back when start is held high
            next_busy = 1'b1;
            next_cyc  = 6'd0;
        end else begin
            next_busy = 1'b0;
            next_cyc  = 6'd0;
        end
    end

    // run for the cycle after next_cyc (one cycle of look-ahead, see header)
    logic [5:0] la_cyc;
    logic       la_busy;
    always_comb begin
        if (next_busy && next_cyc != 6'd63) begin
            la_busy = 1'b1;
            la_cyc  = next_cyc + 6'd1;
        end else begin
            // after cycle 63 the next conversion starts at 0 if start is still high; a start
            // that rises later is taken on the edge that sees it (one idle cycle in between)
            la_busy = next_busy ? start : 1'b0;
            la_cyc  = 6'd0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy    <= 1'b0;
            acyc    <= 6'd0;
            run     <= 1'b0;
            rst_int <= 1'b0;
            trk     <= 1'b0;
            hold    <= 1'b0;
            sel_res <= 1'b0;
        end else if (!rst_sync2) begin
            busy    <= 1'b0;
            acyc    <= 6'd0;
            run     <= 1'b0;
            rst_int <= 1'b0;
            trk     <= 1'b0;
            hold    <= 1'b0;
            sel_res <= 1'b0;
        end else begin
            busy    <= next_busy;
            acyc    <= next_cyc;
            run     <= la_busy && ((la_cyc >= 6'd1 && la_cyc <= 6'd30) ||
                                   (la_cyc >= 6'd33 && la_cyc <= 6'd62));
            // window levels for W(next_cyc)
            rst_int <= !next_busy || next_cyc == 6'd63 || next_cyc == 6'd0 || next_cyc == 6'd32;
            trk     <= next_busy && next_cyc == 6'd30;
            hold    <= next_busy && next_cyc >= 6'd32 && next_cyc <= 6'd61;
            sel_res <= next_busy && next_cyc >= 6'd32 && next_cyc <= 6'd61;
        end
    end
endmodule
