// klastep_sys: the Klastep channel as on the macro, klastep_ctrl (rtl/) driving the real-number
// model of the analog channel (klastep_model), whose comparator decision it counts.
`timescale 1ns/1ps
module klastep_sys (
    input  logic        clk, rst_n, start,
    input  logic [3:0]  trim,
    input  real         vin,        // differential input, volts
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
