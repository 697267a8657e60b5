// tb_model: converts a list of DC levels, a sine or a ramp on klastep_sys (start held high,
// back to back) and writes one line a conversion: `CONV k x n1 n2 code ovr`, then `DONE n`.
// Plusargs: +mode=list|sine|ramp, +out=PATH (the record), +trim=N (0..15, default 8),
// list: +in=PATH (one level a line, Vref units); sine: +n=N +amp=A (Vref, peak) +fin=HZ;
// ramp: +n=N +x0=X +x1=X (one level a conversion, x0 to x1). The model reads +params, +seed and
// +noise. Inputs are in Vref units, vin = 0.75 V x. A sine's x is its value at the centre of
// step 1's weights (cycle 10.33 of the conversion, the end of that cycle's p1).
`timescale 1ns/1ps
module tb_model;
    localparam real VREF = 0.75;
    localparam real T_CYC = 100.0;                 // ns
    localparam real T_CENTRE = 1033.333;           // ns from cycle 0 to step 1's weight centre

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic [3:0] trim = 4'd8;
    real vin = 0.0;
    logic [13:0] data;
    logic valid, ovr, run, rst_int, trk, hold, sel_res;
    logic [9:0] n1, n2;

    klastep_sys dut (.*);

    always #50 clk = ~clk;                         // p1 while clk is high

    string mode, inpath, outpath, line;
    bit sine_mode = 1'b0;                         // mode == "sine", kept as a bit for speed
    real xs [$];
    real amp = 0.0, fin = 0.0, x0 = 0.0, x1 = 0.0, x;
    int n = 0, fo, fi, t, done = 0, cycles = 0;

    function automatic real level(int k);
        if (mode == "list") return xs[k];
        if (n == 1) return x0;
        return x0 + (x1 - x0) * k / (n - 1);
    endfunction

    function automatic real sine(real tns);
        return amp * $sin(6.283185307179586 * fin * tns * 1e-9);
    endfunction

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_model: no +mode=list|sine|ramp");
        if (!$value$plusargs("out=%s", outpath)) $fatal(1, "tb_model: no +out=PATH");
        if ($value$plusargs("trim=%d", t)) begin
            if (t < 0 || t > 15) $fatal(1, "tb_model: +trim=%0d is not 0..15", t);
            trim = 4'(t);
        end
        if (mode == "list") begin
            if (!$value$plusargs("in=%s", inpath)) $fatal(1, "tb_model: list mode needs +in=PATH");
            fi = $fopen(inpath, "r");
            if (fi == 0) $fatal(1, "tb_model: cannot open %s", inpath);
            while ($fgets(line, fi) > 0) begin
                if ($sscanf(line, "%f", x) == 1) xs.push_back(x);
            end
            $fclose(fi);
            n = xs.size();
        end else if (mode == "sine") begin
            if (!$value$plusargs("n=%d", n) || !$value$plusargs("amp=%f", amp) ||
                !$value$plusargs("fin=%f", fin))
                $fatal(1, "tb_model: sine mode needs +n, +amp and +fin");
        end else if (mode == "ramp") begin
            if (!$value$plusargs("n=%d", n) || !$value$plusargs("x0=%f", x0) ||
                !$value$plusargs("x1=%f", x1))
                $fatal(1, "tb_model: ramp mode needs +n, +x0 and +x1");
        end else $fatal(1, "tb_model: unknown +mode=%s", mode);
        if (n < 1) $fatal(1, "tb_model: nothing to convert");
        fo = $fopen(outpath, "w");
        if (fo == 0) $fatal(1, "tb_model: cannot write %s", outpath);
        sine_mode = mode == "sine";
        if (!sine_mode) vin = VREF * level(0);
        #120 rst_n = 1'b1;
        #80  start = 1'b1;
    end

    // At each rising clk: a sine moves to its value at the coming end of p1; a word seen in the
    // cycle just ended (valid is high in cycle 63) is written and the next level applied.
    always @(posedge clk) begin
        cycles = cycles + 1;
        if (sine_mode) vin = VREF * sine($realtime + 50.0);
        if (valid) begin
            x = sine_mode ? sine($realtime - 64 * T_CYC + T_CENTRE + 50.0) : level(done);
            $fdisplay(fo, "CONV %0d %.9f %0d %0d %0d %0d", done, x, $signed(n1), $signed(n2),
                      data, ovr);
            done = done + 1;
            if (done == n) begin
                $fdisplay(fo, "DONE %0d", done);
                $fclose(fo);
                $finish;
            end
            if (!sine_mode) vin = VREF * level(done);
        end
        if (cycles > 64 * n + 200) $fatal(1, "tb_model: %0d conversions of %0d after %0d cycles",
                                         done, n, cycles);
    end
endmodule
