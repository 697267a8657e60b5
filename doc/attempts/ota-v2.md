# OTA second pass (common mode and noise): attempt 1, applied

What the first OTA misses: its output common mode rests up to +45 mV from vcm at ff_hot
(-13 mV ss_cold, +16 mV ss_hot) against the 20 mV band of the `startup` row, because the CMFB's
reference vbcm is a copy of vbn while the OTA's current balance moves with the corner; and INT1's
OTA noise (ota1_uv, 46 uV at tt in the noise bench) is far over the plan's 12 uV.

What was tried (doc/attempts/ota-v2.patch, against the cells as committed with it):
- bias: vbcm from a quarter-scale replica of one half of the OTA's first stage, its input at
  vcmi, fed back onto its own CM-pair gate, held within about -40/+25 mV of its working point;
  vcmi decoupling 10 pF. ota.spice and bias.spice then belong together.
- ota: input pair 73 uA (was 48), CM tail 35 uA, folding 33 uA, second stage 7.5u/0.35u at
  114 uA, Cc 1.18 pF with 2.4 kOhm nulling; cascode bias branches halved.
- resh: flip switch 16u/32u (pm_sh at ss_cold).
- benches: the ideal CM sources of ota_dc, stability and noise clamp vbcm to 0.1-0.5 V (else
  their operating point fails); settling starts its outputs at vcm.

What the block benches gave (`signoff sim` of ota_dc, stability, settling, noise at each corner,
schematic): output CM error 0.5 / 1.2 / 1.7 / 1.0 mV at tt / ss_cold / ss_hot / ff_hot; every
locked OTA row still met (gain 74.6 / 76.2 / 71.2 / 69.9 dB; worst phase margin 62.4 deg (CM,
ff_hot); int2 settling 42.7 ns at ss_hot); ota1_uv 34.4 / 30.3 / 36.3 / 39.6 uV and input_uv
41.7 / 36.3 / 44.1 / 48.4 uV: better by a quarter, still over 12 uV and the 35 uV stretch row.
OTA power 0.488 mW at tt (budget 0.5), bias 0.11 mW (budget 0.05). A mismatch run of ota_dc
(10 seeds, tt) gave a CM error sigma of 15.7 mV.

Why it is not applied: it came after the first channel's clean-clone CI run had started, and the
whole channel, the residue path and the start-up have not run with it. Next: apply, run the
channel, residue and startup benches at every corner, then CI.

Applied since, by hand on the OTA with its reset input (cells/ota.spice, cells/bias.spice), with
a second reset device on the folding nodes; the resh flip switch became a boosted switch instead
(cells/resh.spice). Figures of the applied cells: doc/design-notes.md ("OTA, CMFB, bias").
