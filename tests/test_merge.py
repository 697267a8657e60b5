"""layout/merge.py: parallel fingers become one device with their sums; what it cannot merge
truly is refused; the check finds a merged netlist that lost width or capacitance."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge  # noqa: E402

CASES = ROOT / "tests" / "cases"


def lines(name):
    return (CASES / name).read_text().splitlines(keepends=True)


def test_fingers_merge_into_one_device_with_their_sums():
    src = lines("merge_fingers.spice")
    out = merge.merge(src)
    devs = [l for l in out if "sg13_lv_pmos" in l]
    assert len(devs) == 1                       # the tied dummy is dropped
    p = dict(t.split("=", 1) for t in devs[0].split()[6:])
    assert merge.value(p["w"]) == pytest.approx(8e-6)
    assert int(p["ng"]) == 2
    assert merge.value(p["ad"]) + merge.value(p["as"]) == pytest.approx(6e-12)
    assert sum(1 for l in out if l.startswith("C")) == 2
    merge.check(src, out)


@pytest.mark.parametrize("case, words", [("merge_unequal_fingers.spice", "unequal widths"),
                                         ("merge_with_m.spice", "with m"),
                                         ("merge_no_junctions.spice", "without ad")])
def test_refuses_what_it_cannot_merge(case, words):
    with pytest.raises(merge.MergeError, match=words):
        merge.merge(lines(case))


def test_check_finds_lost_width_and_capacitance():
    src = lines("merge_fingers.spice")
    out = merge.merge(src)
    narrow = [l.replace("w=8e-06", "w=6e-06") for l in out]
    with pytest.raises(merge.MergeError, match="w sums"):
        merge.check(src, narrow)
    no_cap = [l for l in out if not l.startswith("C1")]
    with pytest.raises(merge.MergeError, match="capacitance"):
        merge.check(src, no_cap)
