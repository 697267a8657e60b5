"""The bench library's own checks: what it refuses (a half-level logic output, a malformed trim
record, a missing environment) it refuses with a clear error, and the decks it writes hold the
parts the benches rely on. No simulation runs here."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import klastep_tb as tb  # noqa: E402


def test_word_from_reads_msb_first_and_signed():
    figs = {f"s_n1_{b}": (1.2 if b in (9, 0) else 0.0) for b in range(10)}
    assert tb.word_from(figs, "s", 1.2, 10, "n1") == 0b1000000001
    assert tb.word_from(figs, "s", 1.2, 10, "n1", signed=True) == 0b1000000001 - 1024


def test_word_from_refuses_half_levels_and_missing_bits():
    figs = {f"c_data_{b}": 0.0 for b in range(14)}
    figs["c_data_5"] = 0.6
    with pytest.raises(tb.BenchError):
        tb.word_from(figs, "c", 1.2, 14, "data")
    del figs["c_data_5"]
    with pytest.raises(tb.BenchError):
        tb.word_from(figs, "c", 1.2, 14, "data")


def test_not_run_by_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(tb.BenchError):
        tb.corner_from_env()


def test_deck_holds_logic_bridges_and_uic(tmp_path, monkeypatch):
    for name in ("klastep_cosim", "klastep_cosim_counts"):
        assert (ROOT / "build" / "cosim" / name).is_file(), "run `make rtl` first"
    c = tb.Corner("tt", tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, 1.2, 1.2, 0.925,
                  0.175, 0.55, 27.0, "tt")
    deck = tb.conversion_deck(c, [tb.Segment(0.1, 5)], counts=False, cycles=64, title="t")
    assert "d_cosim" in deck and "uic" in deck and "Rsp srcp vinp 500" in deck
    # trim code 5 = 0101 on trim3..trim0 pins
    assert "Vt0 trim0_in 0 pwl(0.000000e+00 1.200000)" in deck
    assert "Vt1 trim1_in 0 pwl(0.000000e+00 0.000000)" in deck
    with pytest.raises(tb.BenchError):
        tb.conversion_deck(c, [tb.Segment(0.1)], counts=False, cycles=64, title="t",
                           t_first=1.05e-6)


def _key_setup(tmp_path, header_text):
    work = tmp_path / "w"
    work.mkdir(parents=True, exist_ok=True)
    (work / "h.spice").write_text(header_text)
    (work / "n.spice").write_text(".subckt a x\nR1 x 0 1k\n.ends\n")
    c = tb.Corner("ss_cold", work / "h.spice", work / "n.spice", work, 1.08, 1.08, 0.925,
                  0.175, 0.55, -40.0, "ss")
    deck = f"t\n.include {c.header}\n.include {c.netlist}\n.temp 27\n.tran 1n 1u\n.end\n"
    return c, deck


def test_shared_key_follows_content_not_names(tmp_path):
    c1, d1 = _key_setup(tmp_path / "a", "* ss_cold\n.lib m.lib mos_ss\n.temp -40\n")
    c2, d2 = _key_setup(tmp_path / "b", "* ss_hot\n.lib m.lib mos_ss\n.temp 105\n")
    # the deck sets 27 C itself: the two corners' searches are one deck
    assert tb.shared_key(c1, d1) == tb.shared_key(c2, d2)
    # a cell that differs, a process that differs, or a deck that keeps the header's temperature
    c2.netlist.write_text(".subckt a x\nR1 x 0 2k\n.ends\n")
    assert tb.shared_key(c1, d1) != tb.shared_key(c2, d2)
    c3, d3 = _key_setup(tmp_path / "c", "* ss_cold\n.lib m.lib mos_ff\n.temp -40\n")
    assert tb.shared_key(c1, d1) != tb.shared_key(c3, d3)
    assert (tb.shared_key(c1, d1.replace(".temp 27\n", ""))
            != tb.shared_key(c2, d2.replace(".temp 27\n", "")))


def test_shared_key_refuses_a_missing_include(tmp_path):
    c, deck = _key_setup(tmp_path, ".temp 27\n")
    c.netlist.unlink()
    with pytest.raises(tb.BenchError):
        tb.shared_key(c, deck)


def test_shared_run_reads_back_the_same_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(tb, "SHARED", tmp_path / "shared")
    figs = []
    for corner in ("a", "b"):
        c, _ = _key_setup(tmp_path / corner, f"* {corner}\n.temp 50\n")
        deck = (f"divider\n.include {c.header}\n.include {c.netlist}\n.temp 27\n"
                "V1 1 0 1\nR1 1 2 1k\nR2 2 0 3k\n.control\nop\nlet half = v(2)\nprint half\n"
                ".endc\n.end\n")
        figs.append(tb.run_shared(c, "div", deck))
        assert (c.workdir / "div.log").is_file()
    assert figs[0] == figs[1] == {"half": pytest.approx(0.75)}
    # the second corner did not run ngspice: its log says where the figures came from
    assert "not run again" in ((tmp_path / "b" / "w" / "div.log").read_text())
    assert "not run again" not in ((tmp_path / "a" / "w" / "div.log").read_text())
