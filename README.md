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
 (500 ohm)             | (input mux on hold)       |        ^ b1=1   ^ a3=2   ^ 1          |
 shp/shn ---[boosted]--+   sampler Cs1 --> INT1 --v1-+-- int2_in Cs2 --> INT2 --v2----------+
                           DAC +-vref by d  (a1=0.5)      (a2=0.5)                |
                           ^                                                      v
                           +------------- resh (flip-around, g = 1.177, trim[3:0]) <-- v2
 clk --> clkgen: p1 p1d p2 p2d pc (gated by the sequencer's levels), q1 q2 (free-running CMFB)
         boost: boosted copies of p1d, p2d, the reset and the S/H's phases for switches near vcm
 ibias --> bias: OTA biases, vcmi, vbcm (replica)  d --> rtl: klastep_seq + klastep_filter --> data[13:0]
```

The OTA and its CMFB are drawn (layout/ota.tcl, Magic Tcl from the kit's generators, a 2 x 2
common-centroid input pair), DRC and LVS clean, and every row marked E in the specification runs
on their extraction; the other blocks are schematics.

![The drawn OTA (left) and CMFB](doc/ota_layout.png)

## Results

RESULTS_TABLE

## Two commands

On a fresh machine with the tools below, from the repository's root:

    make demo        # one conversion on the transistor channel at tt (VIN=0.25 Vref), prints the code
    make test        # what CI runs (.ci/run): build, signoff run on each configuration, pytest, pending

`make sim BENCH=channel CORNER=tt` runs one bench at one corner while designing;
`make residue-sweep` runs the residue path over 10 seeds at every corner and `make crossings`
each block's shortest bench at the crossing corners (both too long for CI; their records are in
doc/records/).

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). It runs the benches at every
  corner of the locked limits (signoff/klastep.limits.toml) and judges each figure. Its last line
  is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is listed in
  signoff/pending, which CI prints.
- ngspice 45 with d_cosim and Icarus Verilog (the logic runs inside the transistor benches), Magic,
  Netgen and KLayout (the drawn OTA), the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy and
  pytest (.ci/run installs the Python packages).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; leaves (ota, cmfb, bias, bootsw, boost, int2_in, ffsum, comp, clkgen) and levels above them (sampler, integrator, resh, modulator, klastep) |
| layout/ | the OTA and CMFB drawing (ota.tcl), the EXTBlock step, the merge of parallel fingers in the extraction, the layout picture |
| benches/ | ngspice decks (ota_dc, stability, settling, reset, switches, noise, comp, clkgen, bootsw) and the command benches (channel, residue, startup) with their library klastep_tb.py; sweep.py and crossings.toml for the long sweeps |
| rtl/ | SystemVerilog: klastep_seq (64-cycle frame), klastep_filter (counters, word), klastep_ctrl (top, trim register) |
| tb/ | d_cosim wrappers of the logic, and an Icarus bench the tests drive |
| klastep/ | product code: ideal arithmetic, trim chooser, SNDR, DNL |
| tests/ | pytest; cases/ (inputs written here), fixtures/ (files from elsewhere), faults/ (planted faults) |
| signoff/ | klastep.limits.toml and ota.limits.toml (locked copies), klastep.toml and ota.toml (cells, layout keys, benches, own rows, faults), pending |
| doc/ | design notes, the design review table (design_review.rst), the CI tally, records of long runs, attempts |
