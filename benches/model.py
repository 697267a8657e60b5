"""Model bench: SNDR, DNL and residue gain error of the real-number model at the corner.

Parameters from model.extract at the corner (and at 1.2 V, 27 C for the trim). The trim code is
the model's exhaustive best at 1.2 V, 27 C, held at the corner: every code converts the same DC
levels of large |n2| (noise off), and D - 55680 x is regressed on [1, x, n2] with the ideal
arithmetic's coefficient on the same levels removed; the code of least |e| wins. The same
regression at the corner and that code gives residue_gain_err_pct. SNDR: a coherent -1 dBFS sine
near 61 kHz, 4096 conversions, noise on (klastep.sndr). DNL: a ramp over the whole code range,
17 levels a code, noise off, with the comparator offset of the parameters (3 sigma, DR-3)
(klastep.dnl). Prints the figures, the CPU seconds of each part and cpu_minutes (this process and
the model runs).
"""
from __future__ import annotations

import resource
import sys
import time
from pathlib import Path

import numpy as np

# The root goes before benches/, so that `model` is the package and not this file.
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from klastep_tb import BenchError, corner_from_env  # noqa: E402
from klastep import ideal  # noqa: E402
from klastep.dnl import dnl_limits  # noqa: E402
from klastep.sndr import coherent_bin, sndr_db  # noqa: E402
from model import extract  # noqa: E402
from model.run import ModelError, convert, ramp, sine  # noqa: E402

FS = 10e6 / 64                  # conversions a second
FIN = 61e3
N_SINE = 4096
AMP_DBFS = -1.0
RAMP_PER_CODE = 17              # klastep.dnl needs a mean of 16 on the inner codes
N_LEVELS = 1024                 # DC levels of the regression
MIN_N2 = 150                    # |n2| of the ideal arithmetic at those levels


def cpu_s() -> float:
    s = resource.getrusage(resource.RUSAGE_SELF)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def regression_levels() -> list[float]:
    """N_LEVELS DC inputs spread over +-0.7 Vref where the ideal |n2| is at least MIN_N2."""
    grid = np.linspace(-0.7, 0.7, 8001)
    big = [float(x) for x in grid if abs(ideal.convert(float(x))["n2"]) >= MIN_N2]
    pick = np.linspace(0, len(big) - 1, N_LEVELS).round().astype(int)
    return [big[i] for i in pick]


def n2_coefficient(xs, n1, n2) -> float:
    """e from D - 55680 x = c0 + c1 x + c n2: c = e / (1 + e)."""
    x = np.asarray(xs, float)
    n1 = np.asarray(n1, float)
    n2 = np.asarray(n2, float)
    a = np.column_stack([np.ones_like(x), x, n2])
    c = np.linalg.lstsq(a, 128 * n1 + n2 - ideal.D_FULL * x, rcond=None)[0][2]
    return c / (1 - c)


def gain_error(params, levels, bias, trim, seed, workdir) -> float:
    convs = convert(params, levels, trim=trim, seed=seed, noise=False, workdir=workdir)
    if any(c.ovr for c in convs):
        raise BenchError(f"regression levels overrange at trim code {trim}")
    return n2_coefficient(levels, [c.n1 for c in convs], [c.n2 for c in convs]) - bias


def main():
    c = corner_from_env()
    work = c.workdir / "model"
    seed = int(c.seed) if c.seed.strip() else 0      # no sample: nominal devices
    p_corner = extract.corner_params(c.workdir)
    p_trim = extract.trim_params(c.workdir)
    print(f"# parameters: corner {p_corner}, trim {p_trim}, seed {seed}", file=sys.stderr)

    t0 = cpu_s()
    levels = regression_levels()
    refs = [ideal.convert(x) for x in levels]
    bias = n2_coefficient(levels, [r["n1"] for r in refs], [r["n2"] for r in refs])
    errs = [gain_error(p_trim, levels, bias, k, seed, work) for k in range(16)]
    code = min(range(16), key=lambda k: abs(errs[k]))
    print("# trim search at 1.2 V, 27 C: e by code " +
          " ".join(f"{k}:{e * 100:+.3f}%" for k, e in enumerate(errs)), file=sys.stderr)
    e_corner = gain_error(p_corner, levels, bias, code, seed, work)
    t1 = cpu_s()

    k = coherent_bin(FIN, FS, N_SINE)
    convs = sine(p_corner, amp_dbfs=AMP_DBFS, fin_hz=k * FS / N_SINE, n=N_SINE, trim=code,
                 seed=seed, noise=True, workdir=work)
    s = sndr_db([cv.code for cv in convs], k)
    t2 = cpu_s()

    n = RAMP_PER_CODE * (ideal.CODE_MAX + 1)
    convs = ramp(p_corner, x0=-0.8, x1=0.8, n=n, trim=code, seed=seed, noise=False,
                 workdir=work)
    lo, hi = dnl_limits(np.array([cv.code for cv in convs], dtype=np.int64))
    t3 = cpu_s()

    figs = {"sndr": s, "dnl_max": hi, "dnl_min": lo, "residue gain error": e_corner}
    bad = [name for name, v in figs.items() if not np.isfinite(v)]
    if bad:
        raise BenchError(f"not a finite figure: {', '.join(bad)}")
    print(f"# sine: {N_SINE} conversions at {k * FS / N_SINE:.1f} Hz (bin {k}); ramp: {n} levels",
          file=sys.stderr)
    print(f"sndr_db = {s:.3f}")
    print(f"dnl_max_lsb = {hi:.4f}")
    print(f"dnl_min_lsb = {lo:.4f}")
    print(f"residue_gain_err_pct = {e_corner * 100:.4f}")
    print(f"residue_gain_err_trim_search_pct = {errs[code] * 100:.4f}")
    print(f"trim_code = {code}")
    print(f"trim_cpu_s = {t1 - t0:.2f}")
    print(f"sndr_cpu_s = {t2 - t1:.2f}")
    print(f"dnl_cpu_s = {t3 - t2:.2f}")


if __name__ == "__main__":
    start = time.monotonic()
    try:
        main()
    except (BenchError, ModelError, ValueError, OSError) as e:
        print(f"bench error: {e}", file=sys.stderr)
        sys.exit(1)
    print(f"bench_minutes = {(time.monotonic() - start) / 60:.2f}")
    print(f"cpu_minutes = {cpu_s() / 60:.2f}")
