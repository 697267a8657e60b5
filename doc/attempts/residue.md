# Residue gain after trim at ss_cold: three attempts

Row: residue_gain_trimmed (locked): the residue path's gain error after trim within +-0.8% at
every corner, the code found at 1.2 V, 27 C for the corner's process and held there. Figure:
residue.gain_err_pct (benches/residue.py: three DC inputs 0.2380, 0.2400, 0.2440 Vref, each a
transient from power-up on transistors with the logic in d_cosim, the charge on Cs1 where step 2
samples it fitted on [1, x, N1]). Best figure: +0.84% at ss_cold (clean-clone CI run of commit
5f7c49d; tt +0.08%, ss_hot -0.50%, ff_hot +0.01%, the ten seeds -0.16 to +0.15%). The same decks
run in the CI of the submitted commit, so it gives the same figures.

## What the figure is made of

At ss_cold the fit drew N1 = 103, 105, 107, and the S/H's own gain there is 0.24% above its gain
at 1.2 V, 27 C (1.18912 against 1.18622 at code 8, the same CI run), which the plan's drift
budget allows. Three more transients at ss_cold on the CI run's netlists (0.2365, 0.2415, 0.2460
Vref; dev run with a scratch script, not kept) and three more (attempt 2) give nine: their
least-squares fit reads +0.19% before trim, and each transient sits up to 1.45 mV off that fit.
The deviation is in INT2's held v2 already (vtwo, end of cycle 31), in the same proportion, so it
is step 1's own pattern error (INT2 settles a 0.3 V step in 36.8 ns at ss_cold), not the S/H or
the step-2 mux. Over 0.238 to 0.244 Vref x and N1 are nearly collinear (N1 about 435 x), so the
fit's residue gain takes what the plane [1, x, N1] leaves: with these three inputs one mV on one
sample moves the figure by up to 0.85% (the fit's inverse, worst over any move of N1's jumps;
build script not kept, its method here).

## Attempt 1: the three inputs as they stand (CI)

+0.84% at ss_cold, code 8 chosen at 1.2 V, 27 C (e there -0.15%). Missed. The nine-input fit on
the same netlists says the path itself sits near +0.2% there.

## Attempt 2: the three inputs that least amplify a millivolt (not applied)

Of the three-input sets near 0.24 Vref that stay posed when offsets move N1's jumps by up to
0.002 Vref, 0.2370, 0.2395, 0.2420 is the least sensitive, 0.55% a mV at worst. Dev runs
(`signoff sim signoff/klastep.toml residue --corner ss_hot`, and a whole `signoff run` in the
working tree, 2026-12-21): ss_cold +0.87% after trim (+0.54% before; the search at 1.2 V, 27 C
moved to -0.36% and chose code 9), ss_hot -0.14%, tt +0.00%, ff_hot -0.06%; and at seed 2 the
three inputs drew N1 = 103, 105, 107 at equal spacing, collinear, so the fit was not posed and
the run failed. Comparator offsets move N1's jumps by far more than 0.002 Vref (1.7 mV sigma at
the sum node is about 0.009 Vref of input), so a set must stay posed over any move: over all
moves the best three-input set near 0.2 to 0.28 Vref reaches 0.70% a mV at worst against 0.85%
for the present one. Reverted.

## Attempt 3: six inputs by least squares at the corners (not applied)

The three inputs of attempt 1 and three in between (0.2365, 0.2415, 0.2460): 0.43% a mV at worst
over any move of the jumps. On the six recorded ss_cold transients of the CI run's netlists the
least-squares figure is +0.03% before trim (its 20 three-input subsets give -1.8 to +7.7%). Cost:
three more transients at each corner and each corner's search, 18 transients or about 90
CPU-minutes, about 11 minutes of CI; the whole run of the working tree with the model, trim,
logic and flow already takes longer than the plan's 85 minutes leave room for (doc/ci-tally.md).
Not applied.

## What would meet it

A residue measurement whose error is not the pattern error of three transients: the step-1
gain from every cycle's state of the same transients (v1, v2 and the bit at each of the 30
cycles, fitted on the partial counts), with the S/H's gain from the pairs (v2, V_cs1) that the
transients give already; or more inputs once the CI time allows. Not built.

## The change: G = G1 x Gsh (R4-1, R4-8, R4-9)

The three-input fit is gone. The bench now measures the residue gain from two transients at code
8 whose held residues lie about 0.75 Vref apart: Gsh is the slope of the charge on Cs1 against
INT2's held v2, and G1 is fitted to INT2's state at every step-1 cycle of the same transients
against the ideal recursion, with each transient's input and a smooth drift of its own left free
(design notes, "Residue path"). The old fit's figures, for the record (clean-clone CI run of
commit 1882ffe, doc/results.md):

| where | after trim | before trim |
|---|---|---|
| tt | +0.077% | +0.077% |
| ss_cold | +0.843% | +0.843% |
| ss_hot | -0.500% | -0.500% |
| ff_hot | +0.015% | +0.015% |
| 10 seeds at tt | -0.164 to +0.150% | -0.360 to +0.150% |

The new measurement at ss_cold (dev run on commit 41d61ca, `signoff sim signoff/klastep.toml
residue --corner ss_cold --samples 0`): G1 0.99155, Gsh 1.18470, span 0.806 Vref, no retry,
-0.197% before trim and +0.134% after (code 9, chosen at 1.2 V, 27 C, where e read -0.250%).
The row is met there. Nine inputs by the old fit on the CI run's netlists had read +0.19% before
trim at ss_cold; the new figure is 0.39% lower. The new one does not depend on where its inputs
lie: a third transient at 0.2400 Vref, the old inputs' place (residue -0.17 Vref), gives G1
0.99120 alone against 0.99163 and 0.99147 from each of the two transients at -0.6285 and +0.6288
Vref, and its V_cs1 lies 30 uV from the line through the other two (dev run, the bench's path
deck on the same netlists). So the old nine-input figure still carried step 1's pattern error.

At every corner and at three seeds (dev runs on commit 41d61ca; the seeds by the bench's command
with signoff's environment and header for that sample), no retry anywhere:

| where | before trim | code | after trim | G1 | Gsh | span (Vref) |
|---|---|---|---|---|---|---|
| tt | -0.108% | 8 | -0.108% | 0.99362 | 1.18329 | 0.752 |
| ss_cold | -0.197% | 9 | +0.134% | 0.99155 | 1.18470 | 0.806 |
| ss_hot | -0.296% | 9 | +0.034% | 0.99164 | 1.18342 | 0.786 |
| ff_hot | -0.081% | 8 | -0.081% | 0.99367 | 1.18355 | 0.741 |
| tt, seed 4 | -0.231% | 9 | +0.104% | 0.99300 | 1.18257 | 0.802 |
| tt, seed 7 | -0.218% | 9 | +0.121% | 0.99279 | 1.18298 | 0.717 |
| tt, seed 10 | -0.254% | 9 | +0.083% | 0.99246 | 1.18294 | 0.468 |
