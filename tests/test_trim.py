"""The residue trim chooser and the tester procedure: known answers on the ideal arithmetic with a
known residue gain error, and bad data or records (tests/cases) refused."""
import math

import pytest

from klastep.trim import CH_FF, CODES, CT_STEP_FF, TrimError, choose, design_gain


def gains(scale=1.0):
    return [design_gain(k) * scale for k in range(CODES)]


def test_ideal_gains_keep_nominal_code():
    c = choose(0.0, gains())
    assert c.code == 8 and abs(c.predicted_err) < 1e-12


@pytest.mark.parametrize("err", [-0.015, -0.006, -0.002, 0.0023, 0.009, 0.014])
def test_choice_is_within_half_a_step(err):
    c = choose(err, gains())
    step = CT_STEP_FF / CH_FF / design_gain(8)
    assert abs(c.predicted_err) <= step / 2 + 1e-12
    # the chosen code's prediction is the smallest of all codes
    assert all(abs(c.predicted_err) <= abs(p) for p in c.predicted)


def test_low_gain_moves_code_up():
    assert choose(-0.01, gains()).code > 8
    assert choose(+0.01, gains()).code < 8


def test_record_is_json_with_conditions():
    import json
    rec = json.loads(choose(-0.004, gains()).record(corner="tt", seed=3, vdd=1.2, temp=27))
    assert rec["corner"] == "tt" and rec["code"] == choose(-0.004, gains()).code


@pytest.mark.parametrize("err", [math.nan, math.inf, 0.5, "x"])
def test_refuses_bad_error(err):
    with pytest.raises(TrimError):
        choose(err, gains())


def test_refuses_short_or_bad_gains():
    with pytest.raises(TrimError):
        choose(0.0, gains()[:15])
    g = gains()
    g[3] = math.nan
    with pytest.raises(TrimError):
        choose(0.0, g)
    g = gains()
    g[5], g[6] = g[6], g[5]
    with pytest.raises(TrimError):
        choose(0.0, g)


@pytest.mark.parametrize("code", [-1, 16, 2.0, True, None])
def test_refuses_wrong_code(code):
    with pytest.raises(TrimError):
        choose(0.0, gains(), ref_code=code)


# ---- The tester procedure (DR-4) on synthetic data from the ideal arithmetic -------------------
import json  # noqa: E402
import random  # noqa: E402
from pathlib import Path  # noqa: E402

from klastep import ideal  # noqa: E402
from klastep.trim import (NOMINAL_CODE, REPEATS, estimate, load_conversions,  # noqa: E402
                          pick_levels, read_conversions, read_record, repeat, scan_levels,
                          trim_record)
from klastep.trim import tester_trim as run_trim  # noqa: E402  (not a test)

CASES = Path(__file__).resolve().parent / "cases"
NOISE = 36e-6 / ideal.VREF          # the channel's input noise at tt, Vref rms


def part(err, *, offset=0.0, gain=0.0, comp=0.0, noise=NOISE, seed=1):
    """A converter on the ideal arithmetic with residue gain error err: a function of levels
    that returns conversion records."""
    rng = random.Random(seed)

    def convert(xs):
        out = []
        for x in xs:
            s1 = ideal.run_step(x * (1 + gain) + offset + (rng.gauss(0, noise) if noise else 0),
                                comp)
            s2 = ideal.run_step(ideal.G_IDEAL * (1 + err) * s1.v2, comp)
            code, ovr = ideal.word(s1.n, s2.n)
            out.append({"x": x, "n1": s1.n, "n2": s2.n, "code": code, "ovr": ovr})
        return out
    return convert


def procedure(convert):
    scan = convert(scan_levels())
    return run_trim(scan, convert(repeat(pick_levels(scan))))


# e at the centre of codes 6 and 10 (where the design trim step brings it to 0), and at 8
@pytest.mark.parametrize("err, code", [(design_gain(8) / design_gain(6) - 1, 6),
                                       (design_gain(8) / design_gain(10) - 1, 10), (0.0, 8)])
def test_procedure_gives_e_back_and_the_code(err, code):
    t = procedure(part(err, offset=0.0011, gain=0.002, comp=0.006))
    # one step is 0.4%: a factor of 2 or a swapped sign misses by 0.8% or more
    assert abs(t.err_before - err) < 0.0025
    assert t.code == code
    assert abs(t.err_after) <= CT_STEP_FF / CH_FF / design_gain(8) / 2 + 1e-12


def test_noise_free_fit_on_many_levels_is_tight():
    xs = [-0.7 + 1.4 * (j + 0.5) / 512 for j in range(512)]
    for err in (0.0123, -0.0061):
        e = estimate(part(err, comp=0.009, offset=-0.0007, noise=0.0)(xs), noise_free=True)
        assert abs(e.err - err) < 4e-4


def test_bias_is_removed_not_added():
    # the raw slope of the noisy fit is biased; the estimate must be nearer the truth than it
    t = procedure(part(-0.004, seed=4))
    raw = t.estimate.slope_raw / (1 - t.estimate.slope_raw)
    assert abs(t.err_before + 0.004) < abs(raw + 0.004)


