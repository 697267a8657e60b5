"""Residue gain trim of Klastep: the chooser of the 4-bit code.

The residue sample-and-hold has gain 1 + Ct / Ch with Ct = 139.0 fF + code x 4.71 fF and Ch = 1 pF
(architecture, "Blocks"): code 8 gives 1.1767 by the capacitors and 1.1770 as the resh deck
measures it at tt, the ideal 1.177; one step is 0.4% of it. The chooser
takes the residue path's gain error measured at one code and the sample-and-hold's own gain at
every code, and returns the code whose predicted path error is smallest:

    e(k) = (1 + e(k0)) * r(k) / r(k0) - 1

where r(k) is the measured sample-and-hold gain at code k and e(k0) the path's error measured at
the code k0 in use. Bad data (a missing or non-finite gain, a non-monotonic trim) is refused with
a clear error rather than trimmed on.

The tester procedure (DR-4, below) measures e(k0) from DC conversions at 1.2 V, 27 C: D = 128 n1
+ n2 from the read-out, D - 55680 x fitted on [1, x, n2], and the chooser applied with the design
gains, since a tester cannot measure the S/H alone.
"""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field
from functools import lru_cache
from pathlib import Path

from klastep import ideal

CODES = 16
NOMINAL_CODE = 8
CH_FF = 1000.0
CT0_FF = 139.0
CT_STEP_FF = 4.71


class TrimError(ValueError):
    """Trim data that the chooser refuses."""


def design_gain(code: int) -> float:
    """The sample-and-hold gain the capacitor ratio gives at a code."""
    check_code(code)
    return 1.0 + (CT0_FF + CT_STEP_FF * code) / CH_FF


def check_code(code) -> int:
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise TrimError(f"trim code must be an integer 0..{CODES - 1}, got {code!r}")
    return code


@dataclass
class Choice:
    code: int
    predicted_err: float                    # predicted path gain error at the chosen code
    err_at_ref: float                       # measured path gain error at the reference code
    ref_code: int
    predicted: list = field(default_factory=list)   # e(k) for k = 0..15

    def record(self, **conditions) -> str:
        """A JSON trim record: the choice and the conditions it was found at."""
        return json.dumps({**conditions, **asdict(self)}, indent=1, sort_keys=True)


def choose(err_at_ref: float, sh_gains, ref_code: int = NOMINAL_CODE) -> Choice:
    """Pick the code whose predicted residue path gain error is smallest in magnitude.

    err_at_ref: the path's relative gain error (e.g. -0.012) measured with ref_code.
    sh_gains: the sample-and-hold's measured gain at codes 0..15, from one held input.
    """
    check_code(ref_code)
    if not isinstance(err_at_ref, (int, float)) or not math.isfinite(err_at_ref):
        raise TrimError(f"path gain error must be a finite number, got {err_at_ref!r}")
    if abs(err_at_ref) > 0.2:
        raise TrimError(f"path gain error {err_at_ref:+.3%} is beyond any trim (saturated or "
                        "broken measurement)")
    gains = list(sh_gains)
    if len(gains) != CODES:
        raise TrimError(f"need the sample-and-hold gain at all {CODES} codes, got {len(gains)}")
    for k, g in enumerate(gains):
        if not isinstance(g, (int, float)) or not math.isfinite(g) or g <= 0:
            raise TrimError(f"sample-and-hold gain at code {k} is not a positive number: {g!r}")
    if any(b <= a for a, b in zip(gains, gains[1:])):
        raise TrimError("sample-and-hold gain does not rise with the code: the trim capacitors "
                        "or their switches are broken")
    pred = [(1.0 + err_at_ref) * g / gains[ref_code] - 1.0 for g in gains]
    best = min(range(CODES), key=lambda k: abs(pred[k]))
    return Choice(best, pred[best], float(err_at_ref), ref_code, pred)


