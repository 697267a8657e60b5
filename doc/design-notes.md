# Klastep design notes

Each design failure met while building the channel: what went wrong, why, and the fix, newest
last within each block; where a block's cell leaves it out, its section opens with how it works.

Runs named here: "CI run" is the clean-clone run of `.ci/run` on commit 786de40 (2026-12-21,
doc/ci-tally.md), unless an earlier one is named; "dev run" is `signoff sim signoff/klastep.toml
BENCH --corner C` on that day's commits, or a block bench while the block was designed.

## OTA, CMFB, bias (cells/ota.spice, cmfb.spice, bias.spice)

- **Positive common-mode loop in INT2.** The CM control device first shared the input pair's
  tail. In a switched-capacitor loop the input common mode follows the output through Ci and
  cancelled the CMFB: the INT2 CM loop had +145 deg of phase at low frequency. Fix: a separate
  CM pair on its own tail, feeding the folding nodes.
- **No reference for the CM pair.** The OTA has no vbcm port, so its CM pair could not be
  referenced to the CMFB's rest level. Fix: the CM pair balances at cmc = vbn, and bias makes
  vbcm an equal copy of vbn.
- **First stage gain 44 dB.** Folding sinks at L = 1 um and Vds about 0.2 V had too little
  output resistance. Fix: sinks at L = 2 um, NMOS cascodes at L = 1 um.
- **24% mirror error and a CM latch-up.** Matched mirror devices had different finger widths.
  Fix: equal finger widths in every mirror.
- **57 dB at ff_hot.** The first stage's output (the second stage's gate) sat so low that the
  NMOS cascodes left saturation. Fix: second-stage NMOS from 16 um to 8 um wide: 68.2 dB.
- **pm_sh 40.7 deg at ss_cold.** The residue S/H's flip switch (4/8 um) made a pole with Ch.
  Fix: 12/24 um, 65.5 deg.
- **pm_sh 56-58 deg at ss_hot and ff_hot.** The 1.8 kOhm nulling resistor was too small. Fix:
  3.5 kOhm, 64-72 deg.
- **CM error overcorrected to -75 mV.** A series PMOS diode in the vbn branch, tried to match
  drain voltages, overcorrected. Reverted.
- **The output common mode rested up to +45 mV from vcm (ff_hot).** vbcm was a copy of vbn
  while the OTA's current balance moves with the corner, so the CMFB's rest point moved and the
  startup row's 20 mV band failed at ff_hot. Fix (doc/attempts/ota-v2.md, now applied): vbcm from
  a quarter-scale replica of the OTA's first stage in a loop of its own (pm_rep 90 to 96 deg);
  in the whole channel the common mode rests within 6 mV of vcm at every corner and start-up
  takes 0.62 to 0.85 us (startup bench, schematic). On the way there: the replica's swings broke
  the benches' operating point (fixed by clamping vbcm in their ideal CM sources), a 1/8-scale
  replica gave a 28 mV CM sigma (1/4 scale), the CM pair ran out of range (re-balanced for 10 uA
  of correction each way), a start-up latch at ss_hot where a CM swing through Ci lifted vcmi
  (10 pF on vcmi), and an Ahuja compensation tried for noise gave 388 uV (its cascode's noise is
  no longer suppressed; dropped).
- **INT1's OTA noise is three times its budget (open).** 46 uV (ota1_uv at tt) against 12 uV:
  the summing nodes' noise is the OTA's input noise over a 100 MHz closed loop, and the folding
  sinks and loads add as much as the pair. The second pass (more pair current, larger Cc) gives
  input noise 41.8 / 36.3 / 44.2 / 48.5 uV at tt / ss_cold / ss_hot / ff_hot against 40 uV at
  ff_hot. At ff_hot the pair is about 23% of INT1's summing-node noise, the sinks and the loads
  about 21% each, the second stage and the nulling resistors about 32%, which a larger Cc does
  not reduce. Tried at ff_hot: pair width x2 46.1 uV (pm_sh at ss_cold falls to 49 deg), with
  Cc +15% 44.8 uV (int2 settling 46.6 ns at ss_hot), with a longer nulling resistor 47.4 uV
  (47.5 ns), a shorter pair 47 uV, low-density bias of the loads 47.4 and 48.2 uV. Reaching
  40 uV needs more pair current and Cc with the slew current to match, about 0.15 mW an OTA.
- **The OTA's reset did not conduct at ss_cold.** The first-stage outputs sit at the second
  stage's Vgs (0.54 V at ss_cold), where an NMOS barely turns on: the 4u short left 78 of 105 uA
  flowing into a 2 kOhm output short, 80u still 16 uA. Fix: a second device shorts the folding
  nodes (0.15 to 0.24 V, Vgs >= 0.84 V), both 16u/0.13u: 2.1 uA left at ss_cold, 0.04 uA at tt
  (ota_dc `rst_drive_ua`).
- **The settling bench's operating point failed.** The cmc nodes are gates on capacitors only and
  the CMFB's sampling plates floated at t = 0; the old initial conditions forced cmc 24 mV above
  balance and railed the outputs. Fix: a behavioural conductance ties cmc to the CMFB's rest
  condition during the operating point and opens at 1 ns, with q1 high from t = 0; the operating
  point now converges at every corner (gmin or source stepping).
- **pm_sh fell to 56.7 deg at ss_cold with the second-pass OTA.** Its higher unity gain brings
  the S/H loop's crossover near the pole of the 12u/24u flip switch with Ch. Fix: the boosted
  flip switch of the switch rework (below).
- **Per-device noise totals were wrong.** ngspice's per-device totals of the kit's MOS models are
  far larger than the overall total. The noise breakdown sums each device's components instead.
