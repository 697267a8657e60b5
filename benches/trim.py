"""Trim bench: the tester procedure's code on the model against the model's exhaustive best."""
from __future__ import annotations

import argparse
import math
import os
import resource
import sys
import time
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