# ---- The tester procedure (DR-4) ---------------------------------------------------------------
# Two passes at 1.2 V, 27 C, start held high, the code at NOMINAL_CODE. The scan converts once at
# SCAN_POINTS levels around each of REGIONS places where the ideal arithmetic gives a large |n2|;
# the fit of the scan gives the channel's offset and input gain, which place the levels of the
# second pass where the ideal |v2| is largest; each of those is converted REPEATS times.
# 64 + 16 x 24 = 448 conversions, 2.9 ms on a tester: with 36 uV of input noise, 16 x 12 left
# the estimate's scatter at 0.16% (half of the first design's 0.34% step), 16 x 24 at 0.11%.

TESTER_VDD = 1.2
TESTER_TEMP = 27.0
REGIONS = 8                  # spread over +-0.7 of full scale, so x and n2 are not collinear
SCAN_POINTS = 8
SCAN_STEP = 6e-4             # Vref: 8 points span 0.0042, about one tooth of the step-1 residue
PICK_HALF = 0.006            # Vref: the second pass's levels are looked for within this of a scan
REPEATS = 24
LEVEL_SPAN = 0.7
N_SAT = 360                  # |n| of a saturated step: the RTL's overrange bound of N1
N_READ = 512                 # the read-out is 10 bits, two's complement
X_MAX = 0.8                  # full scale in Vref
MIN_LEVELS = 8
MIN_REPEATS = 4
MIN_LEVERAGE = 40.0          # rms of the levels' mean n2, counts: below it one step is not resolved
BIAS_COPIES = 4              # ideal conversions simulated for each measured one (bias removal)
BIAS_SEED = 20250101
FIELDS = ("x", "n1", "n2", "code", "ovr")


@dataclass(frozen=True)
class Conversion:
    x: float            # applied DC level, Vref units
    n1: int
    n2: int
    code: int
    ovr: bool


def _int(v, name: str, k: int) -> int:
    if isinstance(v, bool) or not isinstance(v, int):
        if isinstance(v, float) and math.isfinite(v) and v == int(v):
            return int(v)
        raise TrimError(f"conversion {k}: {name} is not an integer: {v!r}")
    return v


def read_conversions(records) -> list[Conversion]:
    """Check a tester's conversion records (mappings or objects with x n1 n2 code ovr) and return
    them as Conversions; anything missing, garbled, non-finite or saturated is refused."""
    out = []
    try:
        items = list(records)
    except TypeError:
        raise TrimError(f"conversion records must be a list, got {type(records).__name__}")
    for k, r in enumerate(items):
        get = r.get if isinstance(r, dict) else (lambda f, r=r: getattr(r, f, None))
        vals = {f: get(f) for f in FIELDS}
        missing = [f for f, v in vals.items() if v is None]
        if missing:
            raise TrimError(f"conversion {k}: missing field {', '.join(missing)}")
        x = vals["x"]
        if isinstance(x, bool) or not isinstance(x, (int, float)):
            raise TrimError(f"conversion {k}: x is not a number: {x!r}")
        if not math.isfinite(x):
            raise TrimError(f"conversion {k}: x is not finite: {x!r}")
        if abs(x) > X_MAX:
            raise TrimError(f"conversion {k}: level {x} is beyond full scale ({X_MAX} Vref)")
        n1, n2, code = (_int(vals[f], f, k) for f in ("n1", "n2", "code"))
        if not isinstance(vals["ovr"], (bool, int)) or vals["ovr"] not in (0, 1):
            raise TrimError(f"conversion {k}: ovr is not a flag: {vals['ovr']!r}")
        for name, n in (("n1", n1), ("n2", n2)):
            if not -N_READ <= n < N_READ:
                raise TrimError(f"conversion {k}: {name} = {n} does not fit the 10-bit read-out")
        if vals["ovr"] or abs(n1) >= N_SAT or abs(n2) >= N_SAT or code in (0, ideal.CODE_MAX):
            raise TrimError(f"conversion {k} at x = {x} is saturated (n1 {n1}, n2 {n2}, code "
                            f"{code}, ovr {int(vals['ovr'])}): choose levels inside the range")
        if code != ideal.word(n1, n2)[0]:
            raise TrimError(f"conversion {k}: code {code} does not follow from n1 {n1}, n2 {n2} "
                            f"(expected {ideal.word(n1, n2)[0]}): garbled read-out")
        out.append(Conversion(float(x), n1, n2, code, bool(vals["ovr"])))
    return out