- **Magic extracts every finger as its own transistor.** The drawn OTA came back as 156 PSP
  instances for the schematic's 26, and the channel's transients slowed by about a third.
  Fix: layout/merge.py merges parallel fingers of one device (same gate, bulk, length and
  drain-source nets) back into one instance with the summed width and junctions, drops tied
  dummies, and keeps every wiring capacitor; the channel configuration simulates that netlist
  (signoff's `extracted` key, checked against the schematic).
- **132 and 88 fF of wiring on the first-stage outputs x1n and x1p.** Every net of the first
  drawing ran from its leftmost device to connectors at the right edge, and x1n and x1p ran about
  200 um side by side (42 fF between them): on the extraction pm_sh fell to 56.8 deg at ff_hot and
  INT1's full-scale settling to 50.1 ns at ss_hot (64.9 deg, 39.5 ns on the schematic). Fix
  (layout/ota.tcl): the first stage gathered and mirrored about a centre line through XMR, XMRF and
  the input pair, internal nets wired over their own devices only with metal4 jumpers: x1n/x1p
  24.9/24.0 fF, fn/fp 50 fF, 724 fF of wiring in all (1146 before); pm_sh 63.2 deg at ff_hot,
  int1_fs 39.2 ns at ss_hot, every crossing met (dev runs of the redrawn OTA).
- **The drawn CMFB held the idle output common mode 6.5 mV further from vcm than its schematic
  (ff_hot).** Its tracks ran in alphabetical order: q2 and q2b beside the plate tn (4.9 and 5.1
  fF), outp beside q1 and q1b, cmc beside outn (14.5 fF). A first mirrored drawing made every
  coupling equal on both sides and gained little (+11.6 to +9.6 mV at ff_hot): in a common-mode
  loop equal coupling onto tp and tn adds, it does not cancel; each fF from a phase onto a plate
  counts, the bottom plates bp/bn (which meet cmc in q2) most. Fix (layout/ota.tcl): the CMFB
  mirrored about a centre line with local plates, ordered tracks (a supply between the phases and
  the plates) and plate jumpers 1.2 um from the phase lines' metal4: about 0.2 fF a phase and
  plate, idle common mode +5.6 mV at ff_hot and +2.6 mV at tt (startup bench, dev runs; +5.1 mV
  with the schematic CMFB).
- **x1n and x1p 13% apart after the first re-placement.** XMR sat at the bottom of the capacitor
  row, its drain riser beside the vss riser of its own guard ring for about 30 um. Fix: devices in
  the rising rows hang from the row's top (24.9 and 24.0 fF).
- **outp carried 85 fF against outn's 44 fF, 24 fF of it beside vbn.** outp's devices are on the
  left but it ran to the right-side connectors, and tracks were ordered alphabetically. Fix: outp
  has its own connector on the left, and each channel orders its tracks with a supply or an empty
  track between signals.

## Bootstrapped switch, sampler, int2_in, ffsum (cells/bootsw.spice, sampler.spice, ...)

- **Bootstrap bottom plate dipped to -0.32 V.** With the bottom plate released with clk, the
  switch gate drew its charge from the floating capacitor: the pull-down saw 1.52 V against the
  vdd + 0.1 V limit. Fix: hold the bottom plate at vss until the gate is up (NAND of clk and
  clk delayed).
- **Top plate above vdd.** A kick device tying the bottom plate to the input on clk lifted the
  plate before the gate: the charge PMOS saw 1.35 V. Fix: the delayed release above, no kick
  device.
- **Delay inverters kicked 0.15 V above vdd.** With L = 0.5 um the clock edge coupled onto their
  outputs. Fix: L = 0.13 um inverters with a 16 fF cap_cmim load each.
- **Switch gate pulled below vss by clkb.** The gate-discharge pair at 2 um left 15 mV of margin
  at ss_cold. Fix: 1 um, 30 mV of margin (still thin: the tightest figure of the switch).
- **ffsum gain 5% high from switch charge.** The signal-dependent charge at the fall of p1 adds to
  every unit alike; NMOS and PMOS parts add rather than cancel. Kept: the 1:2:1 ratios hold
  (checked), only the common scale moves, and the comparator decides on the sign.
- **ffsum ratio 1.917 at ss_cold.** 0.5 um switches barely conducted at mid-rail. Fix: 2 um
  transmission gates, ratio 2.0075.
- **The integrators settled in 55 to 59 ns at ss through their own input networks** (a case found
  outside this project's benches; the settling bench's first dev run, on the cells of commit
  ea23de1, at ss_hot: INT1 59.1 ns first after the reset, 55.6 later, 56.4 full scale; INT2 52.5
  alone). The settling deck had tied Cs1 and Cs2 to the summing nodes and stepped them from ideal
  sources, so it read 30.5 and 41.9 ns. Causes: the DAC's rppd 1 kOhm in series with 1 kOhm of
  switches (tau with Cs1 about 3.4 ns, before the loop's own settling), and int2_in's 2u
  right-plate switches and 2u left-plate short. Fix: the settling bench now times each step in the
  macro (benches/settling.py); the DAC drives Cs1's plate straight through switches twice as wide
  (INT1 31.0 ns at ss_hot, 42.0 at ss_cold); the right-plate switches on p2 are 6u.
- **int2_in's NMOS-only short barely conducted at ss_cold.** INT2's summing nodes rose up to
  130 mV above vcmi over a step (the short's turn-on charge goes into them through Cs2 each p2,
  and only the right plates' return to vcmi takes it back), so the left plates met at 0.6 to
  0.7 V, where the boosted line (1.18 to 1.22 V in the channel) leaves the NMOS near threshold:
  INT2 took 56 ns at ss_cold with a 6u NMOS, its plates 46 mV apart 35 ns into p2. Fix: a
  transmission gate (NMOS 4u on p2h, PMOS 8u on p2db), p2h's boost capacitor 120 fF for the
  larger load: 44.4 ns at ss_cold; the PMOS's opposite charge holds the rise to 30 to 70 mV.
- **Open: INT2 takes 46.4 ns alone and 47.7 ns while the S/H tracks it at ss_hot** against 45
  (settling bench, clean-clone CI run of commit ba55521). Three attempts and two trials are in
  doc/attempts/settle-int2.md; the loop itself needs about 15% more unity gain at ss_hot.

## Comparator and clock generator (cells/comp.spice, clkgen.spice)

How the clock generator works. A master non-overlap pair n1 (clk high) and n2 (clk low) comes
from two cross-coupled NORs, each seeing the other's output through two long-channel inverters
(the gap). The phases are the masters buffered (q1, q2: two inverters) or gated (p1 = NOR(q1b,
run_ab), p2 = NOR(q2b, rbm)), with the same depth, so p and q have the same timing; each
complement is one inverter from its true output. p1d is p1 OR p1 through one long-channel
inverter (NAND(p1b, p1dlb)), so it follows the gated p1 and cannot glitch when run moves; p2d
the same; trkd is made from trk the same way, so resh's track switches open about 1 ns after its
OTA-side clamp (1.03 ns at tt, 0.92 ns at ff_hot, 1.29 ns at ss_cold; clkgen bench, dev runs).
The chain's middle tap s1a (n1 low for one slow stage, about 0.9 ns) ANDed with clk low gives pce,
which opens the retiming latches and, gated by run_b, is pc. Latches are a transmission gate and
an inverter; the A latch of run keeps its node with a weak long-channel keeper, the others through
a resistor from their true output, which the gate overrides; a level latch's inverter drives the
complement and one more inverter the true output. The latches have no reset: with run low,
run_ab is high after the first clk-low half and run_b low after the next clk-high half, and
benches start the latches defined (.ic with tran uic).

Timing, with R(k) the rising clk edge of cycle k and F(k) = R(k) + 50 ns; the sequencer sets its
levels L(k) a few ns after R(k). The A latches (run to run_ab, rsti, trk, hold) are transparent
while pce is high, from about 1 ns after p1 falls at F(k) to R(k+1), and hold L(k) while clk is
high. The B latch (run_ab to run_b) is transparent while q1 is high and holds while clk is low.
p1 and p1d of cycle k+1 are gated by run_ab = not L(k), p2, p2d and pc of cycle k+1 by run_b =
L(k), so both phases of cycle k+1 follow the run level set just after R(k) and each phase is whole
or absent. rsti, trk and hold change about 1.4 ns after p1 of cycle k falls (1.25 to 2.15 ns over
the corners), after p1d has fallen and 0.3 ns or more before p2 rises, and then hold a whole
cycle: L(k) is in force from F(k) + 1.4 ns to F(k+1) + 1.4 ns.

The loads the clkgen bench gives each output are the gates it drives in the channel at 1.3 fF/um
of gate width (sg13_lv at L = 0.13 um), times 1.5, plus 30 fF of wire, rounded up: p1 p2 100 fF,
p1b 60, p2b 70, p1d p2d 40, p1db p2db 50, pc 50, q1 q2 40, q1b q2b 60, rsti 60, rstib 50, trk 60,
trkb 40, trkd 40, trkdb 90, hold 140, holdb 200 fF; edges about 0.3 ns.

- **The comparator remembered its previous decision.** The NAND latch wired straight to the
  StrongARM's outputs loaded them differently with the stored state (channel and overlap charge):
  a 1 mV input after a -50 mV decision came out wrong. Fix: the StrongARM outputs see only small
  gates whose load is the same in every state.
- **q and qb both pulsed high for 0.2 ns.** With the latch pair lengthened for matching, both
  outputs fell together and simple inverters fired set and reset at once (this also corrupted the
  offset ramp). Fix: set = NOT om AND op (and its mirror), with the inverter and NAND switching
  points spread apart; no glitch even at 0.05 mV at ss_cold.
- **Offset sigma 3.5 mV.** First sizes: input pair 20u/0.5u, latch NMOS 4u/0.2u (a 10 mV shift
  of a latch NMOS moved the offset by 2.6 mV). Fix: input pair 24u/0.6u, latch NMOS 6u/0.5u:
  1.34 mV over 10 seeds.
- **Non-overlap gap spread 2.3x over the corners** with minimum-length delay stages. Fix:
  long-channel stages (L = 0.92 um), 1.5x, gap 2.3 to 3.8 ns.
- **A p2/pc pulse at power-up at ss_cold.** The operating point of the bistable netlist failed
  and left a latch high. Fix: benches start from a defined state (tran with uic); with run low
  every gated phase is low after about one clock cycle.
- **The window levels moved half a cycle early for the frame as first written.** The clock
  generator applies rsti, trk, hold and sel from the gap after p1 falls (p2 of cycle k and p1 of
  cycle k + 1), while the sequencer first meant them for whole cycles: INT2's reset would have
  started at the instant the residue S/H stopped tracking. Fix in the sequencer
  (rtl/klastep_seq.sv): levels by window, the S/H tracks in W(30), a gap window W(31), then
  reset and hold from W(32).
- **The clock generator was 40% of the channel's transistors.** 256 devices, every output driven
  for 200 fF, made the whole-channel transient slow (device evaluation is 90% of its time). Fix:
  a second design with 110 devices, drivers sized to the real loads (40 to 160 fF), complements
  by one inverter, two long-channel stages a side in the non-overlap loop.
- **Second clock generator: gap 1.2 ns and levels too late.** Its second delay stage was far
  faster than the first. Fix: stage 2 at 0.15u/2.7u, stage 1's PMOS at 0.4u/1.5u: gap 2.3 to
  3.7 ns over the corners.
- **Unequal gaps (0.16 ns at tt).** The pce NAND loaded one side of the loop only. Fix: a smaller
  NAND input and a narrower PMOS on the other side: within 0.05 to 0.09 ns.

- **The CMFB phases straight from the masters moved the level edges onto q2.** To get the CMFB's
  NMOS-before-PMOS order without the modulator's two complement inverters (4 transistors over the
  plan's 450), a trial took q1 and q2 from the master NORs themselves (q1b one inverter later) and
  widened the masters to drive them: the wider gates slowed the gap chain's second stage and the
  gap grew to 2.8 to 4.5 ns (tt, ss_hot; limit 4); a shorter second stage (L 2.1 um) brought it
  back to 2.28 to 3.66 ns but left the level edges only 0.04 ns before q2 rises at ss_cold (0.39 ns
  before), since the latches open after the first stage. Not applied: the inverters stay in the
  modulator (452 transistors; dev runs of the clock bench).

## Channel (cells/integrator.spice, modulator.spice, klastep.spice)

How the levels above the leaves are wired. Signs, normalised to Vref: v1 = v(v1p) - v(v1n) +=
0.5 (x - d), v2 = v(v2p) - v(v2n) += 0.5 v1. The integrator cell puts Ci from its outn pin to
sump, so charge Cs (x - dref) into sump moves its outn pin up: each integrator's outp pin is wired
to the negative net (v1n, v2n). The boosted lines (R3-3, cells/boost.spice, fixed level vcm) p1h,
p2h and rsth are p1d, p2d and rsti at about vdd + 0.22 V at ss_cold (1.30 V), for int2_in, ffsum
and both integrators' output shorts; the integrators take rsti itself for their OTA's rst and
summing-node switches. rsth boosts on each rising edge of rsti: the sequencer holds rst_int low
until rst_n is released and raises it again for every reset window, and through a long idle the
line may sag by leakage while the OTA's rst and the summing-node switches, on rsti, keep Ci
cleared. The lowest level those switches meet is 0.175 V (the ffsum x plate closing on xp left at
vrefn, and floating plates kicked below their range when a phase ends), so each line stays under
0.175 V + vdd + 0.1 V, and k = cb / (cb + load) of about 0.8 keeps that at every supply. The
CMFBs take q1 and q2 from the clock generator and their complements from two inverters in the
modulator (below). In the macro, hold also selects step 2's input: the sequencer's sel_res equals
hold in every window. The clock generator's early trk drives resh's OTA-side clamp and its late
trkd the track switches (residue sample-and-hold, below).

- **The integrators' differential reset left the previous state behind.** With the outputs
  shorted and the summing nodes at vcmi the OTA ran open loop and drove its Miller state into the
  short: 27% (INT1) and 32% (INT2) of a 0.6 V state stayed after a 100 ns window at tt, 25% and
  67% at ss_cold, and back-to-back conversions depended on the one before. Fix (R3-2): the OTA's
  `rst` (first-stage outputs and folding nodes shorted) holds through the window; the output short
  conducts at ss_cold (a 10u NMOS on a boosted line, below). Reset deck: at most 2 uV of 0.55 V
  left at tt, ss_cold and ff_hot after W(63) and W(0) and after W(32) (dev runs).
- **A boosted reset line held high never boosts.** The reset level was high from power-up and
  through idle, so the boost cell driven by it saw no rising edge and its line sat near 0.6 V;
  the integrators latched at the rails (residue bench at ss_cold: all three inputs gave N1 = 133).
  Fix: the sequencer holds rst_int low while rst_n holds the logic and raises it on release, so
  the line boosts on that edge and again at every reset window; through a long idle it may sag by
  leakage while the OTA's rst and the summing-node switches, on the level, keep Ci cleared.
- **The boosted line loaded by the OTA's rst did not boost.** With the OTA's rst and the summing
  switches on the boosted line too, their 72 um of gate pulled it down to about vdd. Fix: those
  on the plain level, only the output short on the boosted line.
- **A reset pulsed once a cycle kicked the common mode by 27 to 34 mV through idle.** A trial that
  refreshed the boosted line with the reset ANDed with q1 dumped the output short's channel charge
  onto both outputs every cycle; the start-up row's 20 mV band failed at ff_hot (startup bench,
  ready 5.06 us). One 47 ns pulse also cleared too little at ss_cold (54 mV with a 4u short).
  Reverted to the level with the line re-boosted at each window.
- **Clearing the OTA before the output short left 39 to 126 mV.** A trial with the OTA's rst in
  the clk-low half and the short in the clk-high half let the live OTA see the summing nodes step
  back to vcmi and restart its Miller state: the short never wins against a live OTA (R3-2).
- **A constant -4 mV of v1 after every reset on the drawn OTA.** With every reset switch released
  together, the extracted OTA leaves about -4 mV after a reset of either sign (33 uV on the
  schematic): the layout coupled rst to outp (12 fF) and fp to inn (13 fF), and the wiring on the
  first-stage outputs was unequal (132 and 88 fF). It is the same for every conversion (an offset,
  not memory). With the output short released first (1.4 ns before the OTA and the summing nodes)
  it is under 0.01 mV at every corner (reset deck, dev runs). The redrawn OTA has no rst-outp
  coupling, 2.5 fF from fp to inn and equal first-stage outputs.
- **The summing nodes' common mode rose 33 to 36 mV above vcmi in the first integration.**
  Measured at the end of the first p2 of step 1 (x = 0.3 Vref, tt and ss_cold) against DR-1's
  30 mV: the p1 switches' charge landed on summing nodes that the reset did not hold. With the
  reset reworked (summing nodes held at vcmi by the level through the window, the OTA's rst) it
  is 27.4 mV at tt (dev run), 26.8 mV at ss_cold and 30.1 mV at ss_hot (CI run): still over the
  30 mV bound at ss_hot. Most of what was left came from the output common mode's triangle (next
  entry): the summing nodes float in p1 and follow the output common mode through Ci. With the
  CMFB complements in order it is 7.9 mV at ss_hot (channel bench, dev run on the redrawn OTA).
- **The output common modes rode a triangle through the idle** (16 to 20 mV peak to peak at the
  clock rate, 20 to 30 mV off vcm, ready 5.05 to 5.08 us at every corner, CI run). The clock
  generator makes q1b and q2b one inverter before q1 and q2 (about 0.27 ns): in every CMFB
  transmission gate the PMOS half opened while the NMOS half still conducted, and each q2 left cmc
  about 10 mV high, which the CMFB cancelled with the output common mode off vcm; the slow CM loops
  turned each step into ramps. The ripple on vbcm and vcmi pointed at the shared lines but only
  followed the output common mode; the sub-nanosecond order at the q2 edge showed the source. Fix
  (cells/modulator.spice): two local inverters make the CMFB complements from q1 and q2, so each
  NMOS half opens first: ready 0.66 to 0.76 us, idle common mode +2 to +12 mV (startup bench, dev
  runs). Left: +6.5 mV of the +11.6 mV at ff_hot comes from the drawn CMFB's phase lines, which
  couple about 5 fF each onto the sampling capacitor's plate tn and 0.5 fF onto tp.
- **The residue bench cut conversions short and restarted them.** Its first version ran its
  three inputs in one transient, aborting each conversion by rst_n after the flip; the reset
  residue above gave N1 = 103, 107, 113 where 103, 105, 105 belonged, and a fit of -190%. Fix:
  each input in its own transient from power-up, run side by side.

## Residue sample-and-hold (cells/resh.spice, benches/resh.sp)

How it works. A flip-around S/H on its own ota and cmfb: Ch = 1 pF a side, Ch_p (sampling inp)
hanging from the OTA's inn and flipping to outp; gain = 1 + Ct/Ch with Ct a fixed 139.0 fF and 1, 2,
4, 8 units of 4.71 fF on the trim bits, code 8 giving 1.177. In trk the OTA's inputs are held at
vcmi (on the early trk) and Ch, Ct and the selected units track the input (on the late trkd, about 1
ns later), while the OTA is in reset (rst on holdb, outputs shorted). When trk falls the clamp opens
first, so the top nodes float before the track switches open and their channel charge lands on the
bottom plates, not in the sample (bottom-plate sampling, R4-2). Through the gap every switch is
open; in hold Ch flips across the OTA and Ct's bottom plates go to vcm. From the end of hold until
trk rises again a NOR latch (set by trk, reset by hold or by rsti, the sequencer's rst_int, which is
high in idle from rst_n's release) holds the OTA inputs at vcmi through two series NMOS, so they do
not float between conversions or after power-up, and keeps them free through the gap. A unit's
bottom plate sits on Ct's; its top plate goes to the OTA input when its bit is set and to vcmi when
it is clear (R4-3), both switches plain NMOS since they pass only vcmi's level, the bits'
complements from four inverters. Track and flip pass 0.25 to 0.85 V: their NMOS gates are boosted
copies of trkd and hold from two boost cells on vcm (about vdd + 0.22 V at ss_cold: Ch's floating
bottom plate is kicked to about 0.17 V when a phase ends, and the line stays within that + vdd + 0.1
V), with PMOS in parallel for the top of the range (R3-3, R3-10). The output short acts only through
the long track and idle phases and stays a transmission gate on the plain phases. Capacitor sides
come from C = 1.5 fF/um^2 x area + 0.04 fF/um x perimeter, and the units are separate instances,
each with its own mismatch draw.

The resh deck reads the sample as the top nodes' differential charge, the sum of C (v(top) -
v(bottom)) over Ch, Ct and the selected units, which is what the flip transfers. In each of two
gaps (inputs +0.4 V and -0.4 V) the deck closes the track switches once more without the clamp:
the bottom plates return to the input, the floating top nodes keep their charge, and the sum is
read there against its value just before trk fell. The held error is the part of that change
which turns with the input's sign; the part that does not is an offset (held_offset_mv). With
the track switches opened 1.2 ns before the clamp instead of 0.8 ns after it, the same reading
gives +0.71% at tt, R4-2's case (dev run, before commit 5583cc3).

- **The held sample read in the gap or in hold was not the charge the switches left.** Read in
  the gap, the sum gave +0.66% at tt: once the clamp opens, the track switches' step (12.7 mV
  differential on the top nodes at tt) leaves part of the charge on the top nodes' own
  capacitance, the OTA's input and the switches, about 0.24 pF a side, which the sum leaves out.
  Read in hold, it gave +0.07%: the drawn OTA couples its inn to outn by 1.54 fF and its inp to
  outn by 0.07 fF, which acts as feedback capacitance, a gain and not a sample error. Fix: the
  sample read with the track switches closed again in the gap, where the top nodes are within
  0.2 mV of their tracked level, their own capacitance taken from the step between the gap and
  that instant (0.23 to 0.24 pF; the deck prints it). Current probes in series with the clamps and
  the unit switches (a copy of the cell) confirmed that less than 0.05 mV crossed into the top
  nodes at tt and ss_cold (dev runs, before commit 5583cc3).
- **The held error read +0.068% at ss_cold (limit 0.05%), and the OTA inputs floated between
  conversions.** With the clamp on trk alone, the OTA inputs floated from the end of hold to the
  next trk; at an operating point they rested at 0.84 V at ff_hot and 0.71 V at ss_cold, where
  the input pair is off and the S/H's output common mode, in reset, sat at 1.06 to 1.08 V. At
  ss_cold the top nodes' common mode moved at trk's fall and the output common mode with it (1.06
  to 0.88 V over the gap); the drawn OTA's unequal input couplings (inn to outn 1.54 fF against
  0.07 fF for inp, cmc to inp 0.77 fF against 0.04 fF for inn) brought that onto the top nodes as
  0.27 mV. The same deck with the schematic OTA read -0.0005%, and with the input reversed the
  change was the same 0.28 mV, an offset. The next trk also dumped the floating inputs' level
  onto vcmi through the clamp: +95 mV at ff_hot, settling over about 1.5 us (dev runs before
  commit 5583cc3). Fixes: the idle clamp above (12 devices), which holds the OTA inputs as they
  were held before; the output common mode is then near vcm at ss_cold (0.50 to 0.53 V 0.44 us
  after the start) and vcmi takes +48 mV at ff_hot from an operating point, the rest from the
  bottom plates, which float in idle as before. The held error is the part that turns with the
  input's sign, the offset printed beside it, which the residue gain (a slope over two held
  residues) does not see: -0.0018% and -0.0003 mV at ss_cold (dev runs, commit 5583cc3).
