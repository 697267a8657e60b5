"""Trim bench: the tester procedure's code on the model against the model's exhaustive best.

For the seed (SIGNOFF_SEED) the model's parameters come from model.extract.trim_params; the
procedure's two passes convert on the model through model.run.convert with noise on, at the
tester's 1.2 V, 27 C and code 8; its code is compared with the exhaustive best, the code of least
|e| when every code 0..15 converts EXH_LEVELS levels with noise off and the same fit measures e.
Prints code_err_steps e_est_pct e_best_pct trim_code cpu_minutes, e_within_half_step (1 when the
estimate lies within half a design step of the exhaustive figure at code 8, DR-4) and a few more
figures; writes
the trim record to $SIGNOFF_DIR/trim_record.json.

--synthetic runs the same on the ideal arithmetic with drawn errors in place of the model (a
development check of the bench itself, never what signoff runs).
"""
from __future__ import annotations

import argparse
import math
import os
import random
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from klastep import ideal  # noqa: E402
from klastep.trim import (CODES, NOMINAL_CODE, REPEATS, TrimError, design_gain,  # noqa: E402
                          estimate, pick_levels, repeat, scan_levels, tester_trim, trim_record)

TRIM_STEP_REL = design_gain(9) / design_gain(8) - 1     # one code step, relative (0.40%)
EXH_LEVELS = 512         # levels of the exhaustive search, one conversion each at every code
EXH_SPAN = 0.7


class BenchError(RuntimeError):
    """A model run that failed, or data the procedure refused."""


def exhaustive_levels() -> list[float]:
    return [round(-EXH_SPAN + 2 * EXH_SPAN * (j + 0.5) / EXH_LEVELS, 6)
            for j in range(EXH_LEVELS)]


@dataclass
class SynthConv:
    x: float
    n1: int
    n2: int
    code: int
    ovr: bool


class SyntheticChannel:
    """The ideal arithmetic with one part's errors drawn from the seed: residue gain error at
    code 8 (uniform within +-1.5%), S/H gain at each code from 4 fF units with 1% mismatch,
    comparator offset, input offset and gain, and input noise (Vref rms) when noise is on."""

    def __init__(self, seed: int, noise_vref: float = 36e-6 / ideal.VREF):
        r = random.Random(1000 + seed)
        self.err8 = r.uniform(-0.015, 0.015)
        units = [4.0 * (1 + 0.01 * r.gauss(0, 1)) for _ in range(4)]
        ct = [145.0 + sum(u * 2 ** b for b, u in enumerate(units) if k >> b & 1)
              for k in range(CODES)]
        self.sh = [1 + c / 1000.0 for c in ct]
        self.comp = r.gauss(0, 0.009)
        self.offset = r.gauss(0, 0.002)
        self.gain = r.gauss(0, 0.003)
        self.noise_vref = noise_vref

    def err(self, code: int) -> float:
        return (1 + self.err8) * self.sh[code] / self.sh[NOMINAL_CODE] - 1

    def __call__(self, params, xs, *, trim: int = 8, seed: int = 1, noise: bool = False,
                 workdir: Path | None = None):
        r = random.Random(seed * 7919 + trim + len(xs))
        g = ideal.G_IDEAL * (1 + self.err(trim))
        out = []
        for x in xs:
            xi = x * (1 + self.gain) + self.offset
            if noise:
                xi += r.gauss(0, self.noise_vref)
            s1 = ideal.run_step(xi, self.comp)
            s2 = ideal.run_step(g * s1.v2, self.comp)
            code, ovr = ideal.word(s1.n, s2.n)
            out.append(SynthConv(x, s1.n, s2.n, code, ovr))
        return out


