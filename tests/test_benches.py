"""The bench library's own checks: what it refuses (a half-level logic output, a malformed trim
record, a missing environment) it refuses with a clear error, the decks it writes hold the
parts the benches rely on, and the CI tally counts devices through the hierarchy. No simulation
runs here."""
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


def test_benches_share_no_results():
    # R4-4: no store of runs to read back, and no bench that starts several ngspice at once
    for name in ("run_shared", "shared_key", "SHARED", "READ_BACK", "run_parallel"):
        assert not hasattr(tb, name)
    for bench in ("residue", "channel", "model", "trim"):
        text = (ROOT / "benches" / f"{bench}.py").read_text()
        assert "shared-runs" not in text and "run_parallel" not in text
    assert "ThreadPoolExecutor" not in (ROOT / "model" / "extract.py").read_text()


def test_tally_counts_devices_through_levels():
    sys.path.insert(0, str(ROOT / "doc"))
    import ci_tally
    cells = ci_tally.subckts(
        ".subckt leaf a b\nX1 a b 0 0 sg13_lv_nmos w=1u l=0.13u\nX2 a b 0 0 sg13_lv_pmos\n"
        "+ w=2u l=0.13u\nXC a b cap_cmim w=1u l=1u\n.ends\n"
        ".subckt top a\nXA a 0 leaf\nXB a 0\n+ leaf\nXM a 0 0 0 sg13_lv_nmos w=1u l=1u\n.ends\n")
    assert cells == {"leaf": ["sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"],
                     "top": ["leaf", "leaf", "sg13_lv_nmos"]}
    total, per = ci_tally.channel_devices()
    assert total == sum(per.values()) and per["ota"] % 3 == 0 and total > 300