- **Code 8 read 1.1773 at tt with Ct at 139.3 fF**, the capacitors' 1.1770 plus the drawn OTA's
  input coupling. Fix: Ct 139.0 fF (9.575 um square): 1.1770 at tt, 1.1767 to 1.1770 over the
  corners (dev runs, commit 5583cc3).
- **Open: the droop from an operating point is the S/H's common mode settling.** Started from an
  operating point the SC CMFB holds no common mode (its capacitors are open at DC), and the S/H's
  output common mode, in reset until hold, sits at 0.02 V at tt; in the first hold it comes to
  vcm over about 1.5 us, and the drawn OTA's unequal couplings turn that into 0.08 mV (ss_cold) to
  0.39 mV (ff_hot) of differential drift over the 3.2 us, against at most 0.08 mV from power-up
  (dev runs, commit 5583cc3). The row (1 mV) is met at every corner.
- **The idle latch powered up set at ss_cold, and the first conversion's residue was wrong.**
  Nothing reset the NOR latch before the first conversion's hold. At ss_cold it powered up with yb
  low, so the idle clamp was off: the OTA inputs floated up, cut off the PMOS pair, and the outputs
  sat at vdd; the first trk dumped the inputs' charge on vcmi and pulled INT2 to the rail as the S/H
  took the residue. The benches' 200 ns ramp hid it (a glitch on hold during the ramp reset the
  latch), and the resh and switches decks started the latch reset by .ic. The power-up cases (ramps
  of 100 ns, 1 us and 5 us from 0 V on every node, no .ic; a bench of their own then, now run by the
  residue bench at ss_cold) show it on the unmended circuit (dev run `signoff sim
  signoff/klastep.toml powerup --corner ss_cold` on commit 6644c3f): after the 100 ns and the 1 us
  ramps the S/H's output common mode stays 530 mV above vcm through the idle, and the first
  conversion's held v2 reads +0.010 and +0.007 Vref where +0.40 was due, so no pair of inputs spans
  a residue and no gain can be read (the 5 us ramp's transients were stopped unfinished, to leave
  the cores to CI). Fix: rsti (the sequencer's rst_int, high in idle from rst_n's release and never
  from trk's window to hold's) resets the latch too, a NOR of three; the decks drive it in place of
  the .ic. The S/H-alone decks of the residue bench raise rsti 10 ns after the operating point: with
  the latch reset there, the OTA's compensation node left the first Newton matrix singular at tt,
  and the bench refuses a run that needed gmin stepping (CI run of e04e761, stopped). After the fix
  (the same power-up run on commit 1d4e865): ready 0.813 / 0.297 / 0.092 us after the 100 ns / 1 us
  / 5 us ramps, and the first conversion's residue gain error after trim -0.091 / -0.076 / -0.059%;
  the resh rows hold at the four corners as before (dev runs of the resh deck on the same commit).
