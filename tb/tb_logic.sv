// tb_logic: self-checking Icarus bench of the conversion logic around klastep_sys; prints failures.
// A list of conversions (+cases=PATH, written by the logic bench from klastep.ideal) drives the
// channel with start held high; each line is `x kind action n1 n2 code ovr`, x in Vref units:
//   kind   w: the word must equal the ideal one in the line (ideal parameters, +params) and the one
//             formed from the bits the logic received; o: over-range, ovr set and the word from the
//             bits; a: aborted by rst_n, no word
//   action -: none; trim=V: trim pins set to V in cycle 10 (applies from the next conversion);
//          stop: start falls in cycle 40; pulse: started by a one-cycle start pulse from idle, a
//          second pulse in cycle 20 is ignored, then idle; reset: rst_n low in cycle 40 for 150 ns
// A reference sequencer written from the frame (architecture, "Frame", and klastep_seq's window
// contract) checks run, rst_int, trk, hold, sel_res and valid after every rising clk edge.
// +vcd=PATH +vcd_conv=K dumps the logic (dut.u_ctrl) through conversion K alone and ends there.
`timescale 1ns/1ps
module tb_logic;
    localparam real VREF = 0.75;
    localparam integer MAXC = 256;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic [3:0] trim = 4'd8;
    real vin = 0.0;
    logic [13:0] data;
    logic valid, ovr, run, rst_int, trk, hold, sel_res;
    logic [9:0] n1, n2;

    klastep_sys dut (.*);

    always #50 clk = ~clk;       // 10 MHz; rising edges at 50, 150, ...

    integer failures = 0;
    task automatic fail(input string msg);
        failures = failures + 1;
        if (failures <= 30) $display("FAIL at %0d ns: %s", $time, msg);
    endtask

    // ---- the list of conversions
    real    cx    [0:MAXC-1];
    string  ckind [0:MAXC-1];
    string  cact  [0:MAXC-1];
    integer cn1 [0:MAXC-1], cn2 [0:MAXC-1], ccode [0:MAXC-1], covr [0:MAXC-1];
    integer ncase = 0, nwords_expected = 0;

    initial begin : read_cases
        string path, line, kind, act;
        real x;
        integer fd, n, a1, a2, a3, a4;
        if (!$value$plusargs("cases=%s", path)) $fatal(1, "tb_logic: no +cases=PATH");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "tb_logic: cannot open %s", path);
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) && line.len() > 1 && line.substr(0, 0) != "#") begin
                n = $sscanf(line, "%f %s %s %d %d %d %d", x, kind, act, a1, a2, a3, a4);
                if (n != 7 || !(kind == "w" || kind == "o" || kind == "a"))
                    $fatal(1, "tb_logic: unparsed case line '%s'", line);
                if (ncase >= MAXC) $fatal(1, "tb_logic: more than %0d cases", MAXC);
                cx[ncase] = x; ckind[ncase] = kind; cact[ncase] = act;
                cn1[ncase] = a1; cn2[ncase] = a2; ccode[ncase] = a3; covr[ncase] = a4;
                if (kind != "a") nwords_expected = nwords_expected + 1;
                ncase = ncase + 1;
            end
        end
        $fclose(fd);
        if (ncase == 0) $fatal(1, "tb_logic: no cases in %s", path);
    end

    // ---- ideal word from step counts (architecture, "Arithmetic")
    function automatic integer floor_div(input integer a, input integer b);
        floor_div = (a >= 0) ? a / b : -((-a + b - 1) / b);
    endfunction

    function automatic integer step_count(input logic [29:0] bits);
        integer j, acc1, acc2;
        acc1 = 0; acc2 = 0;
        for (j = 0; j < 30; j = j + 1) begin
            acc1 = acc1 + (bits[j] ? 1 : -1);
            if (j <= 28) acc2 = acc2 + acc1;
        end
        step_count = acc2;
    endfunction

    // ---- reference sequencer (from the frame, not from the RTL)
    integer ref_sync = 0;        // rising edges since rst_n was released (synchronous release)
    logic   ref_live = 1'b0;     // the last edge was a working one (not reset or release)
    logic   ref_busy = 1'b0;
    integer ref_cyc = 0;
    integer conv = -1;           // index of the conversion in progress (its case line)
    integer nwords = 0;
    logic [29:0] bits1, bits2;
    integer exp_n1, exp_n2, exp_code, exp_ovr;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_sync = 0; ref_live = 1'b0; ref_busy = 1'b0; ref_cyc = 0;
        end else if (ref_sync < 2) begin
            ref_sync = ref_sync + 1; ref_live = 1'b0; ref_busy = 1'b0; ref_cyc = 0;
        end else begin
            ref_live = 1'b1;
            // the bit decided in the cycle that this edge ends
            if (ref_busy && ref_cyc >= 1 && ref_cyc <= 30)  bits1[ref_cyc - 1]  = dut.d;
            if (ref_busy && ref_cyc >= 33 && ref_cyc <= 62) bits2[ref_cyc - 33] = dut.d;
            if (ref_busy && ref_cyc != 63) ref_cyc = ref_cyc + 1;
            else if (start) begin
                ref_busy = 1'b1; ref_cyc = 0; conv = conv + 1;
                bits1 = 'x; bits2 = 'x;
                vin = (conv < ncase) ? cx[conv] * VREF : 0.0;
            end else begin
                ref_busy = 1'b0; ref_cyc = 0;
            end
        end
    end

    // ---- checks after every rising edge
    task automatic check_level(input string name, input logic got, input logic want);
        if (got !== want) fail($sformatf("%s = %b, expected %b (cycle %0d of conversion %0d)",
                                         name, got, want, ref_cyc, conv));
    endtask

    task automatic check_frame();
        logic e_run, e_rst, e_trk, e_hold, e_valid;
        if (!ref_live) begin
            {e_run, e_rst, e_trk, e_hold, e_valid} = 5'b0;
        end else if (!ref_busy) begin
            {e_run, e_rst, e_trk, e_hold, e_valid} = 5'b01000;
        end else begin
            e_run   = ref_cyc <= 29 || (ref_cyc >= 32 && ref_cyc <= 61);
            e_rst   = ref_cyc == 63 || ref_cyc == 0 || ref_cyc == 32;
            e_trk   = ref_cyc == 30;
            e_hold  = ref_cyc >= 32 && ref_cyc <= 61;
            e_valid = ref_cyc == 63;
        end
        check_level("run", run, e_run);
        check_level("rst_int", rst_int, e_rst);
        check_level("trk", trk, e_trk);
        check_level("hold", hold, e_hold);
        check_level("sel_res", sel_res, e_hold);
        check_level("valid", valid, e_valid);
    endtask

    task automatic check_word();
        integer bn1, bn2, dsum, raw, bcode, bovr;
        bn1 = step_count(bits1);
        bn2 = step_count(bits2);
        dsum = 128 * bn1 + bn2;
        raw = floor_div(32 * dsum + 87, 174) + 8192;
        bcode = raw < 0 ? 0 : raw > 16383 ? 16383 : raw;
        bovr = (bcode != raw) || bn1 >= 360 || bn1 <= -360;
        if (^{bits1, bits2} === 1'bx) fail($sformatf("conversion %0d: unknown comparator bit", conv));
        if ($signed(n1) != bn1 || $signed(n2) != bn2 || data !== bcode[13:0] || ovr !== bovr[0])
            fail($sformatf("conversion %0d: n1 %0d n2 %0d data %0d ovr %b, from its bits %0d %0d %0d %0d",
                           conv, $signed(n1), $signed(n2), data, ovr, bn1, bn2, bcode, bovr));
        if (conv >= ncase) fail($sformatf("conversion %0d beyond the list", conv));
        else if (ckind[conv] == "a") fail($sformatf("conversion %0d: a word after rst_n", conv));
        else if (ckind[conv] == "o") begin
            if (ovr !== 1'b1) fail($sformatf("conversion %0d (x = %.3f): ovr not set", conv, cx[conv]));
        end else if ($signed(n1) != cn1[conv] || $signed(n2) != cn2[conv] || data !== ccode[conv][13:0]
                     || ovr !== covr[conv][0])
            fail($sformatf("conversion %0d (x = %.5f): n1 %0d n2 %0d data %0d ovr %b, ideal %0d %0d %0d %0d",
                           conv, cx[conv], $signed(n1), $signed(n2), data, ovr,
                           cn1[conv], cn2[conv], ccode[conv], covr[conv]));
        nwords = nwords + 1;
    endtask

    always @(posedge clk) begin
        #1;
        check_frame();
        if (ref_live && ref_busy && ref_cyc == 32 && $signed(n1) != step_count(bits1))
            fail($sformatf("conversion %0d: n1 read-out %0d in cycle 32, its bits give %0d",
                           conv, $signed(n1), step_count(bits1)));
        if (ref_live && ref_busy && ref_cyc == 63) check_word();
    end

    // ---- the driver
    task automatic wait_cycle(input integer k, input integer c);
        integer guard;
        guard = 0;
        do begin
            @(posedge clk); #2;
            guard = guard + 1;
            if (guard > 300) $fatal(1, "tb_logic: conversion %0d never reached cycle %0d", k, c);
        end while (!(ref_live && ref_busy && conv == k && ref_cyc == c));
    endtask

    string vcd_path;
    integer vcd_conv = -1;
    initial begin : drive
        integer k, v;
        string act, head, tail;
        if ($value$plusargs("vcd=%s", vcd_path) && !$value$plusargs("vcd_conv=%d", vcd_conv))
            $fatal(1, "tb_logic: +vcd needs +vcd_conv=K");
        #1;                                // the case list is read at time 0
        #119 rst_n = 1'b1;                 // released in the low half of a cycle
        for (k = 0; k < ncase; k = k + 1) begin
            if (cact[k] == "pulse") begin
                repeat (4) @(posedge clk);
                #20 start = 1'b1;
                @(posedge clk); #20 start = 1'b0;      // conversion k begins at that edge
                wait_cycle(k, 20);
                #18 start = 1'b1;                      // ignored: a conversion is in progress
                @(posedge clk); #20 start = 1'b0;
                wait_cycle(k, 63);
                repeat (4) @(posedge clk);             // must stay idle
            end else begin
                if (!start) #18 start = 1'b1;
                wait_cycle(k, 0);
                act = cact[k];
                head = act.substr(0, 4);
                if (act.len() > 5 && head == "trim=") begin
                    tail = act.substr(5, act.len() - 1);
                    v = tail.atoi();
                    wait_cycle(k, 10);
                    #18 trim = v[3:0];
                end else if (cact[k] == "stop") begin
                    wait_cycle(k, 40);
                    #18 start = 1'b0;
                end else if (cact[k] == "reset") begin
                    wait_cycle(k, 40);
                    #18 rst_n = 1'b0;
                    #1 begin                           // asynchronous assert: levels drop at once
                        check_level("run at rst_n", run, 1'b0);
                        check_level("rst_int at rst_n", rst_int, 1'b0);
                        check_level("trk at rst_n", trk, 1'b0);
                        check_level("hold at rst_n", hold, 1'b0);
                        check_level("sel_res at rst_n", sel_res, 1'b0);
                        check_level("valid at rst_n", valid, 1'b0);
                    end
                    #149 rst_n = 1'b1;
                end else if (cact[k] != "-") $fatal(1, "tb_logic: unknown action '%s'", cact[k]);
                if (cact[k] != "reset") wait_cycle(k, 63);
            end
        end
        @(posedge clk); #5;
        if (nwords != nwords_expected)
            fail($sformatf("%0d words, expected %0d", nwords, nwords_expected));
        $display("conversions = %0d", nwords);
        $display("failures = %0d", failures);
        $finish;
    end

    // one conversion's activity for the power figure: dump from the edge that begins conversion
    // K to the edge that begins the next, then end the run (the VCD spans that conversion alone)
    initial begin
        if ($value$plusargs("vcd=%s", vcd_path)) begin
            wait (vcd_conv >= 0);
            wait (conv == vcd_conv);
            $dumpfile(vcd_path);
            $dumpvars(0, dut.u_ctrl);
            #6400;
            $display("vcd_conversion = %0d", vcd_conv);
            $display("failures = %0d", failures);
            $finish;
        end
    end

    initial #(200000 + 7000.0 * MAXC) $fatal(1, "tb_logic: time-out");
endmodule
