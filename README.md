# Klastep

Klastep is a 14-bit two-step incremental sigma-delta ADC channel on IHP SG13G2 (sg13_lv devices,
cap_cmim capacitors, 1.08 to 1.32 V, -40 to 105 C), a hard macro with a production trim, to be
the precision sensor ADC of a microcontroller. It converts one differential input of +-0.6 V in
64 cycles of a 10 MHz clock (6.4 us): a second-order feed-forward switched-capacitor modulator
runs 30 cycles on the input, a flip-around sample-and-hold with a 4-bit gain trim takes its
second integrator's residue, and the same modulator, reset, runs 30 cycles on it. A counting
filter forms the 14-bit word from the two step counts.

```
 vinp/vinn --[bootsw]--+-- x ----------------------+--- ffsum (x + 2 v1 + v2) --> comp --> d
 (500 ohm)             | (input mux, sel_res)      |        ^ b1=1   ^ a3=2   ^ 1          |
 shp/shn ---[tgate]----+   sampler Cs1 --> INT1 --v1-+-- int2_in Cs2 --> INT2 --v2----------+
                           DAC +-vref by d  (a1=0.5)      (a2=0.5)                |
                           ^                                                      v
                           +------------- resh (flip-around, g = 1.177, trim[3:0]) <-- v2
 clk --> clkgen: p1 p1d p2 p2d pc (gated by the sequencer's levels), q1 q2 (free-running CMFB)
 ibias --> bias: OTA biases, vcmi          d --> rtl: klastep_seq + klastep_filter --> data[13:0]
```

## Results

What stands: the whole channel as first-cut transistors (every analog block; the logic as RTL in
ngspice's d_cosim) converts at every corner (CI run below); the OTA and its CMFB are not drawn yet, so every row marked
E or S in the specification is judged on the schematic. The real-number model, the
tester trim procedure, the logic bench and flow, the layout and the datasheet are later issues:
their rows are open on signoff/pending, with every miss below.

Runs named below: **CI** is the clean-clone run of `.ci/run` (`make test`) on commit 8b57e08,
started 2026-12-20 20:48 and finished after 99 minutes with SIGNOFF FAIL: besides the rows on
signoff/pending, two bench faults voided three residue runs, and the comparator and clock rows
lacked the reason signoff asks of decks fed from vddd alone; all three are mended in the
submitted commit, whose own CI is their first whole run; **dev** is `signoff sim
signoff/klastep.toml BENCH --corner C` on commits of the same day, named where used. Every row is
judged on the schematic (no block is drawn yet).

| row (limit) | tt | ss_cold | ss_hot | ff_hot | run |
|---|---|---|---|---|---|
| OTA DC gain, dB (>= 66) | 72.2 | 73.9 | 68.6 | 68.2 | CI |
| OTA power, mW (plan <= 0.5 at 1.2 V) | 0.476 | 0.374 | 0.397 | 0.578 (1.32 V) | CI |
| phase margin INT1 / INT2 / S/H, deg (>= 60) | 78.4 / 85.2 / 72.4 | 85.7 / 111.8 / 65.5 | 75.2 / 87.8 / 65.5 | 69.7 / 71.0 / 64.3 | CI |
| phase margin CM, deg (>= 45) | 69.5 | 70.3 | 68.0 | 64.6 | CI |
| settling INT1 / INT2 0.3 V to 0.05%, ns (<= 45) | 24.5 / 34.5 | 35.4 / 37.2 | 32.8 / 43.5 | 27.1 / 29.3 | CI |
| settling INT1 0.675 V, ns (DR-7, <= 45) | 32.2 | 38.4 | 40.4 | 27.5 | CI |
| residue gain error after trim, % (+-0.8) | +0.039 (code 9) | -1.791 (code 9; dev run after the mend) | +0.416 (code 9) | -0.278 (code 8) | CI (ss_cold: dev) |
| residue gain error before trim, % (reported) | -0.314 | -2.131 | +0.066 | -0.278 | CI (ss_cold: dev) |
| residue after trim, 10 seeds at tt, % (+-0.8) | +0.169, +0.025, +0.153, +0.128, +0.123, +0.117, +0.419, +0.095 (seeds 1, 2, 4, 5, 7 to 10); seeds 3 and 6 failed on the bench faults mended since | | | | CI |
| channel offset after trim, LSB (+-16) | 0 (code 9) | -3 (code 9) | 0 (code 9) | 0 (code 8) | CI |
| channel gain error after trim, % (+-4) | +0.045 | +0.063 | +0.063 | +0.045 | CI |
| codes at -70%, 0, +70% at tt (ideal 2457.6, 8192, 13926.4) | 2455, 8192, 13929 | | | | dev, commit 986c7cc |
| power, mW (<= 2.4 at tt; plan 1.7 analog) | 1.516 | 1.191 | 1.265 | 1.841 | CI |
| largest step-2 v2, Vref (DR-2, <= 0.6) | 0.457 | 0.413 | 0.403 | 0.360 | CI |
| summing-node CM vs vcmi, end of first integration, mV (DR-1, <= 30) | 35.8 | 36.6 | 13.9 | 32.6 | CI |
| start-up to ready, us (<= 2) | 0.76 | 5.07 (CM strays 24 mV) | not ready in 5.1 us (CM 23 mV off) | not ready in 5.1 us (CM 45 mV off) | CI |
| comparator offset sigma over 10 seeds, mV (DR-3, <= 2.5) | 1.34 | | | | dev |
| comparator decision at 1 mV, ns (<= 2) | 0.89 | 1.36 | 1.42 | 0.77 | dev (CI: not judged, see above) |
| clock non-overlap, ns (2 to 4) | 2.29-2.35 | 2.53-2.61 | 3.60-3.68 | 2.32-2.37 | dev |
| bootstrapped switch Ron, ohm (<= 300) / leakage, nA (<= 1) | 116 / 0.003 | 164 / 0.0004 | 177 / 0.004 | 108 / 0.26 | dev |
| input noise, uV (stretch <= 35) | 52.2 (OTA1 46.4, Cs1 22.4) | 45.5 (OTA1 40.7, Cs1 18.8) | 54.9 (OTA1 48.6, Cs1 23.9) | 60.6 (OTA1 53.6, Cs1 26.4) | CI |

`python3 doc/results.py --run "..."` writes this table and doc/results.md from a finished
`signoff run` (its report.json); it has not been run on a finished run yet.

Not met and open (signoff/pending): the residue gain after trim at ss_cold (-1.79%), the OTAs' output common mode (start-up), DR-1's
summing-node common mode, the noise budget, the integrators' reset residue (back-to-back
conversions), and every part of later issues (model, tester trim, logic bench and flow,
layout).