- **Open: the resh deck's operating point at ss_cold now needs ngspice's transient fallback.** With
  the latch's .ic gone, gmin and source stepping fail there and the transient fallback finds the
  point (signoff notes it; CI run of 7d701a8); the rows hold as before. Neither rsti low at the
  operating point nor a nodeset of the latch's state cured it (dev runs of the resh deck at the four
  corners, not committed).
- **The power-up cases ended the CI run.** As a bench of their own (47 CPU-minutes at ss_cold)
  they started last, after the benches of the locked rows, and ended the run at about 110
  minutes. Fix: the residue bench runs them at ss_cold, after its search, which they share; the
  residue runs start first.

## Residue path

- **The residue path lost 2% of gain at ss_cold.** -2.13% at code 8 and -1.79% after trim: the
  transmission gates near vcm barely conducted at 1.08 V, -40 C (49 kOhm for 2u/4u at 0.55 V), so
  the step-2 mux, the S/H's track and flip and v1's sampling onto Cs2 did not settle in their
  phase (R3-3), and the bench read the S/H output rather than what step 2 samples (R3-4). Fix:
  boosted switches (below) and the residue read across Cs1. Residue bench at ss_cold after both:
  -0.343% before trim, -0.012% after (code 9) (CI run).
- **The residue fit is poorly conditioned: about 1% of gain a mV.** The fit V_cs1 = c0 + c1 x +
  c2 N1 takes c2 from the V_cs1 step where N1 changes by 2 (0.44 V) at inputs 0.002 to 0.004 Vref
  apart, after removing c1 x, which is 0.2 to 0.4 V over that span: one mV on one sample moves the
  gain figure by 0.7% (N1 = 103/105/105) or 1.4% (103/105/107, when the third input, 0.00007 Vref
  below an ideal N1 jump, crosses it); the best three-input choice for offsets of +-0.002 Vref
  still gives 0.9% a mV (ideal arithmetic, klastep/ideal.py). At ss_cold the clean-clone CI run
  of commit 5f7c49d drew 103/105/107 and read +0.84% (-0.34% with 103/105/105 in the run before).
  Three more inputs at ss_cold (x = 0.2365, 0.2415, 0.2460 Vref, N1 103, 105, 107; the residue
  bench's path decks on that run's netlist, dev run) show why: the six samples scatter about the
  fitted plane by up to 1.5 mV, the 20 three-input subsets give -1.8 to +7.7%, and all six by
  least squares give +0.03%. Open (signoff/pending): the scatter's source (the step-2 mux at
  ss_cold, whose settling depends on the last DAC level, is the first suspect) and a measurement
  that does not amplify it, within the CI's time.