def load_conversions(path) -> list[Conversion]:
    """Conversion records from a JSON file: a list of objects with x n1 n2 code ovr."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise TrimError(f"conversion file {path}: {e}") from e
    return read_conversions(data)


def _peaks(lo: float, hi: float, step: float, offset: float = 0.0, gain: float = 0.0,
           guard: float = 0.0):
    """The levels in [lo, hi) (a grid of `step`) where the ideal step-1 residue is largest and
    smallest, for a channel with the given input offset and gain error (Vref, relative); each
    level's residue is the worst over +-guard around it, so noise does not carry it over a jump."""
    grid = [lo + step * j for j in range(int(round((hi - lo) / step)))]
    v2 = [ideal.run_step(x * (1 + gain) + offset).v2 for x in grid]
    w = max(int(round(guard / step)), 0)
    lo_v = [min(v2[max(j - w, 0):j + w + 1]) for j in range(len(v2))]
    hi_v = [max(v2[max(j - w, 0):j + w + 1]) for j in range(len(v2))]
    top = max(range(len(grid)), key=lambda j: lo_v[j])
    bottom = min(range(len(grid)), key=lambda j: hi_v[j])
    return round(grid[top], 6), round(grid[bottom], 6), lo_v[top], hi_v[bottom]


def _regions():
    edges = [-LEVEL_SPAN + 2 * LEVEL_SPAN * i / REGIONS for i in range(REGIONS + 1)]
    return list(zip(edges, edges[1:]))


def scan_levels() -> list[float]:
    """The first pass's levels: SCAN_POINTS around the ideal largest |v2| of each region."""
    return [round(c + (j - (SCAN_POINTS - 1) / 2) * SCAN_STEP, 6) for c in _scan_centres()
            for j in range(SCAN_POINTS)]


@lru_cache(maxsize=None)
def _scan_centres() -> tuple:
    out = []
    for lo, hi in _regions():
        top, bottom, vt, vb = _peaks(lo, hi, 1e-4)
        out.append(top if abs(vt) >= abs(vb) else bottom)
    return tuple(out)


def _design(convs):
    import numpy as np
    x = np.array([c.x for c in convs])
    n1 = np.array([c.n1 for c in convs], dtype=float)
    n2 = np.array([c.n2 for c in convs], dtype=float)
    return x, n1, n2, 128 * n1 + n2 - ideal.D_FULL * x


def _fit(x, n2, y, inst=None):
    """Coefficients of y on [1, x, n2]: least squares, or instrumental variables with inst in
    place of n2 (the noise in a conversion moves its n2 and its D alike, which biases least
    squares; the mean n2 of the level's other conversions carries none of that noise)."""
    import numpy as np
    a = np.column_stack([np.ones_like(x), x, n2])
    z = a if inst is None else np.column_stack([np.ones_like(x), x, inst])
    scale = np.sqrt(np.mean(a ** 2, axis=0))
    zs = np.sqrt(np.mean(z ** 2, axis=0))
    if not (np.all(scale > 0) and np.all(zs > 0)):
        raise TrimError("the levels do not pose the fit: x or n2 does not vary")
    m = (z / zs).T @ (a / scale)
    if not np.all(np.isfinite(m)) or np.linalg.cond(m) > 1e6:
        raise TrimError("the levels do not pose the fit: x and n2 are collinear")
    c = np.linalg.solve(m, (z / zs).T @ y) / scale
    return c, y - a @ c


def _loo_means(x, n2):
    import numpy as np
    inst = np.empty_like(n2)
    for lv in np.unique(x):
        m = x == lv
        inst[m] = (n2[m].sum() - n2[m]) / (m.sum() - 1)
    return inst


