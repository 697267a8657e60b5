"""Model parameters from short block runs at the corner and seed ("Klastep architecture", "Model,
trim and product code").

Each run is one of the project's block decks, or a short deck made here, on the corner's models
and leaf cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST). Decks that another bench of the same build
also runs (the S/H's gain at every trim code, the residue bench's) go through the shared runs of
benches/klastep_tb.py, so they are simulated once. The runs:

  ota_swing  the OTA's differential DC gain at output swings 0, +-0.2, +-0.4, +-0.6 V
             (benches/ota_dc.sp's servo, one operating point and one AC point each)
  settling   benches/settling.sp: INT1 and INT2 settling of a 0.3 V step, INT1's full-scale
             0.675 V step and its time to 10 %; slew rate and linear time constant from them
  reset      benches/reset.sp: the fraction of v1 and v2 that each reset leaves (R3-8)
  noise      benches/noise.sp and its post script: the input-referred noise of a conversion
             split into kT/C (Cs1, Cs2) and OTA (INT1, INT2) parts; the integrator gains
  sh         the residue bench's S/H deck: the S/H's gain at each of the 16 trim codes
  caps       an AC deck of the channel's capacitor instances (sizes read from cells/), each
             with the seed's mismatch draw: the capacitor ratios a1, a2 and the feed-forward
             weights
  comp       the comparator offset: 3 sigma of the comparator's offset row (DR-3), taken from
             that row's bound in signoff/klastep.toml (2.5 mV), since a sigma needs the ten
             seeds of that row and not one run

`blocks(c)` runs them and returns their figures; `model_params(blocks)` turns them into the
model's parameters (names of model/design.params); `corner_params(workdir)` and
`trim_params(workdir)` write the parameter file of signoff's corner and seed, and of 1.2 V,
27 C with the corner's process and seed (the tester trim's condition).
"""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from klastep_tb import (BenchError, Corner, corner_from_env, run_parallel)  # noqa: E402
import residue  # noqa: E402

SWINGS = (0.0, 0.2, -0.2, 0.4, -0.4, 0.6, -0.6)   # differential output, V
SETTLE_TOL = 5e-4                                  # the settling deck's 0.05 %
T_PHASE_NS = 46.0                                  # the integrating phase (p2) the frame gives


def _tag(v: float) -> str:
    return ("m" if v < 0 else "p") + f"{abs(v) * 1000:03.0f}"


