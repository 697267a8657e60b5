"""Model parameters from short block runs at the corner and seed ("Klastep architecture", "Model,
trim and product code").

Each run is one of the project's block decks, or a short deck made here, on the corner's models
and leaf cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), run one after another by the bench that
calls it. The runs:

  ota_swing  the OTA's differential DC gain at output swings 0, +-0.2, +-0.4, +-0.6, +-0.8 V
             (benches/ota_dc.sp's servo, one operating point and one AC point each), and its clip
             (the output the servo reaches when asked for +-1.6 V)
  settling   benches/int_step.sp: INT1 and INT2 settling of a 0.3 V step, and of the full-scale
             0.675 V step with its time to 10 %; each integrator's slew rate and linear time
             constant from them
  reset      benches/reset.sp, from states of both signs: the fraction of v1 and v2 that each
             reset leaves (R3-8), an offset held through it set apart
  noise      benches/noise.sp and its post script: the input-referred noise of a conversion
             split into kT/C (Cs1, Cs2) and OTA (INT1, INT2) parts; the integrator gains
  sh         the residue bench's S/H deck, with its held input of each sign: the S/H's gain at
             each of the 16 trim codes, its offset set apart
  ratios     benches/ratios.sp: a1, a2 and the feed-forward weights from charge transfers
             through the sampler, int2_in and ffsum cells into the integrators and the
             comparator's input (the deck's own mismatch draw at a seed)
  comp       the comparator offset: at a mismatch seed the seed's own, from benches/comp.sp;
             without a seed 3 sigma of the comparator's offset row (DR-3), taken from that
             row's bound in signoff/klastep.toml (2.5 mV), since a sigma needs the ten seeds of
             that row and not one run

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

from klastep_tb import BenchError, Corner, corner_from_env, run_deck  # noqa: E402

SWINGS = (0.0, 0.2, -0.2, 0.4, -0.4, 0.6, -0.6, 0.8, -0.8)   # differential output, V
CLIP_TARGET = 1.6        # a servo target beyond the OTA's reach: the output it reaches is its clip
SETTLE_TOL = 5e-4                                  # the settling deck's 0.05 %
T_PHASE_NS = 45.0        # the integrating phase: p2 less the non-overlap gap and p2d (ns)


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
    # the clip: the servo asks for more than the OTA can give, the output stops at its clip
    for sign, t in ((1, "hi"), (-1, "lo")):
        ctl += [f"alter vtgt dc={sign * CLIP_TARGET}", "op", f"let vc_{t} = v(outp) - v(outn)",
                f"set vc_{t} = \"$&vc_{t}\""]
    for v in SWINGS:
        t = _tag(v)
        ctl += [f"let gain_db_{t} = $g_{t}", f"let vd_{t} = $vd_{t}", f"print gain_db_{t} vd_{t}"]
    ctl += ["let clip_hi_v = $vc_hi", "let clip_lo_v = $vc_lo", "print clip_hi_v clip_lo_v"]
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


def reset_decks(c: Corner) -> list:
    """The reset deck twice, its states of each sign, the leftovers printed with their sign: a
    fraction of the state keeps the state's sign, an OTA offset held through the reset does not,
    so the mean of the two (each scaled by its own state) is the fraction the model carries, and
    an offset (a mismatch seed's) is left out of it."""
    deck = block_deck(c, "reset")
    signed = deck
    for k in ("v1_a/v1_state", "v2_a/v2_state", "v1_b/v1_s2", "v2_b/v2_s2"):
        if f"550*abs({k})" not in signed:
            raise BenchError(f"extract: benches/reset.sp no longer prints 550*abs({k})")
        signed = signed.replace(f"550*abs({k})", f"550*({k})")
    flip = "Vd vd 0 pwl(0 0 1.2514u 0 1.2516u 1.1 1.9514u 1.1 1.9516u 0)"
    if flip not in signed:
        raise BenchError("extract: benches/reset.sp's input step is not the one expected")
    neg = signed.replace(flip, flip.replace(" 1.1", " -1.1"))
    return [("model_reset_pos", signed), ("model_reset_neg", neg)]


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


def at_condition(c: Corner, vdd: float, temp: float) -> Corner:
    """Corner c moved to another supply and temperature: a copy of its header with the supply
    parameters and .temp replaced, in c's folder."""
    c.workdir.mkdir(parents=True, exist_ok=True)
    text = c.header.read_text()
    for name in ("vdd", "vddd"):
        text, n = re.subn(rf"^\.param {name}=\S+$", f".param {name}={vdd}", text, flags=re.M)
        if n != 1:
            raise BenchError(f"extract: the corner's header sets {name} {n} times, not once")
    text, n = re.subn(r"^\.temp \S+$", f".temp {temp}", text, flags=re.M)
    if n != 1:
        raise BenchError(f"extract: the corner's header sets .temp {n} times, not once")
    header = c.workdir / "header_moved.spice"
    header.write_text(text)
    return replace(c, header=header, vdd=vdd, vddd=vdd, temp=temp)


def blocks(c: Corner, vdd: float | None = None, temp: float | None = None) -> dict:
    """Run the block decks for corner c, at its own supply and temperature or at vdd and temp,
    one after another, and return their figures. The S/H deck sets its own supply and
    temperature on c's header, as the residue bench's does."""
    import residue                      # here: the residue bench imports this module too
    vdd = c.vdd if vdd is None else vdd
    temp = c.temp if temp is None else temp
    sh_name, sh_deck = residue.sh_job(c, vdd, temp, "model_sh")
    sh_neg = residue.sh_job(c, vdd, temp, "model_sh_neg", vin=-residue.SH_VIN)
    if abs(vdd - c.vdd) > 1e-9 or abs(temp - c.temp) > 1e-9:
        c = at_condition(c, vdd, temp)
    jobs = [("model_ota_swing", ota_swing_deck(c)), ("model_settling", block_deck(c, "int_step")),
            *reset_decks(c), ("model_noise", block_deck(c, "noise")),
            ("model_ratios", block_deck(c, "ratios")), (sh_name, sh_deck), sh_neg]
    seeded = bool(c.seed.strip())
    if seeded:                              # the seed's own comparator
        jobs.append(("model_comp", block_deck(c, "comp")))
    figs = [run_deck(c, name, deck) for name, deck in jobs]
    f_ota, f_set, f_pos, f_neg, f_noise, f_rat, f_sh, f_shn = figs[:8]
    out = {"corner": c.name, "process": c.process, "seed": c.seed, "vdd": c.vdd, "temp": c.temp}
    for v in SWINGS:
        t = _tag(v)
        if abs(f_ota[f"vd_{t}"] - v) > 0.01:
            raise BenchError(f"extract: the OTA servo missed the {v:+.1f} V swing")
        out[f"ota_gain_db_{t}"] = f_ota[f"gain_db_{t}"]
    clip = min(f_ota["clip_hi_v"], -f_ota["clip_lo_v"])
    if not 0.6 < clip < CLIP_TARGET - 0.05:
        raise BenchError(f"extract: the OTA's clip reads {clip:.3f} V, not between the largest "
                         "swing and the servo's target")
    out["ota_clip_v"] = clip
    sr1, tau1 = slew_tau(f_set["int1_ns"], 0.3, f_set["int1_fs_ns"], f_set["int1_fs_90_ns"],
                         0.675)
    sr2, tau2 = slew_tau(f_set["int2_ns"], 0.3, f_set["int2_fs_ns"], f_set["int2_fs_90_ns"],
                         0.675)
    out.update(int1_ns=f_set["int1_ns"], int2_ns=f_set["int2_ns"], int1_fs_ns=f_set["int1_fs_ns"],
               int2_fs_ns=f_set["int2_fs_ns"], int1_slew_v_per_ns=sr1, int1_tau_ns=tau1,
               int2_slew_v_per_ns=sr2, int2_tau_ns=tau2)
    for k in ("v1_left_step1_mv", "v2_left_step1_mv", "v1_left_step2_mv", "v2_left_step2_mv"):
        out[k.replace("_mv", "_frac")] = abs(f_pos[k] + f_neg[k]) / 2 / 550.0
        # the part of opposite sign: an offset, in mV of the 0.55 V state's scale
        out[k.replace("_mv", "_offset_mv")] = (f_pos[k] - f_neg[k]) / 2
    out.update(_noise_parts(c, f_noise))
    out["gain1"], out["gain2"] = f_noise["gain1"], f_noise["gain2"]
    for k in ("a1", "a2", "ff_x", "ff_1", "ff_2"):
        out[k] = f_rat[k]
    # the S/H's gain from held inputs of both signs: its offset (a seed's OTA mismatch, up to a
    # few mV, about 1% of a one-sided gain) cancels
    out["sh_gains"] = [(p - n) / 2 for p, n in zip(residue.sh_gains(f_sh),
                                                    residue.sh_gains(f_shn))]
    out["sh_offset_mv"] = 1e3 * residue.SH_VIN * (residue.sh_gains(f_sh)[8]
                                                  + residue.sh_gains(f_shn)[8])
    # at a mismatch seed the comparator's own offset (the comp deck's flip point, which the
    # model's sum must exceed: its offset enters with the opposite sign); without a seed 3 sigma
    # of the comparator's row, as DR-3 asks of the DNL
    out["comp_offset_mv"] = -figs[8]["offset_mv"] if seeded else comp_offset_3sigma_mv()
    return out


def model_params(b: dict) -> dict:
    """The model's parameters (model/design.params' names) from the block figures. The
    mismatch draw is in the figures themselves (the seed's capacitors and S/H), so the model
    draws none of its own (every *_sigma_pct 0)."""
    p = {"vref": 0.75}
    # the ratios as the charge transfers through the input cells gave them (differential); the
    # feed-forward weights carry the sum node's own and the comparator's capacitance
    for k in ("a1", "a2", "ff_x", "ff_1", "ff_2"):
        p[k] = b[k]
    p["a1_sigma_pct"] = p["a2_sigma_pct"] = p["ff_sigma_pct"] = 0.0
    p["comp_offset_mv"] = b["comp_offset_mv"]
    for mv in (0, 200, 400, 600, 800):            # the lower of the two signs at each swing
        t = _tag(mv / 1000)
        p[f"ota_gain_db_{mv}mv"] = min(b[f"ota_gain_db_{t}"], b[f"ota_gain_db_{_tag(-mv / 1000)}"])
    p["ota_clip_v"] = b["ota_clip_v"]
    p["int1_slew_v_per_us"] = 1e3 * b["int1_slew_v_per_ns"]
    p["int1_tau_ns"] = b["int1_tau_ns"]
    p["int2_slew_v_per_us"] = 1e3 * b["int2_slew_v_per_ns"]
    p["int2_tau_ns"] = b["int2_tau_ns"]
    p["t_int_ns"] = T_PHASE_NS
    for k, g in enumerate(b["sh_gains"]):
        p[f"sh_gain_{k}"] = g
    p["sh_sigma_pct"] = 0.0
    p["rst1_v1_left"] = b["v1_left_step1_frac"]
    p["rst1_v2_left"] = b["v2_left_step1_frac"]
    p["rst2_v1_left"] = b["v1_left_step2_frac"]
    p["rst2_v2_left"] = b["v2_left_step2_frac"]
    p["noise_ktc_uv"] = math.hypot(b["cs1_uv"], b["cs2_uv"])
    p["noise_ota_uv"] = math.hypot(b["ota1_uv"], b["ota2_uv"])
    return p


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
    c = replace(c, workdir=Path(workdir) / "blocks_corner")
    b = blocks(c)
    return write_params(Path(workdir) / "model_corner.params", model_params(b), b)


def trim_params(workdir: Path, c: Corner | None = None) -> Path:
    """Parameter file at 1.2 V, 27 C with the corner's process and seed (the tester trim)."""
    c = c or corner_from_env()
    c = replace(c, workdir=Path(workdir) / "blocks_trim")
    b = blocks(c, 1.2, 27.0)
    return write_params(Path(workdir) / "model_trim.params", model_params(b), b)
