# INT2's settling at ss_hot: three attempts

Row: settle_int2 (the specification's: "Each integrator settles a 0.3 V differential step to
0.05% within 45 ns at the worst corner"). Figure: settling.int2_ns, the worse of INT2's two cases
in benches/settling.py: a step alone (frame cycle 3) and a step while the residue S/H tracks INT2
(cycle 6), each in the macro at 5 MHz with forced decisions, timed from p2's 50% rising crossing
to the last exit from 0.05% of the step about the value at the end of that p2.

Where it stands (cells of commit 1390a4f, `signoff sim signoff/klastep.toml settling --corner C
--samples 0`): at ss_hot INT2 takes 46.4 ns alone and 47.7 ns with the S/H; at ss_cold 44.4 and
32.9 ns; tt and ff_hot are below 38 ns. INT1 meets the row at every corner (42.0 ns at most,
ss_cold).

What bounds it. INT2's loop alone, stepped from ideal sources (benches/int_step.sp), takes 41.9 ns
at ss_hot; its unity gain there is 37.8 MHz with Cs2 open (stability bench, CI run of commit
7d701a8), about 27 MHz with Cs2 on the summing node (beta about 0.57 against 0.8), and late in p2
its error falls by e every 6 ns (settling bench): 7.6 of those reach 0.05%. The real network adds
the switches' resistance in the charge path, the summing nodes' common-mode rise (30 to 70 mV above
vcmi over a step) and, while the S/H tracks, the S/H's capacitors (1.2 pF a side behind about 2
kOhm) on INT2's output from the start of p2. With ideal 10 ohm switches in int2_in, INT2 took 43.9
ns alone and 43.2 ns with the S/H at ss_hot (a trial outside this project's benches), so no sizing
of int2_in alone leaves a margin.

## Attempt 1: int2_in's charge-path switches three times wider (applied, then changed)
Right-plate switches on p2 and the left-plate short 2u -> 6u NMOS, with the DAC mend of INT1 in
place (dev trial at ss_hot, cells of commit ea23de1 with those edits): 48.5 ns alone, 50.1 ns
with the S/H (52.5 ns alone before; the DAC mend alone had made it 55.2). At ss_cold
the 6u NMOS short took 56.1 ns alone and 95.9 ns with the S/H: the left plates meet at 0.6 to
0.7 V there, where the boosted NMOS barely conducts.

## Attempt 2: the bias lines' decoupling four times larger (not applied)
On top of attempt 1, vbp and vbn decoupling 20u -> 40u square (0.6 -> 2.4 pF), against INT1's
slewing disturbing INT2's bias: 48.5 ns alone, 49.8 ns with the S/H at ss_hot. No gain.

## Attempt 3: the left-plate short a transmission gate (applied)
NMOS 4u on the boosted p2d and PMOS 8u on p2db, right-plate switches 6u, the p2 boost capacitor
105 -> 120 fF for the larger line load (commit 1390a4f): 46.4 ns alone and 47.7 ns with the S/H at
ss_hot; 44.4 and 32.9 ns at ss_cold. A 12u PMOS gave 46.2 and 47.4 ns at ss_hot (dev trial; not
applied, 0.2 ns for half again the p2db load).

## Trials that are not attempts
- Cs2 and Ci2 doubled (0.8 pF and 1.6 pF, beta about 0.62) on top of attempt 3: 42.2 ns alone,
  46.8 ns with the S/H at ss_hot. Not applied: the plan fixes Cs2 = 0.4 pF and Ci2 = 0.8 pF
  ("Klastep architecture", "Blocks"), and the case with the S/H is still missed.
- The S/H's Ch bottom plates held at vcm by an ideal switch until trk (trial only): 46.2 ns with
  the S/H at ss_hot, against 47.7. The S/H's first track after power-up starts from plates at
  0.39/0.41 V; that accounts for 1.5 ns.

## What would meet it
INT2's loop needs about 15% more unity gain at ss_hot with the same phase margin: the OTA's
gm/Cc, the third pass of the OTA that the noise row (noise_40uv_ff_hot) needs too, with its
replica bias and drawing. Until then the row stays on signoff/pending with these figures.