def ota_swing_deck(c: Corner) -> str:
    """The OTA's gain at each output swing: ota_dc's DC servo set to each target in turn."""
    src = (ROOT / "benches" / "ota_dc.sp").read_text()
    body = src.split(".control")[0].split("\n", 1)[1]
    ctl = []
    for v in SWINGS:
        t = _tag(v)
        ctl += [f"alter vtgt dc={v}", "op", f"let vd_{t} = v(outp) - v(outn)",
                f"set vd_{t} = \"$&vd_{t}\"", "ac lin 1 10 10",
                f"let g_{t} = db(v(outp) - v(outn))", f"set g_{t} = \"$&g_{t}\""]
    for v in SWINGS:
        t = _tag(v)
        ctl += [f"let gain_db_{t} = $g_{t}", f"let vd_{t} = $vd_{t}", f"print gain_db_{t} vd_{t}"]
    return ("Klastep model extraction: OTA gain against output swing\n"
            f".include {c.header}\n.include {c.netlist}\n{body}"
            ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n")


def block_deck(c: Corner, bench: str) -> str:
    """A plain deck of benches/ on the corner's models and cells, as signoff runs it: its cells
    included from the repository, the corner's header and leaf cells first."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    out = [lines[0], f".include {c.header}", f".include {c.netlist}",
           # signoff runs these decks whole and accepts an operating point that ngspice finds
           # by its transient fallback after a singular matrix (settling); so does this copy
           r"* tolerate: \s*Warning: singular matrix"]
    for ln in lines[1:]:
        m = re.match(r"^\.include\s+(cells/\S+)", ln)
        out.append(f".include {ROOT / m.group(1)}" if m else ln)
    return "\n".join(out) + "\n"


CAP_CELLS = {                   # instance: (cell file, instance name, what it is)
    "cs1": ("sampler", "XCSP"), "cs1n": ("sampler", "XCSN"),
    "cs2": ("int2_in", "XCSP"), "cs2n": ("int2_in", "XCSN"),
    "ffx": ("ffsum", "XCXP"), "ffa": ("ffsum", "XCAP"), "ffb": ("ffsum", "XCBP"),
    "ffv": ("ffsum", "XCVP"),
}
CI_PF = {"ci1": 3.0, "ci2": 0.8}  # the integrators' Ci, set by the modulator's instances


def _cap_size(cell: str, inst: str) -> tuple[str, str]:
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    m = re.search(rf"^{inst}\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text, re.M)
    if not m:
        raise BenchError(f"extract: no cap_cmim {inst} in cells/{cell}.spice")
    return m.group(1), m.group(2)


def _modulator_ci() -> dict:
    """Ci of INT1 and INT2 from the modulator's integrator instances (ci=...)."""
    text = (ROOT / "cells" / "modulator.spice").read_text()
    found = re.findall(r"^XINT(\d)\s.*\bci=(\S+)", text, re.M | re.I)
    ci = {f"ci{k}": float(v.rstrip("pP")) for k, v in found if v.lower().endswith("p")}
    if set(ci) != {"ci1", "ci2"}:
        raise BenchError("extract: the modulator's XINT1/XINT2 ci= values are not found")
    return ci


def caps_deck(c: Corner) -> str:
    """Each capacitor instance alone from a 1 V AC source at 1 MHz: C = |I| / (2 pi f)."""
    lines = ["Klastep model extraction: capacitor instances with their mismatch draw",
             f".include {c.header}"]
    names = []
    for key, (cell, inst) in CAP_CELLS.items():
        w, l = _cap_size(cell, inst)
        lines += [f"V{key} n{key} 0 dc 0 ac 1", f"X{key} n{key} 0 cap_cmim w={w} l={l}"]
        names.append(key)
    for key, pf in _modulator_ci().items():
        side = f"{{sqrt({pf}e-12/1.5e-3)}}"          # as cells/integrator.spice sizes Ci
        lines += [f"V{key} n{key} 0 dc 0 ac 1", f"X{key} n{key} 0 cap_cmim w={side} l={side}"]
        names.append(key)
    ctl = ["ac lin 1 1meg 1meg"]
    for k in names:
        ctl += [f"let c_{k}_pf = abs(i(V{k}))/(2*pi*1e6)*1e12", f"print c_{k}_pf"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"


def _noise_parts(c: Corner, figs: dict) -> dict:
    """The noise bench's post script on the noise deck's figures."""
    d = c.workdir / "noise_post"
    d.mkdir(parents=True, exist_ok=True)
    (d / "run.log").write_text("".join(f"{k} = {v}\n" for k, v in figs.items()))
    env = dict(os.environ, SIGNOFF_DIR=str(d), SIGNOFF_TEMP=str(c.temp))
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_post.py")], env=env,
                       capture_output=True, text=True, timeout=120)
    if p.returncode:
        raise BenchError(f"extract: noise post script failed: {p.stderr.strip()}")
    out = {}
    for ln in p.stdout.splitlines():
        m = re.match(r"^(\w+) = ([-+0-9.eE]+)$", ln.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    for k in ("cs1_uv", "cs2_uv", "ota1_uv", "ota2_uv", "input_uv"):
        if k not in out:
            raise BenchError(f"extract: the noise post script printed no {k}")
    return out


def comp_offset_3sigma_mv() -> float:
    cfg = tomllib.loads((ROOT / "signoff" / "klastep.toml").read_text())
    for row in cfg.get("spec", []):
        if row.get("name") == "comp_offset_sigma":
            return 3.0 * float(row["max"])
    raise BenchError("extract: signoff/klastep.toml has no comp_offset_sigma row")


def slew_tau(t_small_ns: float, v_small: float, t_fs_ns: float, t90_ns: float, v_fs: float):
    """Slew rate (V/ns) and linear time constant (ns) of a single-pole amplifier that slews
    while its error exceeds SR tau, then settles linearly: the full-scale step's time to 10 %
    gives the slew rate (it is slewing there), the small step's time to 0.05 % the time
    constant, t = (v - SR tau) / SR + tau ln(SR tau / (0.0005 v)) solved for tau."""
    sr = 0.9 * v_fs / t90_ns
    lo, hi = 1e-3, t_small_ns
    for _ in range(100):                       # bisection on tau, the time rises with it
        tau = 0.5 * (lo + hi)
        vl = min(sr * tau, v_small)
        t = (v_small - vl) / sr + tau * math.log(vl / (SETTLE_TOL * v_small))
        lo, hi = (tau, hi) if t < t_small_ns else (lo, tau)
    return sr, 0.5 * (lo + hi)


def blocks(c: Corner) -> dict:
    """Run the block decks at corner c (its vdd and temp) and return their figures."""
    sh_name, sh_deck = residue.sh_job(c, c.vdd, c.temp, "model_sh")
    jobs = [("model_ota_swing", ota_swing_deck(c)), ("model_settling", block_deck(c, "settling")),
            ("model_reset", block_deck(c, "reset")), ("model_noise", block_deck(c, "noise")),
            ("model_caps", caps_deck(c)), (sh_name, sh_deck)]
    f_ota, f_set, f_rst, f_noise, f_caps, f_sh = run_parallel(c, jobs, shared=True)
    out = {"corner": c.name, "process": c.process, "seed": c.seed, "vdd": c.vdd, "temp": c.temp}
    for v in SWINGS:
        t = _tag(v)
        if abs(f_ota[f"vd_{t}"] - v) > 0.01:
            raise BenchError(f"extract: the OTA servo missed the {v:+.1f} V swing")
        out[f"ota_gain_db_{t}"] = f_ota[f"gain_db_{t}"]
    sr1, tau1 = slew_tau(f_set["int1_ns"], 0.3, f_set["int1_fs_ns"], f_set["int1_fs_90_ns"],
                         0.675)
    out.update(int1_ns=f_set["int1_ns"], int2_ns=f_set["int2_ns"], int1_fs_ns=f_set["int1_fs_ns"],
               int1_slew_v_per_ns=sr1, int1_tau_ns=tau1,
               # INT2 has one step: its time is taken as linear settling alone (an upper bound
               # on tau), with INT1's slew rate scaled by the load it drives (0.1 against 0.6 pF)
               int2_tau_ns=f_set["int2_ns"] / math.log(1 / SETTLE_TOL),
               int2_slew_v_per_ns=sr1 * 0.6 / 0.1 * CI_PF["ci1"] / CI_PF["ci2"] / 3.75)
    for k in ("v1_left_step1_mv", "v2_left_step1_mv", "v1_left_step2_mv", "v2_left_step2_mv"):
        out[k.replace("_mv", "_frac")] = f_rst[k] / 550.0
    out.update(_noise_parts(c, f_noise))
    out["gain1"], out["gain2"] = f_noise["gain1"], f_noise["gain2"]
    for k in list(CAP_CELLS) + list(CI_PF):
        out[f"c_{k}_pf"] = f_caps[f"c_{k}_pf"]
    out["sh_gains"] = residue.sh_gains(f_sh)
    out["comp_offset_mv"] = comp_offset_3sigma_mv()
    return out


def model_params(b: dict) -> dict:
    """The model's parameters (model/design.params' names) from the block figures."""
    raise NotImplementedError("mapped once the model's parameter names are fixed")


def write_params(path: Path, params: dict, b: dict) -> Path:
    lines = [f"# Klastep model parameters at {b['corner']} (process {b['process']}, seed "
             f"{b['seed'] or 'none'}, {b['vdd']} V, {b['temp']} C); generated by model/extract.py "
             "from the block runs"]
    lines += [f"{k} {v:.9g}" for k, v in params.items()]
    path.write_text("\n".join(lines) + "\n")
    (path.with_suffix(".blocks.json")).write_text(json.dumps(b, indent=1) + "\n")
    return path


def corner_params(workdir: Path, c: Corner | None = None) -> Path:
    """Parameter file of signoff's corner and seed."""
    c = c or corner_from_env()
    c = replace(c, workdir=Path(workdir))
    b = blocks(c)
    return write_params(Path(workdir) / "model_corner.params", model_params(b), b)


def trim_params(workdir: Path, c: Corner | None = None) -> Path:
    """Parameter file at 1.2 V, 27 C with the corner's process and seed (the tester trim)."""
    c = c or corner_from_env()
    c = replace(c, workdir=Path(workdir), vdd=1.2, vddd=1.2, temp=27.0)
    b = blocks(c)
    return write_params(Path(workdir) / "model_trim.params", model_params(b), b)
