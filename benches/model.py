"""Model bench: SNDR, DNL and residue gain error of the real-number model at the corner."""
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
from klastep.dnl import dnl, dnl_limits  # noqa: E402
from klastep.sndr import coherent_bin, sndr_db  # noqa: E402
from model import extract  # noqa: E402
from klastep.trim import (NOMINAL_CODE, TrimError, pick_levels, repeat,  # noqa: E402
                          scan_levels as trim_scan_levels, tester_trim, trim_record)
from model.run import ModelError, convert, ramp, residue_gain_error, sine  # noqa: E402

FS = 10e6 / 64                  # conversions a second
FIN = 61e3
N_SINE = 4096
AMP_DBFS = -1.0
RAMP_PER_CODE = 17              # klastep.dnl needs a mean of 16 on the inner codes


def cpu_s() -> float:
    s = resource.getrusage(resource.RUSAGE_SELF)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def main():
    c = corner_from_env()
    work = c.workdir / "model"
    seed = int(c.seed) if c.seed.strip() else 0      # no sample: nominal devices
    # its own block runs, one after another: at the corner, and at 1.2 V, 27 C for the trim
    # (the same runs where the corner is 1.2 V, 27 C)
    p_corner = extract.corner_params(c.workdir)
    if abs(c.vdd - 1.2) < 1e-9 and abs(c.temp - 27) < 1e-9:
        p_trim = p_corner
    else:
        p_trim = extract.trim_params(c.workdir)
    print(f"# parameters: corner {p_corner}, trim {p_trim}, seed {seed}", file=sys.stderr)

    t0 = cpu_s()
    # the tester trim at 1.2 V, 27 C (klastep.trim, DR-4): a scan and repeated levels at code 8
    # with noise on; its code is held at the corner
    scan = convert(p_trim, trim_scan_levels(), trim=NOMINAL_CODE, seed=seed, noise=True,
                   workdir=work)
    reps = convert(p_trim, repeat(pick_levels(scan)), trim=NOMINAL_CODE, seed=seed, noise=True,
                   workdir=work)
    try:
        t = tester_trim(scan, reps)
    except TrimError as e:
        raise BenchError(f"the tester trim refused the model's conversions: {e}") from e
    code = t.code
    (c.workdir / "trim_record.json").write_text(
        trim_record(t, corner=c.name, seed=seed, scan_levels_vref=trim_scan_levels()) + "\n")
    print(f"# tester trim at 1.2 V, 27 C: e(8) estimated {t.err_before * 100:+.3f}%, code {code}",
          file=sys.stderr)
    e_search = residue_gain_error(p_trim, code, seed, work)
    e_corner = residue_gain_error(p_corner, code, seed, work)
    e_corner8 = residue_gain_error(p_corner, NOMINAL_CODE, seed, work)
    t1 = cpu_s()

    k = coherent_bin(FIN, FS, N_SINE)
    convs = sine(p_corner, amp_dbfs=AMP_DBFS, fin_hz=k * FS / N_SINE, n=N_SINE, trim=code,
                 seed=seed, noise=True, workdir=work)
    sine_codes = np.array([cv.code for cv in convs], dtype=np.int64)
    s = sndr_db(sine_codes, k)
    t2 = cpu_s()

    n = RAMP_PER_CODE * (ideal.CODE_MAX + 1)
    convs = ramp(p_corner, x0=-0.8, x1=0.8, n=n, trim=code, seed=seed, noise=False,
                 workdir=work)
    ramp_codes = np.array([cv.code for cv in convs], dtype=np.int64)
    lo, hi = dnl_limits(ramp_codes)
    # the records behind the datasheet's spectrum and DNL plots (doc/plots.py), in this run's
    # folder only
    np.savetxt(c.workdir / "sine_codes.txt", sine_codes, fmt="%d",
               header=f"model sine record at {c.name}: bin {k} of {N_SINE}, trim code {code}")
    dc, dv = dnl(ramp_codes)
    np.savetxt(c.workdir / "dnl.txt", np.column_stack([dc, dv]), fmt=["%d", "%.4f"],
               header=f"model DNL at {c.name} (code, LSB), trim code {code}, noise off")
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
    print(f"residue_gain_err_trim_search_pct = {e_search * 100:.4f}")
    print(f"residue_gain_err_c8_pct = {e_corner8 * 100:.4f}")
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
