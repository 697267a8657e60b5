// klastep_standin: an ideal stand-in for the channel model, klastep_model and klastep_sys with the
// ports of the model's interface, so that the logic bench runs until model/klastep_model.sv and
// model/klastep_sys.sv exist (the logic bench prefers those; this file goes when they are there).
// The modulator is the ideal difference equations of klastep.ideal (architecture, "Arithmetic"),
// timed by the sequencer's levels as the clock generator times the transistor channel
// (klastep_seq's header): in analog cycle c the comparator decides and the integrators integrate at
// the falling clk edge (pc after p1, then p2), gated by run as registered at the start of cycle
// c - 1; rst_int, trk and sel_res act in their windows W(c - 1) (p2 of c - 1 and p1 of c).
// Parameters (+params=PATH, the model's file): it takes vref (V) and sh_gain_0 to sh_gain_15 (the
// residue S/H's gain at each trim code), stops on a missing one, and passes over the other names.
`timescale 1ns/1ps
module klastep_model (
    input  logic       clk, run, rst_int, trk, hold, sel_res,
    input  logic [3:0] trim_q,
    input  real        vin,
    output logic       d
);
    real vref;
    real sh_gain [0:15];
    real v1, v2, vh, x, y;
    logic en_w, rst_w, sel_w;    // levels as they stood in the previous window
    integer seen [0:16];

    initial begin : read_params
        string path, line, name;
        real val;
        integer fd, k, n;
        for (k = 0; k <= 16; k = k + 1) seen[k] = 0;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "klastep_model: no +params=PATH");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "klastep_model: cannot open %s", path);
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd)) begin
                n = $sscanf(line, "%s %f", name, val);
                if (n >= 1 && name.len() > 0 && name.substr(0, 0) != "#") begin
                    if (n != 2) $fatal(1, "klastep_model: unparsed line '%s'", line);
                    if (name == "vref") begin
                        vref = val; seen[16] = 1;
                    end else begin
                        k = -1;
                        for (integer c = 0; c < 16; c = c + 1)
                            if (name == $sformatf("sh_gain_%0d", c)) k = c;
                        if (k >= 0) begin
                            sh_gain[k] = val; seen[k] = 1;
                        end
                    end
                end
            end
        end
        $fclose(fd);
        for (k = 0; k < 16; k = k + 1)
            if (!seen[k]) $fatal(1, "klastep_model: parameter sh_gain_%0d missing", k);
        if (!seen[16]) $fatal(1, "klastep_model: parameter vref missing");
    end

    initial begin
        d = 1'b0;
        v1 = 0.0; v2 = 0.0; vh = 0.0;
        en_w = 1'b0; rst_w = 1'b1; sel_w = 1'b0;
    end

    always @(negedge clk) begin
        if (rst_w) begin                         // reset through p1 of this cycle
            v1 = 0.0;
            v2 = 0.0;
        end
        if (en_w) begin
            x = sel_w ? sh_gain[trim_q] * vh : vin / vref;
            y = x + 2.0 * v1 + v2;               // feed-forward sum, sampled in p1
            d = (y > 0.0);                       // comparator at pc
            v2 = v2 + 0.5 * v1;                  // p2, both integrators delaying
            v1 = v1 + 0.5 * (x - (d ? 1.0 : -1.0));
        end
        if (trk) vh = v2;                        // the S/H tracks v2 through W(30)
        en_w  = run;
        rst_w = rst_int;
        sel_w = sel_res;
    end
endmodule

module klastep_sys (
    input  logic        clk, rst_n, start,
    input  logic [3:0]  trim,
    input  real         vin,
    output logic [13:0] data,
    output logic        valid, ovr,
    output logic [9:0]  n1, n2,
    output logic        run, rst_int, trk, hold, sel_res
);
    logic       d;
    logic [3:0] trim_q;
    klastep_ctrl u_ctrl (
        .clk, .rst_n, .start, .d, .trim, .run, .rst_int, .trk, .hold, .sel_res, .trim_q,
        .data, .valid, .ovr, .n1, .n2
    );
    klastep_model u_model (
        .clk, .run, .rst_int, .trk, .hold, .sel_res, .trim_q, .vin, .d
    );
endmodule