- **The chooser refused the S/H's gains at tt and ff_hot.** The S/H gain sweep's first hold, at
  code 0, read 0.5% high while the S/H's boosted lines and common mode settled, so the gains did
  not rise with the code (CI run: residue and channel at tt and ff_hot, three seeds). Fix: a
  first track and hold that is not measured; at tt and ff_hot the gains then rise at every code
  and the residue's trimmed error is +0.150% and -0.048% (dev runs).

- **The residue gain is now G1 x Gsh from two transients (R4-1, R4-8, R4-9).** Each transient runs
  from power-up through step 1, the S/H's track and flip and step 2's first p1 at code 8. Gsh is
  the slope of the charge on Cs1 (p1 falling in cycle 33) against INT2's held v2 (end of cycle
  31) over the two. G1 is fitted to INT2's state at the end of every step-1 cycle against
  0.25 (n (n - 1) / 2 x_eff - S_n), S_n from the comparator's bit read in p2 of each cycle; the
  bits are checked against the N1 that the filter counted, so the bit read is the bit fed back.
  The first input is fixed at -0.6285 Vref (ideal residue +0.40, 0.69 mV of input from either
  edge of the band 0.3 to 0.5 Vref); the second is picked from the first transient: its own fit
  gives the input's shift, the comparator offset is the one whose ideal bits differ least from
  those read, and the input whose predicted residue lies farthest inside a band about 0.8 Vref
  away is taken. Dev runs on commit 41d61ca (`signoff sim signoff/klastep.toml residue --corner
  C --samples 0`; seed 4 by the bench's command with signoff's environment and header for sample
  4 at tt; the channel bench's own search at tt gave the same figures), no retry anywhere:

  | where | G1 | Gsh | span (Vref) | e before trim | code | e after trim |
  |---|---|---|---|---|---|---|
  | tt | 0.99362 | 1.18329 | 0.752 | -0.108% | 8 | -0.108% |
  | ss, 1.2 V, 27 C (search) | 0.99289 | 1.18248 | 0.762 | -0.250% | 9 | |
  | ss_cold | 0.99155 | 1.18470 | 0.806 | -0.197% | 9 | +0.134% |
  | ss_hot | 0.99164 | 1.18342 | 0.786 | -0.296% | 9 | +0.034% |
  | ff, 1.2 V, 27 C (search) | 0.99410 | 1.18442 | 0.748 | +0.036% | 8 | |
  | ff_hot | 0.99367 | 1.18355 | 0.741 | -0.081% | 8 | -0.081% |
  | tt, seed 4 | 0.99300 | 1.18257 | 0.802 | -0.231% | 9 | +0.104% |
  | tt, seed 7 | 0.99279 | 1.18298 | 0.717 | -0.218% | 9 | +0.121% |
  | tt, seed 10 | 0.99246 | 1.18294 | 0.468 | -0.254% | 9 | +0.083% |

  The seeds show why the second input is picked from the first transient: at seed 4 the first
  residue read +0.495 Vref (0.9 mVref of input shift), near the top of its band; at seed 7 the
  shift was 4.3 mVref and N1 -273 in place of -275 (residue +0.359); at seed 10 the first
  residue fell to +0.113 Vref (2.0 mVref, comparator -0.020 Vref). Each second input (+0.4906,
  +0.6247, +0.6270 Vref) landed within 0.015 Vref of its predicted residue.

  G1 does not hang on the inputs: at ss_cold one transient at 0.2400 Vref alone gives 0.99120
  against 0.99163 and 0.99147 from each of the bench's two, and its V_cs1 lies 30 uV from their
  line (dev run of the bench's path deck). The old three-input fit read +0.84% after trim at
  ss_cold (nine inputs +0.19% before trim); G1 and Gsh are each within a few
  tenths of a percent of the capacitor ratios' own errors (Cs2/Ci2 and Cs1/Ci1 drawn with the
  fringe of squares of unequal size, about -0.4% each; Gsh +0.5% over 1.177).
- **INT2's state drifted away from the bits' pattern in each transient.** Fitted with G1 and each
  transient's input alone, the state after each cycle left 0.24 mV rms, a drift that grows by
  about 0.07 mV a cycle with opposite signs at the two mirrored inputs, and G1 read 0.9925 (tt,
  dev run on the branch before commit 41d61ca). A constant and a term growing by one a cycle for
  each transient take it: G1 0.9936 and 0.04 mV rms on the same runs. So G1 comes from the bits'
  pattern, and a smooth part of the state that moves with the input (a gain of step 1's input,
  not of the residue) is not read as residue gain. The same terms take INT2's own offset, which
  its integrator integrates every cycle: left out, 1 mV of it moves G1 by up to 1.2% when the two
  inputs are not mirrored (klastep/ideal.py's arithmetic); with them the fit's scatter for a given
  noise grows by a fifth at most. The drift's cause is not identified.
- **The model's residue gain is 0.45% above the transistors' at ss_cold.** Model +0.250%, path
  -0.197% before trim (model_residue_agreement, 0.2%; tt: +0.054% against -0.108%, 0.16%;
  ss_hot: -0.063% against -0.296%, 0.23%; ff_hot: -0.131% against -0.081%, 0.05%). G1 at
  ss_cold is 0.2% below tt's, and Gsh is 0.37% below the S/H deck's own gain at code 8 there
  (1.18470 against 1.18912; tt 1.18329 against 1.18694); the model builds
  its gain from the OTA's gain, the capacitor ratios and the S/H deck, whose derivation of some
  parameters is being reworked. Open (signoff/pending).
- **The switches deck met the new S/H with its old ports.** The residue S/H gained trkd and
  trkdb, an idle latch and ten switch devices (the OTA-side idle clamp and the unselected units'
  ties to vcmi). Fix: the deck drives trkd 1 ns after trk, starts the latch reset, and checks
  every switch device of the cell against its own gate (69 gate-terminal pairs); the track line's
  boost cell is judged on trkd. vg_margin_v 0.0335 V at ss_cold and 0.0385 V at ff_hot, the
  settling classes 0.0138% and 0.123% at ss_cold (dev runs on commit 0b2e717).

## Boosted switches (cells/boost.spice and the cells that use it)

- **Boost cell, first version: the line reached 0.51 V at ss_cold.** The bottom plate rose before
  the PMOS gate fell. Fix: the bottom plate is held at vss through an RC-delayed phb and lifted by
  a device gated by the line itself.
- **The line's pull-down fought its rise** (stuck at 0.55 V). Fix: a cascoded pull-down to vss.
- **A stray factor in the capacitor's side made Cb zero.** Fix: side = sqrt(cb / 1.5 fF/um^2).
- **Lines at vdd + 0.29 to 0.33 V overstressed switches on floating plates** kicked below their
  range when a phase ends (1.19 V on int2_in's short, 1.22 V on the S/H flip). Fix: every line at
  about vdd + 0.22 V.
- **The series DAC moved xp before the right-plate switch conducted**, kicking the right plate to
  -0.32 V (1.40 V of gate stress). Fix: 1 kOhm in each DAC path.
- **The step-2 mux at 4u/8u left 0.18% at ss_cold**: the boosted line droops as the switch
  channels take charge. Fix: 6u/16u.
- **A boost cell whose phase is high at the operating point never boosts.** The switches deck's
  levels start low; the channel's reset line is refreshed every cycle (above).
- **Per-side settling errors included a common-mode drop** from vcmi's slow recovery. Fix: the
  0.05% class is judged on the differential charge.
- **The switches deck's operating point left the S/H's floating plates below vss at ff_hot**
  (1.46 V on the track PMOS). Fix: start-up conditions at vcm.
- **The reset line's boost cell was stressed to 1.36 V at ss_cold** while it pulsed every cycle
  from ideal sources with 0.2 ns edges: its cascode node dipped below vss. Gone with the level
  drive (above); the switches deck's figures are in the CI run.

## Conversion logic in the transistor benches (tb/, benches/klastep_tb.py)

- **d_cosim bit order.** The first node an instance lists maps to the most significant bit of a
  descending Verilog vector, so clk drove trim[3]. Fix: the wrappers declare ascending vectors
  ([0:N]), so the first listed node is bit 0, and multi-bit fields are listed MSB first.
- **d_cosim stalls on a 45-bit output vector.** A wrapper with all of the logic's outputs (45
  bits) made ngspice spin at the first time step without an error; 32 bits work, 33 do not. Fix:
  two wrappers of at most 32 bits, one with the word (channel) and one with the step counts
  (residue bench).
- **No operating point for the whole channel.** The transient's initial operating point failed
  ("timestep too small") on the floating switched-capacitor nodes. Fix: the benches start from
  all nodes at 0 (uic) with a 200 ns supply ramp, as the chip powers up, and convert after 0.6 us
  of idle.
- **Measures on node differences failed in the control language.** `meas ... v(a,b)` and
  `par(...)` expressions are not vectors in ngspice's .control meas, so every such measure failed
  at the end of a 20-minute transient. Fix: `let` vectors first; every deck is now tried on a
  60 ns run before a long one.
- **Runs started side by side read a half-written start-up file.** Each run rewrote .spiceinit in
  the shared folder; an ngspice starting at that moment loaded no device models ("Unknown model
  type psp103va") and stopped: most residue runs of the first clean-clone CI run failed so. Fix:
  the file is written once before the runs start, whole by a rename, and an unknown model type
  voids a run.
- **The trap-to-gear retry missed its cue, and stepping warnings voided runs.** A trap run that
  stopped on a too small time step (node ibias during the supply ramp, one mismatch seed) was
  reported by its first five error lines, which were the failed measures, so the retry with gear
  never ran; and the operating point's failed gmin and source stepping warnings (before it was
  found another way, ss_cold) voided a run. Both in the clean-clone CI run. Fix: the retry looks
  at every line; those two warnings do not void a run.
- **The switches deck paired the wrong gate with the reset devices.** It measured the summing-node
  switches and the OTA's rst devices against the boosted reset line, but their gate is the plain
  level (the integrator's rstl): the stress figure could name a device that never sees it, and
  the folding-node short was missing. Fix: each device against its own gate (benches/switches.sp).
  With it, the one crossing miss left is real: at ff, 1.08 V, 105 C the output short's gate
  (1.295 V) faces an integrator output at 0.07 V after the deck's 1.1 V step, 1.227 V against
  1.18 V (signoff/pending, crossings).
- **Rows on the comparator and clock benches could not be judged.** Their decks feed the cells
  from {vddd} only, and signoff requires a deck to use {vdd} unless the row says why not (CI run).
  Fix: those rows state that the blocks run on vddd, which every corner sets equal to vdd.
- **A conversion costs about 10 CPU-minutes, not the plan's 3 (DR-9).** ngspice's rusage on the
  whole channel: 90% of the time is device evaluation of the PSP transistors (8.7 us an
  evaluation, 3.7 iterations a time point, 300 time points a clock cycle); KLU, bypass, trtol
  and a larger maximum step change nothing, trap integration saves a fifth. Fixes so far: a time
  step of at most 1 ns (was 0.1 ns), reltol 1e-3, a lean clock generator (640 to 494 devices),
  conversions and trim transients run side by side, and the start-up idle moved to its own
  bench. The CI time this leaves is recorded in the README's results.

- **Benches read each other's runs and ran several ngspice at once (R4-4, R4-10).** A store
  under build/ let a deck run once a build and be read back by other benches (191 read back
  against 139 run in the CI run of 1882ffe), and the residue, channel and model benches and the
  model's block runs started their decks side by side, while signoff gives each bench one core.
  Fix: no store; each bench runs its own decks one after another: the channel its own trim search
  with the residue bench's functions, the trim bench its own block runs at each seed, the model
  bench its own (the trim's set is the corner's at 1.2 V, 27 C). The channel bench is listed
  first so it starts first.
- **A residue transient costs 3 CPU-minutes on a quiet machine and up to 10 on a loaded one.**
  Decks with the same time points (10,190 to 10,480) took 2.6 to 3.0 CPU-minutes at tt with
  little else running and 7.0 to 8.2 while five to nine other ngspice ran, 3.9 to 10.6 at
  ss_cold (dev runs on commit 41d61ca): the CPU time of a point grows with the load, so CI, with
  every core busy, sees the upper figures. The idle before cycle 0 costs 0.96 CPU-minute of 7.0
  at tt (loaded). Starting cycle 0 at 0.8 us instead of 1.0 us moved the held v2 at ss_cold by -43 uV
  and V_cs1 by -57 uV (0.3130 V, the first input) for about 5% less time; not applied, since the
  start-up bench has the common modes ready only at 0.80 us there. Ending the transient 0.4 of a
  cycle earlier (just after p1 of cycle 33) moved nothing (Gsh at tt 1.18329 both ways).
- **The conversions ran at the truncation control the logic forces (R3-7).** The XSPICE devices
  set trtol to 1; `set xtrtol=4` before the run restores a looser control. On two back-to-back
  conversions at tt (138 cycles, schematic cells) it took 14.4 CPU-minutes against 25.0, with the
  codes 10751 and 5121 against 10752 and 5121 (dev runs with a scratch script on commit 5b0ff37,
  both on a loaded machine). The channel bench's conversions take it (rows of 16 LSB, 4% and 12
  LSB); the trim search, the residue bench and the model's block runs keep the default, since at
  xtrtol 2 the first channel's held residue moved by 0.17%.
- **Listing the channel bench first did not start it first (R4-10).** In the clean-clone run of
  commit 0b2e717 signoff started the residue bench's runs (its nominal corners and seeds, eight at
  once on eight cores) before any other bench: it orders the runs by the rows of the locked
  limits, where the residue rows stand first, not by the order of the [[bench]] entries. The
  channel's four runs, the longest single runs, then start only when the residue runs leave the
  pool. Not mended: the order of the locked rows is not the project's to change.

## The model, the tester trim and the residue fit

- **The residue fit amplified a millivolt into most of a percent.** At ss_cold the three-input
  fit on [1, x, N1] read +0.84% (CI run of 5f7c49d), while nine inputs by least squares on the
  same netlists read +0.19% (dev runs). Cause: each transient's step-1 residue departs from the
  plane [1, x, N1] by up to 1.5 mV at ss_cold, in INT2's held v2 already, so it comes from step 1
  and not from the S/H or the step-2 mux; and x and N1 are nearly collinear over the inputs'
  narrow span, so three inputs turn one mV into up to 0.85% of gain. A less sensitive set
  (0.2370, 0.2395, 0.2420) read +0.87% at ss_cold after trim and was collinear at seed 2 (comparator
  offsets move N1's jumps by far more than the 0.002 Vref it was chosen for); six inputs would
  cost about 11 minutes of CI. Not fixed: three attempts in doc/attempts/residue.md; the row is
  on signoff/pending.
- **A mismatch seed's OTA offset read as reset memory.** The model's block runs took the reset
  deck's leftover, scaled to the 0.55 V state, as the fraction the reset keeps; at a seed that
  leftover is mostly the OTA's offset held through the reset (0.7 mV of v1, 0.13% of the state),
  which is no memory of the last conversion. With it the model's conversions carried about a
  code of false memory and the tester trim's estimate of e was 0.5% off at seed 8 (dev run).
  Fix: the block runs take the reset deck with states of both signs, the leftovers signed; their
  mean is the fraction (5e-6 at seed 8), their half difference the offset, set apart.
- **The plan's reset bound nearly used up the DNL budget in the model.** With the design values'
  leftover at R3-8's bound (0.25 mV of v1 from 0.55 V), the model's DNL at tt was +0.88 LSB
  against 0.9. The reset deck measures about 0.1 uV left (0.00002%), and the model now takes the
  measured fraction from the block runs (DNL +-0.53 to 0.59 LSB, dev runs at tt and ss_cold).
- **The settling deck's operating point stopped the model's block runs.** ngspice warns of a
  singular matrix at the OTA's Miller node before it finds the operating point by its transient
  fallback; signoff accepts that for the settling bench, the block-run copy voided the run.
  Fix: a deck may name the warnings it tolerates (`* tolerate:`); the block-run copies of the
  settling, reset and noise decks tolerate that one.
- **Model runs in Icarus read "\r" as r, refused inout arguments and took "1.5x" for 1.5.**
  Fixes in the model's parameter reader: whitespace by character code, the random generator's
  state in the module, a hand-written number check.
- **The tester trim's levels lost their |n2| on a part with an offset.** Levels chosen from the
  ideal arithmetic alone sit on spots of large |v2| only 0.1 to 0.5 mV wide, which a 0.5 to 2 mV
  input offset moves off. Fix: a scan pass fits the offset and gain first and the levels are
  placed on the ideal at that offset and gain. Least squares of D on n2 was biased by noise
  (noise moves n2 and D alike): the mean n2 of a level's other conversions stands in for its own
  (an instrumental variable). Step 2's quantisation left +0.15 to +0.28% of bias at those levels:
  the same fit on the ideal arithmetic at the measured offset, gain and noise is subtracted.
  With 12 repeats a level e scattered by 0.16% and 2 of 80 synthetic seeds were two steps off;
  24 repeats give 0.11%. DR-4's half step in 95% of seeds is still not reached (about 89%).
- **A seed's S/H offset read as S/H gain.** The S/H's gain at each code came from one held input
  of 0.3 V; at a mismatch seed the S/H's OTA offset (up to 3.4 mV, dev runs) moved that one-sided
  gain by up to 1%, so the model's seeds spread over best codes 3 to 11 where the transistor
  residue bench's seeds sit within -0.36 to +0.15% before trim. The trim bench then missed by 2
  to 3 steps at four seeds (dev run). Fix: the model's block runs take the S/H with held inputs
  of both signs and the half difference; with that and the seed's own comparator offset (the
  comp deck at the seed, not the 3-sigma bound that DR-3 asks of the DNL) every seed's code is
  within one step (dev run). The residue bench's chooser keeps the one-sided deck: it uses only
  ratios of gains, in which the offset nearly cancels.
- **The flow took 18 minutes against the 15 it has with the logic bench.** Detailed routing alone
  took 12 minutes from 1,087 violations at 35% utilisation. Fix: ABC's area script (the clock is
  slow) and 50% utilisation: 18,129 um2, the whole flow 8.6 to 9.2 minutes alone (25 minutes
  beside a whole signoff run, which it shares the cores with).
