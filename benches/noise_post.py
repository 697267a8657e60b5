"""Post script of the noise bench: the input-referred noise of one conversion and its parts."""
import math
import os
import re
import sys
from pathlib import Path

K = 1.380649e-23
W = list(range(29, 0, -1))
W_STEP1 = sum(w * w for w in W) / sum(W) ** 2            # 0.0452
W_INT2 = 30 * (0.5 / 108.75) ** 2                         # 30 cycles, 0.5 into v2, /108.75 to x

run = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
if not run.is_file():
    sys.exit("noise_post: run.log is missing")
figs = {}
for line in run.read_text().splitlines():
    m = re.match(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
    if m:
        figs[m.group(1)] = float(m.group(2))
need = ["cs1_pf", "cs2_pf", "ota1_sum_uv", "ota2_sum_uv"]
missing = [k for k in need if k not in figs]
if missing:
    sys.exit(f"noise_post: the deck printed no {', '.join(missing)}")
t = float(os.environ["SIGNOFF_TEMP"]) + 273.15
cs1, cs2 = figs["cs1_pf"] * 1e-12, figs["cs2_pf"] * 1e-12
# uV rms, input-referred: kT/C of Cs1 and Cs2 (4 kT/C a sample) and the noise of INT1's and INT2's
# OTAs at their summing nodes, each weighted as the step weights it (Cs1: sum w^2/(sum w)^2; Cs2
# and INT2: 0.5 into v2 and 1/108.75 to x, 30 cycles); input_uv is their root sum of squares
var = {
    "cs1": 4 * K * t / cs1 * W_STEP1,
    "cs2": 4 * K * t / cs2 * W_INT2,
    "ota1": (figs["ota1_sum_uv"] * 1e-6) ** 2 * W_STEP1,
    "ota2": (figs["ota2_sum_uv"] * 1e-6) ** 2 * W_INT2,
}
for k, v in var.items():
    print(f"{k}_uv = {math.sqrt(v) * 1e6:.3f}")
print(f"input_uv = {math.sqrt(sum(var.values())) * 1e6:.3f}")
