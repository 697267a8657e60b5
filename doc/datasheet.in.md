# Klastep datasheet

Klastep is a 14-bit two-step incremental sigma-delta ADC channel, a hard macro on IHP SG13G2
(sg13_lv devices, cap_cmim capacitors), for 1.08 to 1.32 V and -40 to 105 C. It converts one
differential input of +-0.6 V (0.8 Vref) in 64 cycles of a 10 MHz clock: 6.4 us a conversion,
156.25 kS/s back to back. It carries a 4-bit residue gain trim, set once in production by the
procedure below.

{{RUN}}

## Pins

| pin | dir | level | what it is |
|---|---|---|---|
| vinp, vinn | in | analog | differential input, vinp - vinn within +-0.6 V about any common mode the bootstrapped switches pass (0.55 V in every bench); through 500 ohm with 200 ps edges |
| vrefp, vrefn | in | analog | reference, 0.925 V and 0.175 V (0.75 V differential at 0.55 V) |
| vcm | in | analog | output common mode of the three OTAs, 0.55 V |
| ibias | in | analog | 10 uA into the pin |
| vdd | in | supply | analog supply, 1.08 to 1.32 V |
| vddd | in | supply | clock generator and switch drivers, the same range |
| vss | in | ground | |
| clk | in | logic | 10 MHz, 50% duty; clk high is the sampling phase p1, clk low the integrating phase p2 |
| rst_n | in | logic | asynchronous assert, synchronous release on the next rising clk |
| start | in | logic | sampled on each rising clk; a conversion starts on the first edge it is high while idle, and a start during a conversion is ignored; held high, conversions run back to back |
| trim[3:0] | in | logic | residue gain trim code; taken at the edge that begins a conversion and held for all of it, so a code written during a conversion applies from the next; code 8 until the first conversion after reset |
| data[13:0] | out | logic | the word, offset binary (8192 at 0 V, 1 LSB = 73.24 uV), updated in cycle 63 and held until the next conversion's cycle 63 |
| valid | out | logic | high for cycle 63 of each conversion: data, ovr, n1 and n2 are new |
| ovr | out | logic | over-range: \|N1\| >= 360 (input beyond about 0.83 Vref) or a clamped code |
| n1[9:0], n2[9:0] | out | logic | the two steps' counts, two's complement; n1 from cycle 32, n2 with valid; the trim procedure reads them |

## Integration

| what | value |
|---|---|
| input's sampling load | Cs1, 1.5 pF a side, plus the feed-forward sum's x plate (0.1 pF), switched at 10 MHz: in each p1 (45 ns) the pin charges it from the DAC level the plate held (vrefp or vrefn), up to 1.6 pF x 0.75 V a cycle; about 67 kOhm a side as an average resistance, with kickback at each p1 edge. The 500 ohm source and the bootstrapped switch settle it to 16 bits in p1. |
| reference's load | the same Cs1 from the other side: in each p2 the DAC connects each plate to vrefp or vrefn, up to 1.5 pF x 0.75 V a cycle (about 11 uA average a pin at most), settling within p2 |
| supplies | vdd feeds the OTAs, the bias, the boost and bootstrap cells and every analog switch; vddd feeds the clock generator, the comparator's latch and the conversion logic (the standard cells, whose power the flow reports at 1.2 V); both are 1.08 to 1.32 V and equal at every corner of the benches |
| drawn area | the OTA 197.4 um x 102.4 um (0.0202 mm2) and the CMFB 77.1 um x 48.9 um (0.0038 mm2), three of each in the channel (0.072 mm2); the rest of the channel (sampler, S/H core, comparator, clock generator, bias) is not yet drawn, so the macro's area is not known |
| status words | met: the limit holds at every corner and seed run; missed: it does not somewhere; reported: a figure with no limit |

## Timing and the conversion frame

One cycle is 100 ns. The logic changes its levels just after a rising clk; the clock generator
retimes each at the edge opposite to the phase it gates. run, rst_int, trk and hold may change at
the macro's pins no sooner than 0.4 ns after the rising clk: the clock generator's level latches
close up to 0.384 ns after it at the slow corners (clock generator bench, lvl_close_ns, CI run of
commit ba55521), and a level that changes 0.2 ns after it there is taken a cycle early, losing
that cycle's p1 and p2 (a dev sweep of the bench's level delay at ss_cold and ss_hot, commit
fe308f1).

| cycles | what the channel does |
|---|---|
| idle | integrators held in reset, the residue S/H's OTA inputs held at vcmi, modulator phases stopped, CMFB phases running |
| 0 | both integrators reset (from the idle or the previous conversion) |
| 1 to 30 | step 1: the modulator runs on the input pins |
| 31 | integrators hold; the residue S/H has tracked v2 through cycle 30 and holds it |
| 32 | the S/H flips; both integrators reset; n1 is on its pins |
| 33 to 62 | step 2: the modulator runs on the S/H's output |
| 63 | the word, ovr and n2 are formed; valid is high for this cycle |