Budgets of the plan that this build misses (design notes): one conversion on transistors costs
about 10 CPU-minutes (the plan: 3; the channel bench took 37 to 38 minutes a corner in the CI
run, with the machine's 8 cores shared by all runs), and a whole `signoff run` takes far more than 25 minutes on
8 cores; the integrators' reset leaves part of the previous conversion (back-to-back conversions
are not yet right; the benches convert from power-up).

## Two commands

On a fresh machine with the tools below, from the repository's root:

    make demo        # one conversion on the transistor channel at tt (VIN=0.25 Vref), prints the code
    make test        # what CI runs (.ci/run): build, signoff run on each configuration, pytest, pending

`make sim BENCH=channel CORNER=tt` runs one bench at one corner while designing;
`make residue-sweep` runs the residue path over 10 seeds at every corner (doc/records/).

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). It runs the benches at every
  corner of the locked limits (signoff/klastep.limits.toml) and judges each figure. Its last line
  is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is listed in
  signoff/pending, which CI prints.
- ngspice 45 with d_cosim and Icarus Verilog (the logic runs inside the transistor benches), the
  IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy and pytest (.ci/run installs the Python
  packages).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; leaves (ota, cmfb, bias, bootsw, int2_in, ffsum, comp, clkgen) and levels above them (sampler, integrator, resh, modulator, klastep) |
| benches/ | ngspice decks and the command benches (channel, residue, startup) with their test bench library klastep_tb.py |
| rtl/ | SystemVerilog: klastep_seq (64-cycle frame), klastep_filter (counters, word), klastep_ctrl (top, trim register) |
| tb/ | d_cosim wrappers of the logic, and an Icarus bench the tests drive |
| klastep/ | product code: ideal arithmetic, trim chooser, SNDR, DNL |
| tests/ | pytest; cases/ (inputs written here), fixtures/ (files from elsewhere), faults/ (planted faults) |
| signoff/ | klastep.limits.toml (locked copy), klastep.toml (cells, benches, own rows, faults), pending |
| doc/ | design notes, review table, records of long runs, attempts |
