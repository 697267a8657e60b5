"""The real-number model (model/klastep_model.sv through model/run.py): the design values give
the ideal arithmetic's codes, a known non-ideality moves the code as the difference equations
say, and bad parameter files and garbled records fail with a clear error."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
# The root goes first again: tests/test_benches.py puts benches/ first, where benches/model.py
# would shadow the package `model`.
sys.path.insert(0, str(ROOT))

from klastep import ideal  # noqa: E402
from model.run import ModelError, convert, parse, ramp, sine  # noqa: E402

DESIGN = ROOT / "model" / "design.params"     # the design values, hand-written
GAINS = ["ota_gain_db_0mv", "ota_gain_db_200mv", "ota_gain_db_400mv", "ota_gain_db_600mv",
         "ota_gain_db_800mv"]
RESETS = ["rst1_v1_left", "rst1_v2_left", "rst2_v1_left", "rst2_v2_left"]
# the difference equations' own channel: no offset, no leak, no reset leftover
IDEAL = {"comp_offset_mv": 0, **{g: 200 for g in GAINS}, **{r: 0 for r in RESETS}}


@pytest.fixture(scope="session", autouse=True)
def model_built():
    """Build the model once a session (make runs the Verilator build under a lock)."""
    for tool in ("make", "verilator", "iverilog"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True, timeout=600)


def params_with(tmp_path, **values) -> Path:
    """design.params with some values replaced (each name must be there once)."""
    text = DESIGN.read_text()
    for name, v in values.items():
        text, n = re.subn(rf"^{name}\s+\S+", f"{name} {v}", text, flags=re.M)
        assert n == 1, name
    p = tmp_path / "p.params"
    p.write_text(text)
    return p


def reference(x, a1=0.5):
    """The difference equations with INT1's coefficient a1 (klastep.ideal has a1 = 0.5)."""
    def step(u):
        v1 = v2 = 0.0
        bits = []
        for _ in range(ideal.CYCLES):
            d = 1 if u + 2 * v1 + v2 > 0 else 0
            v2 += 0.5 * v1
            v1 += a1 * (u - (1 if d else -1))
            bits.append(d)
        return ideal.count(bits), v2
    n1, v2 = step(x)
    n2, _ = step(ideal.G_IDEAL * v2)
    return n1, n2


def test_design_values_give_ideal_codes(tmp_path):
    """The model at the design values converts like the ideal arithmetic."""
    xs = [float(x) for x in np.linspace(-0.8, 0.8, 161)] + [0.0, 1e-4, -1e-4, 0.2401, -0.6127]
    for seed in (0, 1):
        convs = convert(DESIGN, xs, seed=seed, noise=False, workdir=tmp_path)
        diff = [c.code - ideal.convert(x)["code"] for c, x in zip(convs, xs)]
        assert max(abs(d) for d in diff) <= 1, (seed, diff)
        assert [c.ovr for c in convs] == [int(ideal.convert(x)["ovr"]) for x in xs]


def test_ideal_parameters_give_the_equations_counts(tmp_path):
    """With ideal parameters the model's counts are the difference equations'."""
    xs = [float(x) for x in np.linspace(-0.79, 0.79, 41)]
    convs = convert(params_with(tmp_path, **IDEAL), xs, seed=0, workdir=tmp_path)
    for c, x in zip(convs, xs):
        r = ideal.convert(x)
        assert (c.n1, c.code) == (r["n1"], r["code"])
        assert abs(c.n2 - r["n2"]) <= 2


def test_a1_low_moves_the_code_as_the_equations_say(tmp_path):
    """A 5% low a1 moves D as the difference equations predict."""
    # a1 5% low makes the step-1 residue 5% small: D - 55680 x = -0.05 * 128 (435 x - N1).
    # At x = 0.5 N1 moves from 217 to 219, so D rises by about 0.05 * 128 * 1.5 = 9.6.
    p = params_with(tmp_path, **IDEAL, a1=0.475)
    (c,) = convert(p, [0.5], seed=0, workdir=tmp_path)
    n1, n2 = reference(0.5, a1=0.475)
    assert c.n1 == n1 == 219
    d_model = 128 * c.n1 + c.n2
    assert abs(d_model - (128 * n1 + n2)) <= 2
    assert 6 <= d_model - ideal.D_FULL * 0.5 <= 13
    assert c.code == ideal.convert(0.5)["code"] + 2
    # and over many inputs the residue gain error regresses to -5%
    xs = [float(x) for x in np.linspace(-0.6, 0.6, 301)]
    convs = convert(p, xs, seed=0, workdir=tmp_path)
    x = np.array(xs)
    n1 = np.array([c.n1 for c in convs], float)
    dd = 128 * n1 + np.array([c.n2 for c in convs]) - ideal.D_FULL * x
    r = 128 * (ideal.WEIGHT_SUM * x - n1)
    e = np.linalg.lstsq(np.column_stack([np.ones_like(r), r]), dd, rcond=None)[0][1]
    assert -0.055 < e < -0.045


