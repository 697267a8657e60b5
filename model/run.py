"""Runs Klastep's real-number model (the Verilator build of model/tb_model.sv, `make model`).

Inputs are in Vref units (x = vin / 0.75 V); conversions run back to back with start held
high, one record line a conversion. A missing or stale binary, a missing parameter file, a
model that stops ($fatal on its parameters) or a missing or garbled record line raises
ModelError.
"""
from __future__ import annotations

import math
import os
import subprocess
import tempfile
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from klastep import ideal  # noqa: E402
BINARY = ROOT / "build" / "model" / "klastep_model"
SOURCES = ([ROOT / "model" / f for f in ("klastep_model.sv", "klastep_sys.sv", "tb_model.sv")]
           + sorted((ROOT / "rtl").glob("*.sv")))
FULL_SCALE = 0.8            # Vref: +-0.6 V
CODE_MAX = 16383


class ModelError(RuntimeError):
    """A model run that could not run or gave a record that cannot be read."""


@dataclass
class Conv:
    x: float                # input of the conversion, Vref (a sine's at step 1's weight centre)
    n1: int
    n2: int
    code: int               # 0..16383, offset binary
    ovr: int                # 0 or 1


def _binary() -> Path:
    if not BINARY.is_file():
        raise ModelError(f"{BINARY.relative_to(ROOT)} is not built: run `make model`")
    built = BINARY.stat().st_mtime
    stale = [s.relative_to(ROOT) for s in SOURCES if s.stat().st_mtime > built]
    if stale:
        raise ModelError(f"{BINARY.relative_to(ROOT)} is older than {stale[0]}: run `make model`")
    return BINARY


def _check_common(params, trim, seed, workdir) -> tuple[Path, Path]:
    params = Path(params)
    if not params.is_file():
        raise ModelError(f"parameter file {params} does not exist")
    if isinstance(trim, bool) or not isinstance(trim, int) or not 0 <= trim <= 15:
        raise ValueError(f"trim must be an integer 0..15, got {trim!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise ValueError(f"seed must be an integer >= 0, got {seed!r}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    return params.resolve(), workdir


def _finite(name, v) -> float:
    v = float(v)
    if not math.isfinite(v):
        raise ValueError(f"{name} must be finite, got {v!r}")
    return v


def _run(params: Path, workdir: Path, n: int, args: list, *, trim, seed, noise) -> list[Conv]:
    """Run the binary once; each call gets its own record file, so calls may share a workdir."""
    exe = _binary()
    fd, out = tempfile.mkstemp(prefix="model-", suffix=".txt", dir=workdir)
    os.close(fd)
    out = Path(out)
    try:
        cmd = [str(exe), f"+params={params}", f"+out={out}", f"+trim={trim}", f"+seed={seed}",
               f"+noise={1 if noise else 0}", *args]
        # a model run takes about a millisecond a conversion; the bound only ends a hung run
        try:
            p = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True,
                               timeout=120 + 0.05 * n)
        except subprocess.TimeoutExpired as e:
            raise ModelError(f"model run of {n} conversions did not finish in "
                             f"{e.timeout:.0f} s") from e
        if p.returncode != 0:
            lines = (p.stdout + p.stderr).strip().splitlines()
            fatal = [ln for ln in lines if "fatal" in ln.lower()]
            raise ModelError("model run failed: " + " | ".join(fatal[:1] or lines[-4:]))
        return parse(out.read_text(), n)
    finally:
        out.unlink(missing_ok=True)


def parse(text: str, n: int) -> list[Conv]:
    """Read a record of n conversions: `CONV k x n1 n2 code ovr` lines, then `DONE n`."""
    convs = []
    lines = text.splitlines()
    for i, line in enumerate(lines):
        f = line.split()
        if f[:1] == ["DONE"]:
            if len(f) != 2 or f[1] != str(len(convs)) or i != len(lines) - 1:
                raise ModelError(f"record line {i + 1} is a garbled end: {line!r}")
            break
        try:
            if len(f) != 7 or f[0] != "CONV" or int(f[1]) != len(convs):
                raise ValueError
            x = float(f[2])
            n1, n2, code, ovr = (int(v) for v in f[3:7])
        except ValueError:
            raise ModelError(f"record line {i + 1} is garbled: {line!r}") from None
        if (not math.isfinite(x) or not 0 <= code <= CODE_MAX or ovr not in (0, 1)
                or abs(n1) > 435 or abs(n2) > 435):
            raise ModelError(f"record line {i + 1} is out of range: {line!r}")
        convs.append(Conv(x, n1, n2, code, ovr))
    else:
        raise ModelError(f"record ends after {len(convs)} conversions without its DONE line")
    if len(convs) != n:
        raise ModelError(f"record holds {len(convs)} conversions, {n} were asked for")
    return convs


