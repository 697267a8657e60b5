"""The residue bench's arithmetic: the step-1 fit of G1 and the picks of its two inputs, on the
ideal arithmetic. No simulation runs here."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import residue  # noqa: E402
from klastep import ideal  # noqa: E402
from klastep_tb import VREF, BenchError  # noqa: E402


def trajectory(x, offset=0.0, g1=1.0, vos=0.0):
    """Step 1 of the ideal modulator: the bits (+-1) and v2 after each cycle (Vref), v2 scaled by
    g1, with an INT2 offset vos (Vref) at its output and integrated at half a vos a cycle."""
    v1 = v2 = 0.0
    bits, v2s = [], []
    for n in range(ideal.CYCLES):
        d = 1 if x + 2 * v1 + v2 + offset > 0 else -1
        v2 += 0.5 * v1
        v1 += 0.5 * (x - d)
        bits.append(d)
        v2s.append(g1 * v2 + vos * (1 + 0.5 * (n + 1)))
    return bits, v2s


@pytest.mark.parametrize("xs", [(-0.6285, 0.62873), (0.24, -0.3), (0.0013, 0.7), (-0.5, -0.45)])
def test_fit_gives_g1_one_on_the_ideal_arithmetic(xs):
    runs = [trajectory(x) for x in xs]
    for offsets in (True, False):
        g1, x_eff, rms = residue.fit_g1(runs, offsets=offsets)
        assert g1 == pytest.approx(1.0, abs=1e-12)
        assert x_eff == pytest.approx(list(xs), abs=1e-12)
        assert rms < 1e-12


def test_fit_reads_a_scale_and_sets_offsets_and_comparator_apart():
    # a comparator offset changes the bits only; the bits are read, so G1 holds
    runs = [trajectory(0.24, offset=0.03, g1=0.995, vos=1e-3 / VREF),
            trajectory(-0.3, offset=0.03, g1=0.995, vos=1e-3 / VREF)]
    assert residue.fit_g1(runs)[0] == pytest.approx(0.995, abs=1e-9)
    # without the offset terms, 1 mV of INT2 offset moves G1 by several tenths of a percent
    assert abs(residue.fit_g1(runs, offsets=False)[0] - 0.995) > 2e-3


def test_fit_refuses_data_without_a_scale():
    bits, _ = trajectory(0.2)
    with pytest.raises(BenchError):
        residue.fit_g1([(bits, [0.0] * ideal.CYCLES)])


def test_weighted_sum_after_30_cycles_is_n1():
    for x in (-0.6285, 0.1, 0.62873):
        s = ideal.run_step(x)
        bits = [1 if b else -1 for b in s.bits]
        assert residue.weighted_sum(bits, ideal.CYCLES) == s.n


def test_vector_steps_match_the_ideal_arithmetic():
    xs = np.linspace(-0.7, 0.7, 57)
    for offset in (0.0, 0.02):
        n1, v2, bits = residue.ideal_steps(xs, offset)
        for k, x in enumerate(xs):
            s = ideal.run_step(float(x), offset)
            assert n1[k] == s.n and v2[k] == pytest.approx(s.v2, abs=1e-12)
            assert list(bits[k]) == s.bits


def test_first_input_is_the_fixed_one_with_a_large_residue():
    assert residue.first_input() == residue.X_FIRST
    r = ideal.run_step(residue.X_FIRST).v2
    assert 0.35 <= r <= 0.45
    # the residue stays on target 0.5 mV either way
    for dx in (-0.5e-3 / VREF, 0.5e-3 / VREF):
        assert abs(ideal.run_step(residue.X_FIRST + dx).v2 - residue.FIRST_TARGET) \
            <= residue.BAND


@pytest.mark.parametrize("v2, target", [(0.45, -0.35), (0.40, -0.35), (-0.1, 0.35),
                                        (0.05, -0.35), (-0.45, 0.35)])
def test_second_target_lies_away_within_range(v2, target):
    assert residue.second_target(v2) == pytest.approx(target)


def path(x, shift, offset, g1=1.0, vos=0.0):
    bits, v2s = trajectory(x + shift, offset, g1, vos)
    v2v = [v * VREF for v in v2s]
    return residue.Path1(x, bits, v2v, int(residue.weighted_sum(bits, ideal.CYCLES)), v2v[-1],
                         0.0)


@pytest.mark.parametrize("shift, offset", [(0.0, 0.0), (1e-3, 0.0), (-2e-3, 0.01),
                                           (0.5e-3, -0.04), (3e-3, 0.043), (-1e-3, -0.02)])
def test_second_pick_spans_the_residues(shift, offset):
    """A part with an input offset and a comparator offset: the first transient's residue, the
    second input picked from it, and the span the part then gives."""
    a = path(residue.X_FIRST, shift, offset, g1=0.997, vos=0.5e-3 / VREF)
    s, u = residue.prediction(a)
    assert s == pytest.approx(shift, abs=2e-3)
    xb = residue.pick_input(residue.second_target(a.vtwo / VREF), s, u)
    b = path(xb, shift, offset, g1=0.997, vos=0.5e-3 / VREF)
    assert abs(b.vtwo - a.vtwo) / VREF >= residue.SPAN_MIN


def test_read_path_checks_bits_against_the_count():
    bits, v2s = trajectory(0.3)
    n1 = int(residue.weighted_sum(bits, ideal.CYCLES))
    figs = {"vtwo": 0.1, "vcs": 0.12}
    for n in range(1, ideal.CYCLES + 1):
        figs[f"b{n}"] = 1.2 if bits[n - 1] > 0 else 0.0
        figs[f"w{n}"] = v2s[n - 1] * VREF
    word = n1 & 0x3FF
    for b in range(10):
        figs[f"s_n1_{b}"] = 1.2 if (word >> b) & 1 else 0.0
    p = residue.read_path(figs, 0.3, 1.2, "t")
    assert p.n1 == n1 and p.bits == bits
    figs["b3"] = 1.2 - figs["b3"]
    with pytest.raises(BenchError):
        residue.read_path(figs, 0.3, 1.2, "t")
    figs["b3"] = 0.6
    with pytest.raises(BenchError):
        residue.read_path(figs, 0.3, 1.2, "t")
