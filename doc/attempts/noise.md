# Input noise at ff_hot: three attempts

Row: noise_40uv_ff_hot (the project's own, second review R3-5): input-referred noise of one
conversion at most 40 uV at ff_hot, where the SNDR row's margin sets it. Figure: noise.input_uv
(benches/noise.sp with benches/noise_post.py: kT/C of Cs1 and Cs2, and each integrator's OTA noise
kept on its sampling capacitor). The locked noise_stretch row (35 uV) is a stretch row.

Where it stands (schematic OTA, `signoff sim signoff/klastep.toml noise --corner ff_hot
--schematic --samples 0`, 2026-12-21, cells of commit 9e1bfb9): input_uv 48.48 uV = kT/C of Cs1
26.44, Cs2 6.05, INT1's OTA 39.77, INT2's OTA 5.80. The 40 uV bound leaves INT1's OTA at most
sqrt(40^2 - 26.44^2 - 6.05^2 - 5.80^2) = 28.9 uV: 0.53 of its noise power today.

## Attempt 1: the OTA's second pass (applied)
More pair current (48 -> 73 uA), Cc in proportion (1.18 pF), folding current held to the slew
current (doc/attempts/ota-v2.md). INT1's OTA 46 -> 39.6 uV at ff_hot, input 48.4 uV. Applied;
the row is still missed.

## Attempt 2: Cc alone (not applied)
Cc 1.18 -> 1.73 pF (cap_cmim 28u -> 34u square) in cells/ota.spice, nothing else. Runs at
--schematic --samples 0: noise ff_hot input_uv 44.97 uV (INT1's OTA 35.46 uV); settling ss_hot
int1_ns 47.3, int2_ns 68.4, int1_fs_ns 56.5 ns against 45 (30.6, 42.6, 39.2 ns with 1.18 pF);
stability ff_hot every loop >= 75.6 deg. The noise power of INT1's OTA fell to 0.79 for a
bandwidth 0.68 as wide: the second stage's and the nulling resistors' share does not scale with
Cc. A shorter nulling resistor (rppd 1u x 4u, Cc 1.18 pF) raised the noise to 50.2 uV (less phase
margin, more peaking).

## Attempt 3: Cc and the pair together (not applied)
Cc 1.73 pF with the pair's tail, the pair and the folding sinks 47% wider (XMP0 106u, XMP1/2 94u,
XMN3/4 112u), so the loops keep their unity gain: noise ff_hot input_uv 43.15 uV (INT1's OTA
33.18 uV). The bias cell's replica (a quarter of one half, finger for finger) was not rescaled, so
the output common mode left its band (ota_dc at ss_cold: 530 mV of CM error) and the settling
figures of that run are void; stability ff_hot gave every loop >= 72.8 deg.

## What the attempts show
INT1's OTA noise power falls by about 0.8 for each 1.47x of Cc, with or without the gm to match;
0.53 needs Cc and the pair's gm about doubled (2.4 pF, about 150 uA of tail an OTA, +0.3 mW over
the three OTAs and twice the pair's gate capacitance on the summing nodes, which lowers the loops'
feedback factor), or a larger Cs1 (its kT/C is 26 uV of the 40) with the OTA current to drive it.
Both are a third pass of the OTA, its replica and its drawing. Not done here; the row stays on
signoff/pending with its best applied figure, 48.5 uV (48.3 uV in the CI run of commit 5f7c49d).