def pick_levels(scan) -> list[float]:
    """The second pass's levels from the scan's records: in each region, the levels of the ideal
    largest and smallest residue for the offset and input gain the scan shows."""
    import numpy as np
    convs = read_conversions(scan)
    if len({c.x for c in convs}) < MIN_LEVELS:
        raise TrimError(f"the scan has {len({c.x for c in convs})} levels, fewer than "
                        f"{MIN_LEVELS}")
    x, _, n2, y = _design(convs)
    c, res = _fit(x, n2, y)
    offset, gain = c[0] / ideal.D_FULL, c[1] / ideal.D_FULL
    guard = 3 * float(np.sqrt(np.mean(res ** 2))) / ideal.D_FULL
    out = []
    for centre in _scan_centres():           # the scan's window and a tooth either side
        top, bottom, _, _ = _peaks(centre - PICK_HALF, centre + PICK_HALF, 1e-5, offset, gain,
                                   guard)
        out += [top, bottom]
    return out


def repeat(levels, repeats: int = REPEATS) -> list[float]:
    """The tester's input list: each level converted `repeats` times back to back."""
    return [x for x in levels for _ in range(repeats)]


@dataclass
class Estimate:
    err: float              # residue path gain error e at the code in use
    slope: float            # the fit's coefficient of n2, e / (1 + e), bias removed
    slope_raw: float        # the same before the ideal-model bias is removed
    bias: float             # the ideal model's coefficient less its true e / (1 + e)
    offset: float           # input offset, Vref
    gain: float             # input path gain error, relative
    noise: float            # rms of the fit's residual, Vref at the input
    leverage: float         # rms of the levels' mean n2 about the fit's [1, x], counts
    levels: list
    conversions: int


def _slope(x, n2, y, noise_free):
    if noise_free:
        return _fit(x, n2, y)
    return _fit(x, n2, y, _loo_means(x, n2))


def _ideal_data(x, offset, gain, err, noise, copies, seed):
    """The ideal arithmetic's records at the measured levels for a channel with this input
    offset, input gain, residue gain error and input noise (a fixed seed)."""
    import random
    rng = random.Random(seed)
    xs, n1s, n2s = [], [], []
    for lv in x:
        for _ in range(copies):
            s1 = ideal.run_step(lv * (1 + gain) + offset + (rng.gauss(0, noise) if noise else 0))
            s2 = ideal.run_step(ideal.G_IDEAL * (1 + err) * s1.v2)
            xs.append(lv)
            n1s.append(s1.n)
            n2s.append(s2.n)
    return xs, n1s, n2s


def estimate(records, *, noise_free: bool = False) -> Estimate:
    """The residue path's gain error from DC conversion records at several levels.

    D - 55680 x is fitted on [1, x, n2]: the coefficient of n2 is e / (1 + e). The bias that the
    step-2 quantisation and the fit leave in it is what the same fit gives on the ideal
    arithmetic run at the same levels with the measured offset, gain, e and noise; it is removed.
    noise_free: the records come from a noiseless model, one a level is enough (least squares).
    """
    import numpy as np
    convs = read_conversions(records)
    x, n1, n2, y = _design(convs)
    levels = sorted(set(x.tolist()))
    if len(levels) < MIN_LEVELS:
        raise TrimError(f"{len(levels)} distinct levels, fewer than {MIN_LEVELS}: the fit of "
                        "[1, x, n2] cannot average the step-2 quantisation")
    if not noise_free:
        counts = {lv: int((x == lv).sum()) for lv in levels}
        few = [lv for lv, k in counts.items() if k < MIN_REPEATS]
        if few:
            raise TrimError(f"levels {few} converted fewer than {MIN_REPEATS} times")
    means = np.array([n2[x == lv].mean() for lv in x]) if not noise_free else n2
    a = np.column_stack([np.ones_like(x), x])
    lev = means - a @ np.linalg.lstsq(a, means, rcond=None)[0]
    leverage = float(np.sqrt(np.mean(lev ** 2)))
    if leverage < MIN_LEVERAGE:
        raise TrimError(f"the levels' n2 spread is {leverage:.1f} counts rms, under "
                        f"{MIN_LEVERAGE}: one trim step would not be resolved")
    c, res = _slope(x, n2, y, noise_free)
    k_raw = float(c[2])
    offset, gain = float(c[0]) / ideal.D_FULL, float(c[1]) / ideal.D_FULL
    noise = 0.0 if noise_free else float(np.sqrt(np.mean(res ** 2))) / ideal.D_FULL
    if not all(math.isfinite(v) for v in (k_raw, offset, gain, noise)):
        raise TrimError("the fit gave a non-finite result")
    k, bias = k_raw, 0.0
    for it in range(2):                              # the bias at the estimated e, twice
        err = k / (1 - k)
        if abs(err) > 0.2:
            raise TrimError(f"residue gain error {err:+.2%} is beyond any trim (saturated or "
                            "broken measurement)")
        copies = 1 if noise_free else BIAS_COPIES
        sx, sn1, sn2 = _ideal_data(x, offset, gain, err, noise, copies, BIAS_SEED + it)
        sx, sn1, sn2, sy = _design([Conversion(a_, b_, c_, 1, False)
                                    for a_, b_, c_ in zip(sx, sn1, sn2)])
        bias = float(_slope(sx, sn2, sy, noise_free)[0][2]) - err / (1 + err)
        k = k_raw - bias
    err = k / (1 - k)
    return Estimate(err, k, k_raw, bias, offset, gain, noise, leverage, levels, len(convs))


