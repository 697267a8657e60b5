// klastep_model: real-number model of the Klastep analog channel (modulator, residue S/H,
// comparator), clocked by clk and acting on the levels of klastep_ctrl.
//
// Per analog cycle, in volts (architecture, "Arithmetic" and "Frame"; divided by vref and with
// the sum scaled by 4 these are y = x + 2 v1 + v2, v1 += 0.5 (x - d), v2 += 0.5 v1):
//   end of p1 (falling clk):  x  = vin, or the S/H output in a sel_res window, plus noise
//                             y  = ff_x x + ff_1 v1 + ff_2 v2 + comp_offset;  d = y > 0
//   end of p2 (rising clk):   v1 <- INT(v1, a1 (x - d vref)),  v2 <- INT(v2, a2 v1 at p1)
// INT(v, u): the charge balance of a switched-capacitor integrator with OTA gain A at the
// output swing it reaches, v' = (v (1 + 1/A) + u) / (1 + (1 + a)/A), then settling of the step
// v' - v in the time t_int (slewing at the slew rate, then linear with tau), then the OTA's clip.
// Frame timing is klastep_seq's: `run` registered at the start of cycle k gates p1 and p2 of
// cycle k + 1; rst_int, trk, hold and sel_res registered at the start of cycle k hold for the
// window W(k), the p2 of cycle k and the p1 of cycle k + 1. At the end of a reset window v1 and
// v2 keep the fraction the reset leaves: rst2_* after a single window (W(32), before step 2),
// and rst1_* after two windows in a row (W(63) and W(0), before step 1); each further window in
// a row keeps rst1/rst2 again (at most all), so a long idle clears them. The S/H takes v2 at the end of a trk
// window and gives sh_gain at trim_q times it from the p2 that opens the first hold window.
// A start, a reset or a trim change mid conversion thus acts as on the macro.
//
// Parameters: plain text, `name value` a line, `#` comments, read at time 0 from +params=PATH;
// a missing file, a missing, unknown, repeated or garbled name stops the run ($fatal). Their
// meanings and units are in model/design.params. +seed=N (default 1) picks the mismatch draw of
// the *_sigma_pct parameters and the noise stream; seed 0 draws no mismatch (nominal devices).
// +noise=0|1 (default 1) switches the kT/C and OTA noise.
// Ports: vin is a `real` input (differential volts), which Icarus 13 and Verilator 5 both take.
`timescale 1ns/1ps
module klastep_model (
    input  logic       clk, run, rst_int, trk, hold, sel_res,   // from klastep_ctrl
    input  logic [3:0] trim_q,                                  // from klastep_ctrl
    input  real        vin,        // differential input, volts (full scale +-0.6 V)
    output logic       d           // comparator decision to klastep_ctrl
);
    // ---- parameters -------------------------------------------------------------------------
    localparam int NP = 44;
    string names [NP] = '{
        "vref", "a1", "a2", "a1_sigma_pct", "a2_sigma_pct",
        "ff_x", "ff_1", "ff_2", "ff_sigma_pct", "comp_offset_mv",
        "ota_gain_db_0mv", "ota_gain_db_200mv", "ota_gain_db_400mv", "ota_gain_db_600mv",
        "ota_gain_db_800mv", "ota_clip_v",
        "int1_slew_v_per_us", "int1_tau_ns", "int2_slew_v_per_us", "int2_tau_ns", "t_int_ns",
        "sh_gain_0", "sh_gain_1", "sh_gain_2", "sh_gain_3", "sh_gain_4", "sh_gain_5",
        "sh_gain_6", "sh_gain_7", "sh_gain_8", "sh_gain_9", "sh_gain_10", "sh_gain_11",
        "sh_gain_12", "sh_gain_13", "sh_gain_14", "sh_gain_15", "sh_sigma_pct",
        "rst1_v1_left", "rst1_v2_left", "rst2_v1_left", "rst2_v2_left",
        "noise_ktc_uv", "noise_ota_uv"};
    real pv [NP];
    bit  seen [NP];

    function automatic int find(string nm);
        for (int i = 0; i < NP; i++) if (names[i] == nm) return i;
        return -1;
    endfunction

    function automatic real p(string nm);
        int i = find(nm);
        if (i < 0) $fatal(1, "klastep_model: no parameter %s", nm);
        return pv[i];
    endfunction

    // Whitespace by character code: Icarus reads the literal "\r" as "r".
    function automatic bit is_space(byte c);
        return c == 8'd32 || c == 8'd9 || c == 8'd13 || c == 8'd10;
    endfunction

    // A number is [sign] digits [. digits] [e [sign] digits]: checked by hand, since $sscanf
    // takes the leading number of "1.5x" in both simulators.
    function automatic bit is_number(string s);
        int i = 0, nd = 0, n = s.len();
        if (i < n && (s[i] == "+" || s[i] == "-")) i++;
        while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
        if (i < n && s[i] == ".") begin
            i++;
            while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
        end
        if (nd == 0) return 0;
        if (i < n && (s[i] == "e" || s[i] == "E")) begin
            i++; nd = 0;
            if (i < n && (s[i] == "+" || s[i] == "-")) i++;
            while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
            if (nd == 0) return 0;
        end
        return i == n;
    endfunction

    task automatic read_params(string path);
        int fd, lineno = 0, n, k, a, b, i;
        string line, tok [3], val;
        real v;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "klastep_model: cannot open the parameter file %s", path);
        while ($fgets(line, fd) > 0) begin
            lineno++;
            n = line.len();
            for (k = 0; k < n; k++) if (line[k] == "#") break;      // comment to the line's end
            n = k;
            k = 0;
            for (i = 0; i < 3; i++) tok[i] = "";
            i = 0;
            while (k < n) begin
                while (k < n && is_space(line[k])) k++;
                if (k >= n) break;
                a = k;
                while (k < n && !is_space(line[k])) k++;
                b = k;
                if (i < 3) tok[i] = line.substr(a, b - 1);
                i++;
            end
            if (i == 0) continue;
            if (i != 2) $fatal(1, "klastep_model: %s line %0d: need `name value`, got %0d fields",
                               path, lineno, i);
            k = find(tok[0]);
            if (k < 0) $fatal(1, "klastep_model: %s line %0d: unknown parameter %s", path, lineno,
                              tok[0]);
            if (!is_number(tok[1]))
                $fatal(1, "klastep_model: %s line %0d: %s is not a number: %s", path, lineno,
                       tok[0], tok[1]);
            val = tok[1];
            if ($sscanf(val, "%f", v) != 1)
                $fatal(1, "klastep_model: %s line %0d: cannot read %s", path, lineno, tok[1]);
            if (seen[k]) $fatal(1, "klastep_model: %s line %0d: %s given twice", path, lineno,
                                tok[0]);
            pv[k] = v;
            seen[k] = 1;
        end
        $fclose(fd);
        for (i = 0; i < NP; i++)
            if (!seen[i]) $fatal(1, "klastep_model: %s lacks parameter %s", path, names[i]);
    endtask

    // ---- seeded Gaussian draws (splitmix64 and Box-Muller): the same in every simulator -------
    localparam int MIS = 0, NOISE = 1;  // the two streams: mismatch draw, noise
    logic [63:0] rs [2];

    function automatic logic [63:0] mix(int which);
        logic [63:0] z;
        rs[which] = rs[which] + 64'h9E3779B97F4A7C15;
        z = rs[which];
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    function automatic real gauss(int which);
        real u1, u2;
        u1 = (real'(mix(which) >> 11) + 0.5) / 9007199254740992.0;    // (0, 1)
        u2 = (real'(mix(which) >> 11) + 0.5) / 9007199254740992.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // ---- values of this run -----------------------------------------------------------------
    real vref, a1e, a2e, ffx, ff1, ff2, voff, gclip, sr1, tau1, sr2, tau2, tint;
    real gdb [5];
    real shg [16];
    real r1v1, r1v2, r2v1, r2v2;
    real sig_sample;                   // per-sample input noise, V rms (0 with +noise=0)

    // Per-sample noise from a conversion's input-referred figure: the step-1 weights 29..1
    // give sum w^2 / (sum w)^2 = 8555 / 435^2 (architecture, "Budgets").
    localparam real W_RATIO = 8555.0 / (435.0 * 435.0);

    initial begin : setup
        string path;
        int seed, noise_on;
        real m;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "klastep_model: no +params=PATH given");
        read_params(path);
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("noise=%d", noise_on)) noise_on = 1;
        if (seed < 0) $fatal(1, "klastep_model: +seed=%0d is negative", seed);
        rs[MIS]   = 64'(seed) * 64'hD1B54A32D192ED03 + 64'h1234567;
        rs[NOISE] = 64'(seed) * 64'hAEF17502108EF2D9 + 64'h7654321;
        m = (seed == 0) ? 0.0 : 1.0;             // seed 0: nominal devices
        vref  = p("vref");
        a1e   = p("a1") * (1.0 + m * 0.01 * p("a1_sigma_pct") * gauss(MIS));
        a2e   = p("a2") * (1.0 + m * 0.01 * p("a2_sigma_pct") * gauss(MIS));
        ffx   = p("ff_x") * (1.0 + m * 0.01 * p("ff_sigma_pct") * gauss(MIS));
        ff1   = p("ff_1") * (1.0 + m * 0.01 * p("ff_sigma_pct") * gauss(MIS));
        ff2   = p("ff_2") * (1.0 + m * 0.01 * p("ff_sigma_pct") * gauss(MIS));
        voff  = 1e-3 * p("comp_offset_mv");
        gdb[0] = p("ota_gain_db_0mv");
        gdb[1] = p("ota_gain_db_200mv");
        gdb[2] = p("ota_gain_db_400mv");
        gdb[3] = p("ota_gain_db_600mv");
        gdb[4] = p("ota_gain_db_800mv");
        gclip = p("ota_clip_v");
        sr1   = p("int1_slew_v_per_us") * 1e-3;  // V/ns
        tau1  = p("int1_tau_ns");
        sr2   = p("int2_slew_v_per_us") * 1e-3;
        tau2  = p("int2_tau_ns");
        tint  = p("t_int_ns");
        m     = 1.0 + m * 0.01 * p("sh_sigma_pct") * gauss(MIS);
        for (int k = 0; k < 16; k++) shg[k] = pv[find($sformatf("sh_gain_%0d", k))] * m;
        r1v1  = p("rst1_v1_left");
        r1v2  = p("rst1_v2_left");
        r2v1  = p("rst2_v1_left");
        r2v2  = p("rst2_v2_left");
        sig_sample = (noise_on != 0) ? 1e-6 * $sqrt(p("noise_ktc_uv") ** 2 + p("noise_ota_uv") ** 2)
                                / $sqrt(W_RATIO) : 0.0;
        if (vref <= 0 || tau1 <= 0 || tau2 <= 0 || sr1 <= 0 || sr2 <= 0 || tint <= 0 ||
            gclip <= 0)
            $fatal(1, "klastep_model: vref, slew rates, taus, t_int_ns and ota_clip_v must be > 0");
        if (r1v1 < 0 || r1v1 > 1 || r1v2 < 0 || r1v2 > 1 || r2v1 < 0 || r2v1 > 1 ||
            r2v2 < 0 || r2v2 > 1)
            $fatal(1, "klastep_model: the reset's leftover fractions must lie in 0..1");
        for (int k = 0; k < 16; k++)
            if (shg[k] <= 0) $fatal(1, "klastep_model: sh_gain_%0d must be > 0", k);
        for (int k = 0; k < 5; k++)
            if (gdb[k] <= 0) $fatal(1, "klastep_model: OTA gain must be > 0 dB");
    end

    // OTA gain (V/V) at a differential output swing, interpolated in dB on 0..0.8 V, held beyond.
    function automatic real ota_gain(real v);
        real s = (v < 0 ? -v : v) / 0.2, g;
        int k;
        if (s >= 4.0) g = gdb[4];
        else begin
            k = int'($floor(s));
            g = gdb[k] + (s - k) * (gdb[k + 1] - gdb[k]);
        end
        return 10.0 ** (g / 20.0);
    endfunction

    // The step an integrator makes in t_int towards its target step `du`: slewing at `sr`
    // while the linear error would exceed the slew (|err| > sr tau), then exponential with tau.
    function automatic real settle(real du, real sr, real tau);
        real mag = du < 0 ? -du : du, sgn = du < 0 ? -1.0 : 1.0, tslew, left;
        if (mag <= sr * tau) left = mag * $exp(-tint / tau);
        else begin
            tslew = (mag - sr * tau) / sr;
            if (tslew >= tint) left = mag - sr * tint;
            else left = sr * tau * $exp(-(tint - tslew) / tau);
        end
        return sgn * (mag - left);
    endfunction

    function automatic real integrate(real v, real u, real a, real sr, real tau);
        real aol = ota_gain(v + u);
        real vt = (v * (1.0 + 1.0 / aol) + u) / (1.0 + (1.0 + a) / aol);
        real vn = v + settle(vt - v, sr, tau);
        if (vn > gclip) vn = gclip;
        if (vn < -gclip) vn = -gclip;
        return vn;
    endfunction

    // ---- the frame --------------------------------------------------------------------------
    real v1 = 0.0, v2 = 0.0;           // integrator outputs, V differential
    real xs = 0.0, v1s = 0.0;          // sampled at the end of p1: the sampler's x, INT2's input
    real vtr = 0.0, vsh = 0.0;         // S/H: the tracked v2, its output while holding
    real y;
    logic en = 1'b0;                   // p1 and p2 run in this cycle
    logic w_rst = 1'b0, w_trk = 1'b0, w_hold = 1'b0, w_sel = 1'b0;   // the open window's levels
    int   rst_run = 0;                 // reset windows closed in a row

    // The fraction a reset window leaves: the first of a row r2, each further one r1 / r2
    // (at most 1), so that two in a row leave r1.
    function automatic real left(real r1, real r2);
        if (rst_run == 0) return r2;
        if (r2 <= 0 || r1 >= r2) return r2 <= 0 ? 0.0 : 1.0;
        return r1 / r2;
    endfunction
    initial d = 1'b0;

    // end of p1: the window W(k-1) closes, the samples and the decision, W(k) opens
    always @(negedge clk) begin
        if (w_rst) begin
            v1 = v1 * left(r1v1, r2v1);
            v2 = v2 * left(r1v2, r2v2);
            rst_run = rst_run + 1;
        end else rst_run = 0;
        if (w_trk) vtr = v2;
        if (en) begin
            xs  = (w_sel ? vsh : vin) + (sig_sample > 0 ? sig_sample * gauss(NOISE) : 0.0);
            v1s = v1;
            y   = ffx * xs + ff1 * v1 + ff2 * v2 + voff;
            d  <= y > 0.0;
        end
        if (hold && !w_hold) vsh = shg[trim_q] * vtr;     // the flip, in the p2 opening W(k)
        w_rst  = rst_int;
        w_trk  = trk;
        w_hold = hold;
        w_sel  = sel_res;
    end

    // end of p2: the integration of the cycle ending here; then the next cycle's phase gate
    always @(posedge clk) begin
        if (en) begin
            v2 = integrate(v2, a2e * v1s, a2e, sr2, tau2);
            v1 = integrate(v1, a1e * (xs - (d ? vref : -vref)), a1e, sr1, tau1);
        end
        en = run;
    end
endmodule