D = 128 N1 + N2 and code = clamp(round(D x 10240 / 55680) + 8192, 0, 16383).

Start-up: with the clock running, the output common modes and bootstrap capacitors are ready
within the startup rows' times below, and the first conversion may start then. The startup row
covers a 200 ns ramp of vdd and vddd at every corner, counted from the ramp's start. The powerup
rows cover ramps of 100 ns, 1 us and 5 us at ss_cold, counted from the ramp's end; there the
references, vcm and the bias current ramp with the supplies, and rst_n rises 150 ns after the
ramp starts. The powerup rows also give the residue gain error of the first conversion, 2.1 us
after each ramp. The logic's rst_int, high in idle from rst_n's release, also resets the residue
S/H's idle latch, so the S/H's inputs are held at vcmi before its first track.

Settling: the settling rows time each integrator's step in the macro, through its own input
network (INT1: the sampler with its DAC; INT2: int2_in), with the input through 500 ohm a side,
the references and vcm through 10 ohm, the clock at 5 MHz so that each p2 shows its final value,
and the comparator's decisions forced so that each DAC step is known. The time runs from p2's 50%
rising crossing to the last exit from 0.05% of the step about the value at the end of that p2.
INT1's row is the worse of its first integration after each reset and a later one; INT2's the
worse of a step alone and a step while the residue S/H tracks it; the full-scale row is INT1's
0.675 V step.

## The production trim

Run once a part, at 1.2 V and 27 C, on a tester that reads n1 and n2 (klastep/trim.py; DR-4 of
the design review):

1. A scan of 64 DC levels (8 regions over +-0.7 Vref, 8 levels each) at code 8, one conversion
   each. Its fit gives the part's input offset and gain.
2. 16 levels where the ideal arithmetic, moved by that offset and gain, gives the largest |n2|,
   each converted 24 times at code 8 (448 conversions in all, about 2.9 ms).
3. D = 128 n1 + n2 (never the rounded code); D - 55680 x regressed on [1, x, n2], the mean n2
   of a level's other conversions standing in for its own (noise moves n2 and D alike); the same
   fit on the ideal arithmetic at the measured offset, gain and noise gives the method's own
   bias, which is removed. The n2 coefficient gives the residue gain error e at code 8.
4. The code whose design gain (0.4% a step) best cancels e; a JSON trim record is written:
   corner, seed, conditions, the levels, the code, e before and predicted after.

The trim's range and step: the S/H's gain 1 + Ct/Ch with Ct = 139.0 fF fixed and 1, 2, 4 and 8
units of 4.71 fF on the bits (each unit its own capacitor, an unselected one tied to vcmi), on
Ch = 1 pF: 1.139 at code 0, 1.177 at code 8, 1.210 at code 15, so -3.2% to +2.8% about the ideal
1.1770 in steps of 0.39 to 0.42% (the resh rows below give the steps at every corner).

Refused with a clear error (TrimError), nothing written: fewer than 8 levels or 4 repeats, a
non-finite value, a level beyond full scale, a conversion with ovr or a saturated count, a count
outside the read-out, a code that n1 and n2 do not give, a missing field, too little spread of
n2 to resolve one step, |e| beyond the trim's reach. The code is then held at every supply and
temperature.

## Figures

Each row at each corner of the specification (tt: 1.2 V, 27 C; ss_cold: ss, 1.08 V, -40 C;
ss_hot: ss, 1.08 V, 105 C; ff_hot: ff, 1.32 V, 105 C; the passives at their worst). Min and max
are over the corners (and seeds where the row has them), typ is tt. Source: E, the channel or
block on transistors with the OTA and CMFB from their drawn layout's extraction and the other
blocks from their schematics; S, schematic only; M, the real-number model with its parameters
from the same corner's block runs; RTL, the logic in Icarus; flow, the stock OpenROAD flow.

{{ROWS}}

Power at each corner (the channel bench, its three conversions averaged, with the logic's share
from the flow at 1.2 V; the power row judges tt alone):

{{POWER}}

The drawn OTA and CMFB on their own (signoff/ota.toml, {{OTA_RUN}}):

{{OTA}}

## Curves

Spectrum of the model at -1 dBFS, 61 kHz, noise on (the worst corner's parameters):

![Spectrum](spectrum.png)

DNL of the model after the tester trim, noise off, comparator offset at 3 sigma:

![DNL](dnl.png)

Residue gain error against the trim code on transistors at tt (the S/H's measured gain at each
code moving the path's error measured at code 8):

![Residue gain against trim code](trim_gain.png)

The drawn OTA (left) and CMFB:

![Layout](ota_layout.png)