@dataclass
class Trim:
    code: int
    err_before: float       # estimated e at ref_code
    err_after: float        # predicted e at the chosen code (design trim step)
    ref_code: int
    estimate: Estimate
    choice: Choice


def tester_trim(scan, repeats, *, ref_code: int = NOMINAL_CODE) -> Trim:
    """The production trim from the two passes' records, both converted at ref_code: e from the
    repeated levels, the code from e and the design trim step."""
    read_conversions(scan)
    est = estimate(repeats)
    ch = choose(est.err, [design_gain(k) for k in range(CODES)], ref_code)
    return Trim(ch.code, est.err, ch.predicted_err, ref_code, est, ch)


RECORD_FIELDS = ("corner", "seed", "vdd", "temp", "ref_code", "code", "err_before",
                 "err_after_predicted", "levels", "repeats", "conversions")


def trim_record(t: Trim, *, corner: str, seed, vdd: float = TESTER_VDD,
                temp: float = TESTER_TEMP, **extra) -> str:
    """The JSON trim record of a part: conditions, inputs, the code, e before and predicted after."""
    e = t.estimate
    rec = {"corner": corner, "seed": seed, "vdd": vdd, "temp": temp, "ref_code": t.ref_code,
           "code": t.code, "err_before": e.err, "err_after_predicted": t.err_after,
           "levels": e.levels, "repeats": e.conversions // max(len(e.levels), 1),
           "conversions": e.conversions, "scan_levels": REGIONS * SCAN_POINTS,
           "fit": {"slope": e.slope, "slope_raw": e.slope_raw, "bias": e.bias,
                   "offset_vref": e.offset, "gain": e.gain, "noise_vref": e.noise,
                   "leverage_counts": e.leverage},
           "predicted": t.choice.predicted, **extra}
    return json.dumps(rec, indent=1, sort_keys=True)


def read_record(text: str) -> dict:
    """A trim record read back, e.g. by the tester that programs the part; refuses a garbled one."""
    try:
        rec = json.loads(text)
    except ValueError as e:
        raise TrimError(f"trim record is not JSON: {e}") from e
    if not isinstance(rec, dict):
        raise TrimError("trim record is not a JSON object")
    missing = [f for f in RECORD_FIELDS if f not in rec]
    if missing:
        raise TrimError(f"trim record lacks {', '.join(missing)}")
    check_code(rec["code"])
    check_code(rec["ref_code"])
    for f in ("err_before", "err_after_predicted", "vdd", "temp"):
        v = rec[f]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise TrimError(f"trim record: {f} is not a finite number: {v!r}")
    return rec
