"""Writes build/extracted/CELL.merged.spice from Magic's extraction build/extracted/CELL.spice
(`signoff extract`): parallel fingers of one transistor become one device, shorted dummies go.

Magic extracts every finger of the drawn OTA as its own PSP instance (230, dummies among them,
for the 27 transistors of the schematic; the CMFB's 16 are single fingers), and the channel's
transient time goes with the number of PSP instances ("Kit and tool notes", "Found on the first
channel"). Fingers in parallel (same model, gate, bulk, length and the same pair of drain and
source nets) are summed into one device: w, ad, as, pd and ps add up, ng counts the fingers. A
device whose drain, source and gate are one net (a tied dummy) carries no current and is dropped,
as LVS drops it. Every wiring capacitor and every other device is kept.

It refuses what it cannot merge truly: fingers of one group with unequal widths (ng splits w
evenly), a device with m (copies, not fingers), a device without its junction areas. After the
merge it checks, from the written lines, that each merged device's w, junction areas and finger
count are the sums of its fingers and that the total capacitance is unchanged.

    python3 layout/merge.py ota cmfb
"""
from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")


def value(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


class MergeError(ValueError):
    """An extraction the merge cannot turn into an equal netlist."""


def merge(lines: list[str]) -> list[str]:
    out, groups, order = [], {}, []
    for line in lines:
        tok = line.split()
        if not tok or tok[0][0] not in "Xx" or len(tok) < 6 or tok[5] not in MOS:
            out.append(line)
            continue
        name, d, g, s, b, model = tok[:6]
        params = dict(p.split("=", 1) for p in tok[6:])
        missing = [p for p in SUMMED + ("l",) if p not in params]
        if missing:
            raise MergeError(f"device without {', '.join(missing)}: {line.strip()}")
        if "m" in params:
            raise MergeError(f"device with m (copies, not fingers): {line.strip()}")
        if d == s == g:
            continue                                      # tied dummy
        if d > s:                                         # one orientation a pair of nets
            d, s = s, d
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("ng",)))
        key = (model, d, g, s, b, rest)
        if key not in groups:
            groups[key] = {"name": name, "ng": 0, "finger_w": None, **{k: 0.0 for k in SUMMED}}
            order.append(key)
            out.append(key)
        grp = groups[key]
        ng = int(params.get("ng", 1))
        finger_w = value(params["w"]) / ng
        if grp["finger_w"] is None:
            grp["finger_w"] = finger_w
        elif abs(finger_w - grp["finger_w"]) > 1e-3 * grp["finger_w"]:
            raise MergeError(f"fingers of {grp['name']} have unequal widths "
                             f"({grp['finger_w']:.4g} and {finger_w:.4g} m): {line.strip()}")
        grp["ng"] += ng
        for k in SUMMED:
            grp[k] += value(params[k])
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        model, d, g, s, b, rest = item
        grp = groups[item]
        extra = " ".join(f"{k}={v}" for k, v in rest)
        text.append(f"{grp['name']} {d} {g} {s} {b} {model} w={grp['w']:.6g} "
                    f"ad={grp['ad']:.6g} as={grp['as']:.6g} pd={grp['pd']:.6g} "
                    f"ps={grp['ps']:.6g} ng={grp['ng']} {extra}\n")
    return text


def totals(lines: list[str]) -> tuple[dict, float]:
    """Sums of w, junction areas and fingers by (model, gate, bulk, l), and the total
    capacitance of the C elements, of a netlist's lines (tied dummies left out)."""
    dev, cap = {}, 0.0
    for line in lines:
        tok = line.split()
        if not tok:
            continue
        if tok[0][0] in "Cc" and len(tok) >= 4:
            cap += value(tok[3])
            continue
        if tok[0][0] not in "Xx" or len(tok) < 6 or tok[5] not in MOS:
            continue
        d, g, s = tok[1:4]
        if d == s == g:
            continue
        params = dict(p.split("=", 1) for p in tok[6:])
        key = (tok[5], g, tok[4], params["l"])
        # drain and source may swap sides in the merge: their areas and perimeters are summed
        acc = dev.setdefault(key, {"w": 0.0, "ad+as": 0.0, "pd+ps": 0.0, "ng": 0})
        acc["w"] += value(params["w"])
        acc["ad+as"] += value(params["ad"]) + value(params["as"])
        acc["pd+ps"] += value(params["pd"]) + value(params["ps"])
        acc["ng"] += int(params.get("ng", 1))
    return dev, cap


def check(before: list[str], after: list[str]) -> None:
    """The merged netlist holds the same widths, junction areas, fingers and capacitance."""
    d0, c0 = totals(before)
    d1, c1 = totals(after)
    if set(d0) != set(d1):
        raise MergeError("the merged netlist's devices differ from the extraction's")
    for key, a in d0.items():
        for k, v in a.items():
            if abs(d1[key][k] - v) > 1e-5 * max(abs(v), 1e-18):     # 6 digits written
                raise MergeError(f"{key}: {k} sums to {d1[key][k]:.6g} merged, {v:.6g} extracted")
    if abs(c1 - c0) > 1e-5 * max(c0, 1e-18):
        raise MergeError(f"total capacitance {c1:.6g} F merged, {c0:.6g} F extracted")


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    for cell in sys.argv[1:]:
        src = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not src.is_file():
            raise SystemExit(f"merge: {src.relative_to(ROOT)} is missing: run signoff extract")
        lines = src.read_text().splitlines(keepends=True)
        try:
            merged = merge(lines)
            check(lines, merged)
        except MergeError as e:
            raise SystemExit(f"merge: {cell}: {e}") from e
        dst = src.with_name(f"{cell}.merged.spice")
        dst.write_text("* generated by layout/merge.py from Magic's extraction: parallel fingers "
                       "merged\n" + "".join(merged))
        n_in = sum(1 for l in lines if any(m in l for m in MOS))
        n_out = sum(1 for l in merged if any(m in l for m in MOS))
        print(f"{dst.relative_to(ROOT)}: {n_in} transistors in, {n_out} out")


if __name__ == "__main__":
    main()
