"""The conversion logic against the ideal arithmetic: comparator bits from the ideal difference
equations are fed to klastep_ctrl in Icarus, and each word, N1, N2 and ovr must equal
klastep.ideal's. Also checks the filter's exact division by 174 over the whole range of D."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from klastep.ideal import convert, word

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))


def test_reciprocal_division_is_exact():
    """The filter's multiply-and-shift division by 174 equals floor division over every D."""
    # the filter divides by 174 as (u * 12341861) >> 31 on u = 32 D + 87 + 174 * 16384
    m = 12341861
    d = np.arange(-56200, 56201, dtype=object)   # |D| <= 128 * 435 + 435 = 56115
    u = 32 * d + 87 + 174 * 16384
    assert all(u > 0) and all(u < 2**24)
    assert all((u * m) >> 31 == u // 174)


def test_words_match_ideal(tmp_path):
    """The RTL, fed the ideal comparator bits in Icarus, gives the ideal arithmetic's counts,
    code and ovr."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    xs = list(np.linspace(-0.85, 0.85, 69)) + [0.0, 1e-4, -1e-4, 0.5, -0.5]
    ref = [convert(float(x)) for x in xs]
    bits = tmp_path / "bits.txt"
    bits.write_text("".join("".join(map(str, r["bits1"] + r["bits2"])) + "\n" for r in ref))
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *RTL,
                    str(ROOT / "tb" / "tb_ctrl_bits.sv")], check=True, timeout=120)
    out = subprocess.run(["vvp", "-n", str(vvp), f"+bits={bits}"], check=True,
                         capture_output=True, text=True, timeout=120).stdout
    words = [line.split()[1:] for line in out.splitlines() if line.startswith("WORD")]
    assert len(words) == len(ref)
    for r, w in zip(ref, words):
        k, n1, n2, code, ovr = map(int, w)
        assert (n1, n2) == (r["n1"], r["n2"])
        assert (code, bool(ovr)) == word(r["n1"], r["n2"])
        assert (code, bool(ovr)) == (r["code"], r["ovr"])