- **The flow's reports read zero.** sta's worst-slack call returns seconds (the reports printed
  0.0000 ns), OpenROAD 26Q2 has no cmd_corner for the power, and bash's `times` in a pipeline runs
  in a subshell (CPU 0). Fixes: the slack converted to the user's unit, the power from
  report_power's Total row, `times` in the script's own shell.
- **Icarus refused string methods on substr() results and "\r" in names.** Fixes: a local string
  first; whitespace by character code.
- **The whole run grew to 96 minutes against the plan's 85 (dev run).** The channel's conversions
  (single transients of 14 to 30 CPU-minutes) start only after the residue bench's 14 runs leave
  the pool, so they end the run; the planted model fault repeats every block run at four
  corners (16 minutes). Mends: the model's block runs now run beside each bench's transistor
  runs, and the corner and trim sets side by side; the CI run of the submitted commit measures
  the result (doc/ci-tally.md; signoff/pending, ci_time).

- **Model parameters that moved with the corner were fixed or read from the cells' text (R4-5).**
  The OTA's clip was a fixed 1.0 V, INT2's slew rate was INT1's and its time constant an upper
  bound from one small step, and a1, a2 and the feed-forward weights came from capacitor sizes
  parsed out of cells/ and simulated alone. Fixes: the clip is the output the ota_dc servo
  reaches when asked for +-1.6 V (1.294 V differential at ff_hot, dev run `signoff sim
  signoff/klastep.toml model --corner ff_hot` on commit 5190174); the settling deck gives INT2 a
  0.675 V step of its own (46.3 ns to 0.05%, 17.1 ns to 10% at ss_hot), and each integrator's slew
  rate and time constant come from its own pair of steps; benches/ratios.sp transfers charge
  through the real sampler, int2_in and ffsum cells (two opposite inputs, their difference, so
  injection cancels): a1 0.49886, a2 0.49789 at tt, and feed-forward weights 0.2306, 0.4611,
  0.2307, 92% of the capacitor ratios' 0.25, 0.5, 0.25, the rest lost to the sum node's own and
  the comparator's capacitance, which the sizes alone did not see (dev runs at tt and ss_cold).
- **The settling deck stepped at 0.05 ns.** ngspice takes the step as the largest time step too,
  so its 1.86 us took 37,000 points. At 0.2 ns the settling times moved by 0.03 ns at most (INT1
  30.557 to 30.532 ns at ss_hot) at a quarter of the time; the model's block runs, which repeat
  the deck at every corner and seed, gain as much.
- **Open: the model's residue agreement is missed at three corners since the DAC's mend.** The
  transistor residue gain at code 8 moved by +0.26% at ss_cold and +0.18% at ss_hot with INT1's
  DAC path's mend (clean-clone CI run of commit ba55521 against that of
  7d701a8); model_residue_agreement reads 0.203 / 0.241 / 0.221% at ss_cold / ss_hot / ff_hot
  against 0.2 (tt 0.128). The model takes INT1's settling from the integrators-alone deck; what
  else it leaves out is not yet found (signoff/pending).
