"""The ideal arithmetic of the plan (architecture, "Arithmetic"), which the RTL, the benches and
the trim chooser rely on."""
import numpy as np
import pytest

from klastep.ideal import G_IDEAL, VREF, convert, count, ideal_code, run_step, word


def test_residue_identity_and_range():
    """Over the full scale the step-1 residue equals 0.25 (435 x - N1) and stays within the
    plan's range."""
    worst_v2, worst_x2 = 0.0, 0.0
    for x in np.linspace(-0.8, 0.8, 4001):
        s = run_step(float(x))
        assert s.v2 == pytest.approx(0.25 * (435 * x - s.n), abs=1e-9)
        worst_v2 = max(worst_v2, abs(s.v2))
        worst_x2 = max(worst_x2, abs(G_IDEAL * s.v2))
    assert worst_v2 <= 0.61 + 1e-3
    assert worst_x2 <= 0.71 + 1e-3


def test_error_within_plan():
    """Every ideal code lies within the plan's 0.36 LSB of the input over 20,001 inputs."""
    errs = []
    for x in np.linspace(-0.8, 0.8, 20001):
        r = convert(float(x))
        d = 128 * r["n1"] + r["n2"]
        errs.append((d / 55680 - x) * 10240)
    assert max(map(abs, errs)) <= 0.36


def test_counter_weights():
    """A single +1 bit at position i is counted with weight 29 - i by the cascaded counters."""
    # a single +1 at position i counts 29 - i (the -1s elsewhere subtract theirs)
    for i in range(30):
        bits = [0] * 30
        bits[i] = 1
        assert count(bits) - count([0] * 30) == 2 * max(29 - i, 0)


def test_word_clamps_and_flags():
    """The word clamps at the code range's ends and raises ovr there."""
    assert word(0, 0) == (8192, False)
    code, ovr = word(435, 435)
    assert code == 16383 and ovr
    code, ovr = word(-435, -435)
    assert code == 0 and ovr
    assert word(360, -435)[1] and not word(300, 0)[1]


def test_ideal_code_scale():
    """The ideal quantiser maps +0.6 V to full scale and -70% to its code."""
    assert ideal_code(0.6) == pytest.approx(8192 + 8192)
    assert ideal_code(-0.56 * VREF) == pytest.approx(8192 - 0.56 * 10240)
