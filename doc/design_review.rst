Klastep design review table
===========================

Every finding of the reviews of Klastep's plan and of its first transistor channel: the plan's
review (DR-1 to DR-10, "Klastep design review of the plan"), the second review of the plan
(R2-1, R2-2), the review of the first channel and of its revision (R3-1 to R3-10, same
document, "Second round: the first transistor channel") and the review of the channel at the
corners with the drawn OTA, the model and the logic, with its revision (R4-1 to R4-11, "Third
round"), and the faults found in the channel since (F-1 to F-3). Each row gives the failing case, its
severity, the fix or the reason for none, the test or run that covers it, and that run's result.
A result names the run that made it. Where the part that shows a fix is not built yet, the row
says so and signoff/pending lists it.

Severity: **high**, a conversion is wrong or a locked row fails; **medium**, a budget or a
margin of the plan is lost, or a bench could not see a fault; **low**, a figure is reported
wrongly.

Runs named below: **CI** is the clean-clone run of ``.ci/run`` named in README.md's results;
**dev** is ``signoff sim signoff/klastep.toml BENCH --corner C`` on the commit named.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 20 24

   * - item
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - DR-1
     - The reset shorted Ci across different common modes: summing nodes start near 0.55 V and
       relax over the first integrations (12 LSB for 1% of the first step).
     - high
     - Differential reset: outputs shorted, summing nodes at vcmi, each Ci keeps vcm - vcmi.
     - channel bench ``sum_cm_dev_mv`` (own row sum_node_cm, at most 30 mV) at every corner
     - met: sum_cm_dev_mv 10.2 / 12.2 / 7.7 / 11.4 mV at tt / ss_cold / ss_hot / ff_hot (CI run); it was 30.1 mV at ss_hot until the CMFB phases were put in order (the summing nodes follow the output common mode through Ci, design notes)
   * - DR-2
     - ffsum had no step-2 input: v2 reached 1.5 Vref, DNL -1.0/+1.25.
     - high
     - The sampler exports its muxed node (xp, xn) to ffsum.
     - channel bench ``peak_v2_step2`` (own row step2_v2_range, at most 0.6 Vref)
     - met where measured: 0.406 Vref at ss_cold, 0.352 Vref at ss_hot (CI run), 0.424 Vref at tt (dev run named in README.md); ff_hot not run since the mend
   * - DR-3
     - Comparator offset ate the residue range (3 sigma overloads step 2).
     - high
     - Offset sigma at most 2.5 mV at the sum node (larger pair, longer latch); the model's DNL
       at 3 sigma.
     - comp bench ``offset_mv`` over 10 seeds at tt (own row comp_offset_sigma); the model's DNL
     - met: comparator offset sigma 1.71 mV over 10 seeds at tt (CI run; 1.34 mV before the drains' precharge devices were cut for the device budget); the residue seeds carry the comparator's mismatch (all ten within -0.164 to +0.150% after trim, CI run); the model's DNL with the offset at 3 sigma of the row's bound (7.5 mV at the sum node), after the tester trim: -0.76 to +0.71 LSB over the corners (CI run)
   * - DR-4
     - The trim procedure could not resolve one step from rounded codes.
     - high
     - D from the n1/n2 read-out, levels with large abs(n2), repeats, bias removed.
     - the tester trim procedure (klastep/trim.py, tests/test_trim.py) and the trim bench on the
       model over 10 seeds: rows trim_choice and trim_estimate_yield
     - the code is within one step of the model's exhaustive best at every seed: code_err_steps 0 to 1 over the 10 seeds
       (CI run); the estimate of e is within half a step in 8 of 10 of the seeds against the 95% DR-4
       asks: not met (signoff/pending, trim_estimate_yield)
   * - DR-5
     - The shared OTA was budgeted at INT1's load only; INT2 and the S/H loops fell to 33-58 deg.
     - high
     - The S/H tracks through cycle 31 and flips in 32; margins specified in the three heaviest
       loops.
     - stability bench ``pm_int2_deg``, ``pm_sh_deg`` in exactly those loops (locked rows)
     - met on the redrawn OTA: pm_int2 68.8 to 92.2 deg and pm_sh 63.6 to 78.2 deg over the four corners (CI run); pm_sh was 56.8 deg at ff_hot on the first drawing (132/88 fF on the first-stage outputs, now 25/24 fF)
   * - DR-6
     - CMFBs were clocked by gated phases: the common mode drifted through idle.
     - high
     - CMFB phases free-running; idle holds both integrators in reset.
     - startup bench (locked row startup, 5 us of idle)
     - met: ready 0.67 / 0.80 / 0.73 / 0.63 us at tt / ss_cold / ss_hot / ff_hot through 5 us of idle (CI run), after the CMFB complements were made to switch after their phases (the triangle of 16 to 20 mV at the clock rate, design notes)
   * - DR-7
     - Settling was budgeted for 0.3 V while INT1 takes 0.675 V steps.
     - medium
     - Slew sized for 0.675 V; the settling bench prints ``int1_fs_ns``.
     - settling bench ``int1_fs_ns`` (own row settle_int1_fs, at most 45 ns)
     - met: int1_fs_ns 26.7 / 40.3 / 33.7 / 27.7 ns at tt / ss_cold / ss_hot / ff_hot, through the sampler in the macro (CI run of ba55521); 50.1 ns at ss_hot on the OTA's first drawing
   * - DR-8
     - An open-loop residue bench read OTA offset as gain.
     - high
     - Closed loop with the real comparator and logic; a three-input fit; the S/H's gain at
       every code from one held input.
     - residue bench and its seeds (locked rows residue_gain_trimmed and _mismatch)
     - met at tt (+0.077%), ss_hot (-0.500%) and ff_hot (+0.015%) after trim and over the 10 seeds at tt (-0.164 to +0.150%); at ss_cold +0.843% against 0.8 (CI run), where the fit drew N1 = 103/105/107, on which one mV on one sample moves the figure by up to 1.4%; nine inputs at ss_cold scatter by up to 1.5 mV about the fitted plane and give +0.19% before trim by least squares (dev runs, design notes): not met after three recorded attempts (doc/attempts/residue.md; signoff/pending, residue_gain_trimmed); the same decks ran in the CI run of the submitted commit: tt +0.077, ss_cold +0.843, ss_hot -0.500, ff_hot +0.015%
   * - DR-9
     - The CI run time did not add up.
     - medium
     - A tally in the plan; residue mismatch at tt with the cross product as a make target.
     - CI tally (doc/ci-tally.md); each command bench prints ``cpu_minutes``
     - over the plan: the clean-clone .ci/run of commit 1882ffe took 92 minutes on 8 cores against 85 (70 without the model, logic and flow; doc/ci-tally.md); open on signoff/pending (ci_time)
   * - DR-10
     - The noise tally was wrong (ff_hot kT/C 32 uV, quantisation 23 uV) and the stretch rows
       out of reach.
     - medium
     - Cs1 1.5 pF, Cs2 0.4 pF: about 30 uV and 79.7 dB at ff_hot.
     - noise bench at every corner with its breakdown (stretch row noise_stretch)
     - input noise 41.5 / 36.1 / 44.0 / 48.3 uV at tt / ss_cold / ss_hot / ff_hot with its breakdown (CI run); the stretch row (35 uV) is missed at every corner and R3-5's 40 uV at ff_hot too, after three recorded attempts (doc/attempts/noise.md; signoff/pending)
   * - R2-1
     - A two-point residue slope read the input path's gain as residue gain.
     - high
     - Three DC inputs fitted on [1, x, N1]; the residue gain is the N1 coefficient.
     - residue bench (its fit refuses inputs that share one N1 or are collinear)
     - fixed: the fit runs in every residue result of this table
   * - R2-2
     - The power row left out the logic.
     - medium
     - The flow reports the logic's power at 1.2 V, 27 C with a conversion's activity; the
       channel bench adds it.
     - flow/ (stock OpenROAD flow; activity of one conversion on the routed netlist, typical
       Liberty 1.2 V, 25 C); channel bench ``p_logic_mw``, added to ``power_mw``
     - fixed: the logic draws 0.111 mW; the power row reads 1.710 mW at tt with it (CI run)
   * - R3-1
     - The sign-off run did not fit CI: one residue transient cost 6 CPU-minutes (trtol = 1
       forced by the XSPICE devices) and CI took 99 of its 120 minutes.
     - high
     - Maximum time step 2.5 ns; trimmed residue error from the S/H's own gain ratio (no second
       path measurement); channel conversions back to back; at most 450 PSP devices.
     - CI tally (doc/ci-tally.md); ``cpu_minutes`` of each command bench
     - CI tally in doc/ci-tally.md from the clean-clone run of .ci/run on commit 1882ffe (2026-12-21, 16:38 to 18:10, 92 minutes on 8 cores): the whole run 92 minutes on 8 cores, over the plan's 85; each command bench prints cpu_minutes; the channel holds 452 PSP transistors against 450 (signoff/pending, device_budget)
   * - R3-2
     - The integrators' reset kept 25 to 67% of their state: the live OTA drove about 60 uA into
       the output short.
     - high
     - ``ota`` gets ``rst``, an NMOS across its first-stage outputs, driven by the reset; the
       output short conducts at ss_cold.
     - reset deck (own rows reset_v1_step1, reset_v2_step1, reset_v1_step2, reset_v2_step2) at
       every corner; channel bench ``memory_lsb``
     - met: the reset deck leaves at most 0.4 uV of a 0.55 V state after every window at every corner, and the channel bench's memory_lsb is at most 0.0004 LSB back to back at every corner (CI run)
   * - R3-3
     - Transmission gates near vcm do not conduct at ss_cold (49 kOhm at 0.55 V): step-2 mux,
       S/H track and flip, v1 onto Cs2, ffsum, CMFB.
     - high
     - Bootstrapped or gate-boosted switches wherever a node between 0.3 and 0.8 V is switched.
     - switches deck (own rows) at every corner; residue rows at ss_cold
     - met: switches deck at every corner: signal class at most 0.014% and common-mode class at most 0.12% (ss_cold) (CI run); the residue rows at ss_cold: see DR-8
   * - R3-4
     - The residue bench read the S/H output, not what step 2 samples.
     - medium
     - The residue is read as the voltage across Cs1 just before p1 falls in cycle 33.
     - residue bench (benches/residue.py, ``path_jobs``)
     - fixed: the bench fits the voltage across Cs1 just before p1 falls in cycle 33; every residue result of this table comes from it
   * - R3-5
     - Input noise 45 to 61 uV: SNDR 75.3 dB at ff_hot against 76.
     - high
     - INT1's OTA noise down (pair gm, Cc); at most 40 uV at ff_hot.
     - noise bench at every corner; the model's SNDR
     - not met: input noise 48.3 uV at ff_hot (CI run) against 40 uV; three attempts recorded (doc/attempts/noise.md: the second pass, applied; Cc alone, 45.0 uV with settling lost; Cc with the pair, 43.1 uV): about half of INT1's OTA noise power must go; the model's SNDR is not built; open on signoff/pending (noise_40uv_ff_hot)
   * - R3-6
     - The OTA's output common mode moved 23 to 45 mV from vcm with the corner.
     - high
     - vbcm from a replica of the OTA's balance; the replica loop's phase margin is printed.
     - startup bench (locked row startup); stability bench ``pm_rep_deg`` (own row)
     - met: replica loop margin 89.8 to 95.7 deg (CI run); the output common modes start within 0.63 to 0.80 us and sit 2 to 6 mV from vcm through the idle (startup bench, CI and dev runs)
   * - R3-7
     - The CI tally still did not close (4.4 CPU-minutes a transient at 450 devices; the channel
       converts 128 cycles a transient).
     - medium
     - Device cap of 450 including the new switches; P re-measured at the real count.
     - CI tally (doc/ci-tally.md); whole ``.ci/run`` within 70 minutes on 8 cores
     - over the plan: the clean-clone .ci/run of commit 1882ffe took 92 minutes on 8 cores against 85 (70 without the model, logic and flow; doc/ci-tally.md); open on signoff/pending (ci_time); the channel holds 452 PSP transistors against 450: 460 were cut to 448, then the CMFB phase order took 4 (signoff/pending, device_budget)
   * - R3-8
     - One reset window could leave 0.56 LSB that no budget or model sees.
     - medium
     - The bound is taken from 0.55 V over W(63) and W(0); the model carries the fraction left.
     - reset deck (own row reset_v1_step1); the model bench
     - reset deck: at most 0.13 uV of 0.55 V left after W(63) and W(0) at every corner (CI run); the model carries the fraction from the reset deck run at the corner and seed with states of both signs (a seed's OTA offset held through the reset is set apart, design notes)
   * - R3-9
     - memory_lsb from two rounded codes cannot resolve its bound.
     - low
     - Memory from the integrators' analog state at the end of the reset, 1.82 and 0.126 LSB a mV.
     - channel bench ``memory_lsb`` (own row channel_memory, at most 0.5 LSB)
     - met: memory_lsb from the integrators' analog state, at most 0.0004 LSB at every corner (CI run), 0.5 LSB allowed
   * - R3-10
     - Bootstrapped switches can overstress their oxide while they close across terminals far
       apart.
     - high
     - A fixed boosted gate of at most the lowest passed level + vdd + 0.1 V with a PMOS in
       parallel, or terminals equalised first.
     - switches deck ``vg_margin_v`` at every corner
     - met at every corner: vg_margin_v at least +0.034 V (ss_cold), the tightest in the boost cells (switches deck, CI run); at the crossing ff, 1.08 V, 105 C the output short's gate stress misses by 0.047 V (doc/records/crossings.md; signoff/pending, crossings)

   * - R4-1
     - The residue bench's three-input fit on [1, x, N1] amplified step 1's pattern error: one mV
       moved the gain by up to 0.85%; ss_cold read +0.84% where nine inputs read +0.19%.
     - high
     - G = G1 x Gsh: Gsh the slope of V_cs1 (p1 falling in cycle 33) against INT2's held v2 over
       two transients, G1 fitted to INT2's state at every step-1 cycle of the same transients.
     - residue bench ``g1``, ``gsh``, ``span_vref`` beside ``gain_err_pct`` at every corner and seed
     - met at every corner: after trim -0.194 / +0.242 / +0.152 / -0.197% at tt / ss_cold / ss_hot / ff_hot, the ten seeds -0.182 to +0.176%; before trim -0.43 to -0.64% over the corners and seeds (CI run of ba55521; ss_cold read +0.84% with the old fit)
   * - R4-2
     - The S/H sampled on its input side first: the track switches opened while the OTA-side
       clamps held, their charge landed on the floating plates (+0.74% at ff_hot, code 8).
     - high
     - Bottom-plate sampling: the OTA-side clamp opens on trk, the track switches on trkd, a copy
       from clkgen that falls about 1 ns later (as p1d is made).
     - resh deck ``held_err_pct`` (own row resh_held_err, at most 0.05%) at every corner
     - met: held_err_pct -0.0008 to -0.0082% over the corners against 0.05% (CI run of 0b2e717); the old order read +0.71% at tt in the same deck (dev run)
   * - R4-3
     - Unselected trim units floated and drained the held charge (droop -3.43 mV over 3.2 us at
       ff_hot from an operating point); the drawn step was 0.34% of the gain, not 0.4%.
     - high
     - Each unselected unit tied to vcmi on the bit's complement; 1, 2, 4, 8 units of 4.71 fF, each
       its own instance; the resh deck from an operating point and from power-up.
     - resh deck ``droop_mv``, ``step_min_pct``, ``step_max_pct`` (own rows) at every corner
     - met: droop 0.08 to 0.39 mV against 1 mV, steps 0.389 to 0.416% of the gain against 0.3 to 0.5% (CI run of 0b2e717)
   * - R4-4
     - Benches shared results through a store in build/ (191 read back against 139 run); the trim
       bench simulated nothing of its own.
     - high
     - No store: each bench runs its own decks (the channel its own trim search, the trim bench its
       own block runs at each seed) and prints every figure they serve.
     - CI tally (doc/ci-tally.md), runs a bench
     - met: no store, each bench's runs and CPU-minutes in doc/ci-tally.md (CI run of ba55521: 210 transients in the command benches, 530 CPU-minutes)
   * - R4-5
     - The model's per-seed parameters came from another mismatch draw; capacitor ratios were read
       from the cells' text; the clip and INT2's slew were fixed.
     - medium
     - The agreement row at the nominal corners; the clip, each integrator's slew and time
       constant and the ratios (charge transfers through the sampler, int2_in and ffsum) from
       block runs at the corner.
     - residue bench ``model_gain_diff_pct`` (own row model_residue_agreement, at most 0.2%) at
       the four corners
     - missed at ss_cold, ss_hot and ff_hot: model_gain_diff_pct 0.128 / 0.203 / 0.241 / 0.221% at tt / ss_cold / ss_hot / ff_hot (CI run of ba55521); signoff/pending
   * - R4-6
     - Oxide stress at an over-range state (-47 mV at the crossing ff, 1.08 V, 105 C, slow
       passives) and at the input pins, whose bench gave the pin no capacitance.
     - high
     - The rule with an OTA at its clip; a row on the input switch's margin with 1 pF at the pin.
     - switches and bootsw decks at every corner; the crossings
     - not built: signoff/pending, oxide_at_clip_and_pins and crossings
   * - R4-7
     - Documents named the wrong view and no run for the drawn block.
     - low
     - Each results row names its view; the drawn OTA's DRC, LVS and row stand with their run.
     - README and datasheet generators (doc/results.py, doc/datasheet.py)
     - README and doc/datasheet.md generated from the CI run of ba55521, each row with its view and status; the OTA configuration's DRC, LVS and gain from its own run named beside them
   * - R4-8
     - G1 against the ideal recursion magnifies input errors (0.05% of input scale read as 3.3%).
     - high
     - Each transient's effective input a free parameter of the fit beside G1 (and a constant and
       a drift a transient).
     - residue bench at ss_cold and the seeds; tests/test_residue.py (G1 = 1 on the ideal
       arithmetic at any input)
     - met: the fit gives G1 = 1 on the ideal arithmetic (tests/test_residue.py); g1 0.991 to 0.994 over the corners and seeds (CI run of 0b2e717)
   * - R4-9
     - Fixed inputs cannot give residues near +-0.5 Vref under the comparator's offset.
     - medium
     - The second input picked from the first transient's held v2; a span of at least 0.3 Vref,
       retries counted.
     - residue bench ``span_vref`` and ``retries``
     - met: span 0.47 to 0.81 Vref, no retry at any corner or seed (CI run of 0b2e717)
   * - R4-10
     - Two ngspice a bench oversubscribed signoff's pool; the channel met its time-out.
     - medium
     - One ngspice at a time in a bench; the channel listed first with its ``minutes``.
     - CI tally; the whole .ci/run
     - one ngspice at a time in every bench; signoff still starts the residue runs first, by the locked rows' order (design notes); the spec check took 73 minutes (CI run of ba55521; signoff/pending, ci_time)
   * - R4-11
     - No row can judge the model's spread over the seeds.
     - low
     - The model's residue agreement at the four nominal corners only; no per-seed claim.
     - own row model_residue_agreement (no samples)
     - the row judges the four nominal corners only (no samples); missed at ss_cold, ss_hot and ff_hot, 0.241% at most (CI run of ba55521)
   * - F-1
     - At ss_cold the S/H's idle latch powers up set; the first residue is wrong.
     - high
     - rst_int, high in idle, also resets the latch.
     - residue bench's power-up cases, own rows at ss_cold
     - met: ready 0.09 to 0.81 us, first residue -0.09 to -0.06% (CI run of 7d701a8)
   * - F-2
     - Through their real input networks both integrators settle in over 45 ns at ss.
     - high
     - DAC without its series resistor, wider int2_in switches, a transmission-gate short.
     - settling bench in the macro
     - INT1 met, 42.0 ns at most (ss_cold); INT2 missed at ss_hot, 47.7 ns (CI run of ba55521)
   * - F-3
     - A level changing within 0.2 ns after the rising clk is taken a cycle early at ss; the flow's hold check allowed it.
     - medium
     - Outputs held 0.4 ns past the edge (min output delay -0.4 ns); the datasheet states it.
     - clock generator bench ``lvl_close_ns``; flow hold row
     - met: lvl_close_ns 0.384 ns at most (ss_cold), flow hold slack 0.091 ns (CI run of ba55521)