def test_picked_levels_have_large_residue_of_both_signs():
    conv = part(0.0, noise=0.0)
    lv = pick_levels(conv(scan_levels()))
    n2 = [r["n2"] for r in conv(lv)]
    assert len(lv) == 16
    assert min(n2[0::2]) > 0 > max(n2[1::2])                 # each region: top, then bottom
    assert math.sqrt(sum(n * n for n in n2) / len(n2)) > 120


def test_chooser_picks_least_magnitude_in_both_orders():
    # e between two codes, nearer the upper one (+) or the lower (-): unequal, both orders
    step = CT_STEP_FF / CH_FF / design_gain(8)
    for err, code in ((-0.3 * step, 8), (-0.7 * step, 9), (0.3 * step, 8), (0.7 * step, 7)):
        assert choose(err, gains()).code == code


def test_record_round_trip():
    t = procedure(part(0.005, seed=2))
    rec = read_record(trim_record(t, corner="tt", seed=2))
    assert rec["code"] == t.code and rec["vdd"] == 1.2 and rec["temp"] == 27
    assert rec["ref_code"] == NOMINAL_CODE and rec["repeats"] == REPEATS
    assert rec["err_before"] == pytest.approx(t.err_before)


def test_model_style_records_are_read():
    class Conv:                                  # model/run.py's Conv: attributes, not keys
        def __init__(self, d):
            self.__dict__.update(d)
    recs = part(0.0, noise=0.0)([0.1, -0.2])
    assert [c.n2 for c in read_conversions([Conv(r) for r in recs])] == [r["n2"] for r in recs]


BAD_CONVERSIONS = {
    "few_levels": "fewer than 8",
    "few_repeats": "fewer than 4 times",
    "nan_level": "not finite",
    "infinite_count": "n2 is not an integer",
    "overrange_flag": "saturated",
    "saturated_n1": "saturated",
    "code_mismatch": "garbled read-out",
    "missing_field": "missing field n2",
    "garbled_count": "n1 is not an integer",
    "beyond_full_scale": "beyond full scale",
    "truncated_file": "conversion file",
    "small_leverage": "would not be resolved",
}


@pytest.mark.parametrize("case", sorted(BAD_CONVERSIONS))
def test_bad_conversions_refused(case):
    with pytest.raises(TrimError, match=BAD_CONVERSIONS[case]):
        estimate(load_conversions(CASES / f"{case}.json"))


BAD_RECORDS = {
    "record_truncated": "not JSON",
    "record_missing_code": "lacks code",
    "record_bad_code": "integer 0..15",
    "record_nan_error": "err_before is not a finite number",
}


@pytest.mark.parametrize("case", sorted(BAD_RECORDS))
def test_bad_records_refused(case):
    with pytest.raises(TrimError, match=BAD_RECORDS[case]):
        read_record((CASES / f"{case}.json").read_text())


def test_every_case_is_tested():
    names = {p.stem for p in CASES.glob("*.json")}
    assert names == set(BAD_CONVERSIONS) | set(BAD_RECORDS)


def test_refuses_records_that_are_not_a_list():
    with pytest.raises(TrimError):
        read_conversions(None)
    with pytest.raises(TrimError):
        estimate([json.loads('{"x": 0.1, "n1": 1, "n2": 2, "code": 1, "ovr": false}')])


# ---- The trim bench's procedure on a synthetic part --------------------------------------------
import random as _random  # noqa: E402
import sys  # noqa: E402
from dataclasses import dataclass  # noqa: E402

from klastep.trim import CODES as _CODES  # noqa: E402

sys.path.append(str(Path(__file__).resolve().parents[1] / "benches"))
import trim as trim_bench  # noqa: E402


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
    comparator offset, input offset and gain, and input noise (Vref rms) when noise is on; called
    as the model's convert is."""

    def __init__(self, seed: int, noise_vref: float = NOISE):
        r = _random.Random(1000 + seed)
        self.err8 = r.uniform(-0.015, 0.015)
        units = [4.0 * (1 + 0.01 * r.gauss(0, 1)) for _ in range(4)]
        ct = [145.0 + sum(u * 2 ** b for b, u in enumerate(units) if k >> b & 1)
              for k in range(_CODES)]
        self.sh = [1 + c / 1000.0 for c in ct]
        self.comp = r.gauss(0, 0.009)
        self.offset = r.gauss(0, 0.002)
        self.gain = r.gauss(0, 0.003)
        self.noise_vref = noise_vref

    def err(self, code: int) -> float:
        return (1 + self.err8) * self.sh[code] / self.sh[NOMINAL_CODE] - 1

    def __call__(self, params, xs, *, trim: int = 8, seed: int = 1, noise: bool = False,
                 workdir=None):
        r = _random.Random(seed * 7919 + trim + len(xs))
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


@pytest.mark.parametrize("seed", [1, 2])
def test_trim_bench_procedure_on_a_synthetic_part(seed, tmp_path):
    chan = SyntheticChannel(seed)
    figs = trim_bench.run(chan, None, seed, tmp_path, "tt")
    assert figs["code_err_steps"] <= 1
    # the exhaustive search finds the part's own errors
    assert figs["errs"] == pytest.approx([chan.err(k) for k in range(_CODES)], abs=1.5e-3)
    assert json.loads((tmp_path / "trim_record.json").read_text())["code"] == figs["trim_code"]