def test_sine_and_ramp_records(tmp_path):
    """The ramp and sine modes give records of the asked length and inputs."""
    convs = ramp(DESIGN, x0=-0.5, x1=0.5, n=11, workdir=tmp_path)
    assert [round(c.x, 6) for c in convs] == [round(-0.5 + 0.1 * k, 6) for k in range(11)]
    assert all(abs(c.code - ideal.convert(c.x)["code"]) <= 1 for c in convs)
    # the sine's x is its value at step 1's weight centre: at 1 kHz the weighted mean of the
    # samples differs from it by far less than a code (at 61 kHz by 3%, architecture "Budgets")
    convs = sine(DESIGN, amp_dbfs=-1, fin_hz=1e3, n=64, noise=False, workdir=tmp_path)
    peak = 0.8 * 10 ** (-1 / 20)
    assert peak * 0.9 < max(abs(c.x) for c in convs) <= peak
    assert all(abs(c.code - ideal.ideal_code(c.x * ideal.VREF)) <= 1.5 for c in convs)


def test_noise_is_seeded(tmp_path):
    """Noise with one seed repeats exactly, and another seed differs."""
    xs = [0.1234] * 64
    a = convert(DESIGN, xs, seed=3, noise=True, workdir=tmp_path)
    b = convert(DESIGN, xs, seed=3, noise=True, workdir=tmp_path)
    c = convert(DESIGN, xs, seed=4, noise=True, workdir=tmp_path)
    assert [v.code for v in a] == [v.code for v in b]
    assert [v.code for v in a] != [v.code for v in c]
    assert len({v.code for v in a}) > 1


def test_missing_params_file_fails(tmp_path):
    """A missing parameter file is an error, not a default."""
    with pytest.raises(ModelError, match="does not exist"):
        convert(tmp_path / "none.params", [0.1], workdir=tmp_path)


@pytest.mark.parametrize("edit, message", [
    (lambda t: re.sub(r"^a1\s+\S+", "a1 0.5x", t, flags=re.M), "a1 is not a number"),
    (lambda t: re.sub(r"^sh_gain_3\s.*\n", "", t, flags=re.M), "lacks parameter sh_gain_3"),
    (lambda t: t + "a3 2\n", "unknown parameter a3"),
    (lambda t: t + "a2 0.5\n", "a2 given twice"),
    (lambda t: t + "vref 0.75 0.8\n", "need `name value`"),
])
def test_garbled_params_file_fails(tmp_path, edit, message):
    """A parameter file with a bad, missing, unknown or repeated entry stops the model with its
    message."""
    p = tmp_path / "bad.params"
    p.write_text(edit(DESIGN.read_text()))
    with pytest.raises(ModelError, match=re.escape(message)):
        convert(p, [0.1], workdir=tmp_path)


@pytest.mark.parametrize("text", [
    "CONV 0 0.1 43 -12 9216 0\nCONV 1 0.2 87 3 x 0\nDONE 2\n",      # a field not a number
    "CONV 0 0.1 43 -12 9216 0\nCONV 2 0.2 87 3 9728 0\nDONE 2\n",    # a conversion missing
    "CONV 0 0.1 43 -12 9216 0\nCONV 1 0.2 87 3 9728\nDONE 2\n",      # a field short
    "CONV 0 0.1 43 -12 9216 0\nCONV 1 0.2 87 3 16384 0\nDONE 2\n",   # code out of range
    "CONV 0 0.1 43 -12 9216 0\nCONV 1 0.2 87 3 9728 0\n",            # no end line
    "CONV 0 0.1 43 -12 9216 0\nDONE 1\n",                            # fewer than asked for
])
def test_run_refuses_garbled_record(text):
    """A record with a garbled, short or out-of-range line is refused."""
    with pytest.raises(ModelError):
        parse(text, 2)


def test_run_reads_a_good_record():
    """A well-formed record is read back field by field."""
    convs = parse("CONV 0 0.1 43 -12 9216 0\nCONV 1 0.2 87 3 9728 1\nDONE 2\n", 2)
    assert [(c.n1, c.n2, c.code, c.ovr) for c in convs] == [(43, -12, 9216, 0), (87, 3, 9728, 1)]


def test_icarus_runs_the_same_model(tmp_path):
    """The Icarus image (the logic bench's simulator) gives the Verilator build's record."""
    (tmp_path / "l.txt").write_text("0.5\n-0.3\n0.01\n")
    recs = []
    for cmd in (["vvp", "-n", str(ROOT / "build/model/tb_model.vvp")],
                [str(ROOT / "build/model/klastep_model")]):
        out = tmp_path / "o.txt"
        subprocess.run(cmd + [f"+params={DESIGN}", "+mode=list", "+in=l.txt", f"+out={out}",
                              "+noise=1", "+seed=2"], cwd=tmp_path, check=True,
                       capture_output=True, timeout=120)
        recs.append(out.read_text())
    assert recs[0] == recs[1] and "DONE 3" in recs[0]


def test_codes_gives_each_input_its_line(capsys):
    """`make codes` converts each input on its own line: beyond full scale with ovr, and a NaN,
    a word or an input beyond the pins' +-1.4 Vref refused on its line with exit status 2."""
    from model import codes
    rc = codes.main(["0.25", "nan", "1.2", "abc", "-1.5", "-0.5"])
    out = capsys.readouterr().out.splitlines()
    rows = out[2:]
    assert rc == 2 and len(rows) == 6
    assert rows[0].split()[2:5] == ["10752", "10752", "0"]
    assert "not a number" in rows[1] and "not a number" in rows[3]
    assert rows[2].split()[-1] == "1"
    assert "beyond" in rows[4]
    assert rows[5].split()[-1] == "0"
    assert codes.main(["0.1", "-0.1"]) == 0