def convert(params: Path, xs, *, trim: int = 8, seed: int = 1, noise: bool = False,
            workdir: Path) -> list[Conv]:
    """DC levels in Vref units, back to back, one conversion each."""
    params, workdir = _check_common(params, trim, seed, workdir)
    xs = [_finite("input level", x) for x in xs]
    if not xs:
        raise ValueError("no input levels to convert")
    fd, lst = tempfile.mkstemp(prefix="levels-", suffix=".txt", dir=workdir)
    os.close(fd)
    lst = Path(lst)
    try:
        lst.write_text("".join(f"{x!r}\n" for x in xs))
        convs = _run(params, workdir, len(xs), ["+mode=list", f"+in={lst}"], trim=trim,
                     seed=seed, noise=noise)
    finally:
        lst.unlink(missing_ok=True)
    for c, x in zip(convs, xs):
        if abs(c.x - x) > 1e-8:
            raise ModelError(f"the model converted {c.x} where {x} was asked for")
        c.x = x
    return convs


def sine(params: Path, *, amp_dbfs: float, fin_hz: float, n: int, trim: int = 8, seed: int = 1,
         noise: bool = False, workdir: Path) -> list[Conv]:
    """n conversions of a sine of amp_dbfs (0 dBFS: 0.8 Vref peak) at fin_hz."""
    params, workdir = _check_common(params, trim, seed, workdir)
    amp = FULL_SCALE * 10 ** (_finite("amp_dbfs", amp_dbfs) / 20)
    fin = _finite("fin_hz", fin_hz)
    if not isinstance(n, int) or n < 1:
        raise ValueError(f"n must be a positive integer, got {n!r}")
    return _run(params, workdir, n, ["+mode=sine", f"+n={n}", f"+amp={amp!r}", f"+fin={fin!r}"],
                trim=trim, seed=seed, noise=noise)


def ramp(params: Path, *, x0: float, x1: float, n: int, trim: int = 8, seed: int = 1,
         noise: bool = False, workdir: Path) -> list[Conv]:
    """n conversions of levels x0 to x1 (Vref), one level a conversion."""
    params, workdir = _check_common(params, trim, seed, workdir)
    x0, x1 = _finite("x0", x0), _finite("x1", x1)
    if not isinstance(n, int) or n < 1:
        raise ValueError(f"n must be a positive integer, got {n!r}")
    return _run(params, workdir, n, ["+mode=ramp", f"+n={n}", f"+x0={x0!r}", f"+x1={x1!r}"],
                trim=trim, seed=seed, noise=noise)


# ---- the model's residue gain error, measured on the model ---------------------------------------
N_LEVELS = 1024                 # DC levels of the regression
MIN_N2 = 150                    # |n2| of the ideal arithmetic at those levels


def regression_levels() -> list[float]:
    """N_LEVELS DC inputs spread over +-0.7 Vref where the ideal |n2| is at least MIN_N2."""
    grid = np.linspace(-0.7, 0.7, 8001)
    big = [float(x) for x in grid if abs(ideal.convert(float(x))["n2"]) >= MIN_N2]
    pick = np.linspace(0, len(big) - 1, N_LEVELS).round().astype(int)
    return [big[i] for i in pick]


def n2_coefficient(xs, n1, n2) -> float:
    """e from D - 55680 x = c0 + c1 x + c n2: c = e / (1 + e)."""
    x = np.asarray(xs, float)
    a = np.column_stack([np.ones_like(x), x, np.asarray(n2, float)])
    y = 128 * np.asarray(n1, float) + np.asarray(n2, float) - ideal.D_FULL * x
    c = np.linalg.lstsq(a, y, rcond=None)[0][2]
    return c / (1 - c)


def residue_gain_error(params: Path, trim: int, seed: int, workdir: Path) -> float:
    """The model's residue gain error at a trim code: DC levels of large |n2| converted with
    noise off, D - 55680 x regressed on [1, x, n2], less the same regression's coefficient on
    the ideal arithmetic at those levels (its quantisation bias)."""
    levels = regression_levels()
    refs = [ideal.convert(x) for x in levels]
    bias = n2_coefficient(levels, [r["n1"] for r in refs], [r["n2"] for r in refs])
    convs = convert(params, levels, trim=trim, seed=seed, noise=False, workdir=workdir)
    if any(c.ovr for c in convs):
        raise ModelError(f"regression levels overrange at trim code {trim}")
    return n2_coefficient(levels, [c.n1 for c in convs], [c.n2 for c in convs]) - bias