def cpu_minutes() -> float:
    """CPU time of this process and of every model run it waited for, in minutes."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime) / 60


def model_backend(workdir: Path):
    """The model's parameters for the seed and its convert function; refuses to run without
    them."""
    try:
        from model.extract import trim_params
        from model.run import convert
    except ImportError as e:
        raise BenchError(f"the model is not there: {e}") from e
    try:
        params = Path(trim_params(workdir))
    except OSError as e:
        raise BenchError(f"no model parameters for the seed: {e}") from e
    if not params.is_file():
        raise BenchError(f"model parameters {params} missing")
    return params, convert


def run(convert, params, seed: int, workdir: Path, corner: str) -> dict:
    """The procedure's two passes with noise on, then the exhaustive search with noise off."""
    def conv(xs, code, noise):
        try:
            return convert(params, xs, trim=code, seed=seed, noise=noise, workdir=workdir)
        except TrimError:
            raise
        except Exception as e:                 # the model's own error: its message is the cause
            raise BenchError(f"model run at code {code} failed: {e}") from e

    scan = conv(scan_levels(), NOMINAL_CODE, True)
    levels = pick_levels(scan)
    reps = conv(repeat(levels, REPEATS), NOMINAL_CODE, True)
    t = tester_trim(scan, reps)
    (workdir / "trim_record.json").write_text(
        trim_record(t, corner=corner, seed=seed, scan_levels_vref=scan_levels()) + "\n")

    exh = exhaustive_levels()
    errs = [estimate(conv(exh, k, False), noise_free=True).err for k in range(CODES)]
    best = min(range(CODES), key=lambda k: abs(errs[k]))
    return {"trim_code": t.code, "best_code": best, "code_err_steps": abs(t.code - best),
            "e_est_pct": 100 * t.err_before, "e_ref_exhaustive_pct": 100 * errs[NOMINAL_CODE],
            "e_est_err_pct": 100 * (t.err_before - errs[NOMINAL_CODE]),
            # DR-4: the estimate within half a design step of the exhaustive figure, 1 or 0
            "e_within_half_step": int(abs(t.err_before - errs[NOMINAL_CODE])
                                      <= 0.5 * TRIM_STEP_REL),
            "e_best_pct": 100 * errs[best], "e_trimmed_pct": 100 * errs[t.code],
            "e_predicted_pct": 100 * t.err_after, "noise_uv": 1e6 * ideal.VREF * t.estimate.noise,
            "leverage_counts": t.estimate.leverage, "conversions": len(scan) + len(reps),
            "errs": errs}


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--synthetic", action="store_true",
                    help="the ideal arithmetic with drawn errors in place of the model")
    ap.add_argument("--seed", type=int, help="seed when not run by signoff")
    args = ap.parse_args()
    start = time.monotonic()
    seed_s = os.environ.get("SIGNOFF_SEED", "") if args.seed is None else str(args.seed)
    try:
        seed = int(seed_s)
    except ValueError:
        print(f"bench error: no integer seed (SIGNOFF_SEED {seed_s!r}, or --seed)",
              file=sys.stderr)
        return 1
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "trim" / f"seed{seed}")
    workdir.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        if args.synthetic:
            chan = SyntheticChannel(seed)
            params, convert = None, chan
            print(f"# synthetic part: e(8) {chan.err8 * 100:+.3f}%, comparator offset "
                  f"{chan.comp:+.4f}, input offset {chan.offset:+.5f} Vref, gain "
                  f"{chan.gain * 100:+.3f}%", file=sys.stderr)
        else:
            params, convert = model_backend(workdir)
        figs = run(convert, params, seed, workdir, corner)
    except (BenchError, TrimError) as e:
        print(f"bench error: {e}", file=sys.stderr)
        return 1
    errs = figs.pop("errs")
    print("# exhaustive e by code, %: " + " ".join(f"{v * 100:+.3f}" for v in errs),
          file=sys.stderr)
    for k, v in figs.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    if any(isinstance(v, float) and not math.isfinite(v) for v in figs.values()):
        print("bench error: a figure is not finite", file=sys.stderr)
        return 1
    print(f"bench_minutes = {(time.monotonic() - start) / 60:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
