"""Writes doc/results.md and the results table of README.md from finished `signoff run`s of the
channel's configuration and the drawn OTA's (their folders, default build/signoff/klastep and
build/signoff/ota: report.json, spec/values.csv).

    python3 doc/results.py --run "what run this was" [--channel DIR] [--ota DIR]

Each row names the view it ran on and one status: met, missed (its limit, or its stretch limit,
not held somewhere) or reported (no limit). The tables are generated; the run's description names
the run that made every figure.
"""
from __future__ import annotations

import argparse
import csv
import json
import re
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"
EXTRACTED = "schematic, OTA and CMFB extracted"
# the view each bench runs on: its blocks as transistors from their schematics, the drawn OTA and
# CMFB from their extraction where the bench holds them, the model, the RTL or the routed logic
VIEW = {"model": "model", "trim": "model", "logic": "RTL", "flow": "routed gates",
        "comp": "schematic", "clkgen": "schematic", "bootsw": "schematic"}
# cases that no bench of the project measures yet, each listed on signoff/pending: a row's status
# names the case beside what its bench measured
UNBENCHED = {"switch_gate_stress": ("in conversion", "missed in the first reset window after "
                                    "power-up (ss_cold, ss_hot)")}


def spec_rows(config: str) -> list[dict]:
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    cfg = tomllib.loads((ROOT / config).read_text())
    rows = spec_rows(cfg["include"]) if "include" in cfg else []
    return rows + cfg.get("spec", [])


def read_values(run: Path) -> dict:
    """row -> [(where, value, unit)] from a run's spec/values.csv."""
    vals = defaultdict(list)
    with (run / "spec" / "values.csv").open() as f:
        for v in csv.DictReader(f):
            vals[v["row"]].append((v["where"], float(v["value"]), v["unit"]))
    return vals


def limit_text(r: dict) -> str:
    parts = [f"at least {r['min']:g}" if "min" in r else "",
             f"at most {r['max']:g}" if "max" in r else ""]
    return ", ".join(p for p in parts if p) or "no limit"


def status_of(r: dict, nums: list[float], reported: dict) -> str:
    """met, missed or reported; a row whose values and report disagree is an error."""
    if not nums:
        return "not run"
    if "min" not in r and "max" not in r:
        return "reported"
    held = all(("min" not in r or x >= r["min"]) and ("max" not in r or x <= r["max"])
               for x in nums)
    rep = reported.get(r["name"])
    if rep in ("pass", "fail") and (rep == "pass") != held:
        raise SystemExit(f"results: row {r['name']} reads {'met' if held else 'missed'} from its "
                         f"values but {rep} in the report")
    word = "met" if held else "missed"
    if r["name"] in UNBENCHED:
        measured, case = UNBENCHED[r["name"]]
        word = f"{word} {measured}; {case}"
    return word + " (stretch)" if r.get("stretch") else word


def view_of(r: dict) -> str:
    if r["name"] in ("model_agreement", "model_residue_agreement"):
        return "model against " + EXTRACTED
    return VIEW.get(r["figure"].split(".")[0], EXTRACTED)


def channel_rows(run: Path) -> list[dict]:
    vals = read_values(run)
    report = json.loads((run / "report.json").read_text())
    reported = {i["name"]: i["status"] for i in report["checks"]["spec"]["items"]}
    out = []
    for r in spec_rows("signoff/klastep.toml"):
        v = vals.get(r["name"], [])
        nums = [x for _, x, _ in v]
        worst = None
        if nums:
            if "min" in r and "max" not in r:
                worst = min(v, key=lambda t: t[1])
            elif "max" in r and "min" not in r:
                worst = max(v, key=lambda t: t[1])
            else:
                worst = max(v, key=lambda t: abs(t[1]))
        out.append({"row": r, "values": v, "worst": worst, "view": view_of(r),
                    "status": status_of(r, nums, reported),
                    "unit": r.get("unit", v[0][2] if v else "")})
    return out


def table(rows: list[dict]) -> str:
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | View | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for x in rows:
        r, v = x["row"], x["values"]
        nums = [n for _, n, _ in v]
        cells = ([f"{x['worst'][1]:.5g}", x["unit"], x["worst"][0], f"{min(nums):.5g}",
                  f"{max(nums):.5g}"] if nums else ["-", x["unit"], "-", "-", "-"])
        about = r.get("about", r["name"]).replace("|", "/")
        lines.append(f"| {about} | {limit_text(r)} | " + " | ".join(cells)
                     + f" | {x['view']} | {x['status']} |")
    return "\n".join(lines)


def ota_table(run: Path) -> str:
    """The drawn OTA's configuration: its DRC and LVS by cell and its row on the block alone."""
    report = json.loads((run / "report.json").read_text())
    lines = ["| Check | Cell | Result | Status |", "|---|---|---|---|"]
    for check in ("drc", "lvs", "pex"):
        for i in report["checks"].get(check, {}).get("items", []):
            st = "met" if i["status"] == "pass" else "missed"
            lines.append(f"| {check.upper()} | {i['name']} | {i.get('text', '')} | {st} |")
    for i in report["checks"].get("spec", {}).get("items", []):
        if i["name"] == "corners":
            continue
        st = "met" if i["status"] == "pass" else "missed"
        lines.append(f"| {i['name']} (extracted OTA) | ota | {i.get('text', '')} | {st} |")
    return "\n".join(lines) + f"\n\nVerdict of that configuration: SIGNOFF {report['verdict']}."


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--channel", default="build/signoff/klastep")
    ap.add_argument("--ota", default="build/signoff/ota")
    ap.add_argument("--run", required=True, help="the run that made the figures")
    ap.add_argument("--ota-run", default="the same run", help="the run of signoff/ota.toml")
    args = ap.parse_args()
    run, ota = ROOT / args.channel, ROOT / args.ota
    report = json.loads((run / "report.json").read_text())
    rows = channel_rows(run)
    checks = report["checks"]
    times = ", ".join(f"{name} {c.get('seconds', 0) / 60:.1f} min" for name, c in checks.items()
                      if c.get("seconds"))
    head = (f"Figures of {args.run}; the channel's verdict SIGNOFF {report['verdict']}. Generated "
            "by doc/results.py from that run's reports; every row of the locked limits and of "
            "the project's own is listed. 'Worst' is the worst corner's (or seed's) value; the "
            "view is what the row ran on.")
    lines = [head, "", table(rows), "",
             f"The drawn OTA and CMFB (signoff/ota.toml, {args.ota_run}):",
             "", ota_table(ota), "", f"Check times of the channel: {times}."]
    detail = ["# Klastep results", "", head, "", "## Every value", "",
              "| row | where | value | unit |", "|---|---|---|---|"]
    for x in rows:
        for where, value, unit in x["values"]:
            detail.append(f"| {x['row']['name']} | {where} | {value:.5g} | {unit} |")
    detail += ["", "## Checks", ""]
    for name, c in checks.items():
        missed = [i for i in c.get("items", []) if i.get("status") != "pass"]
        detail.append(f"- {name}: {c.get('status')}, {c.get('seconds', 0):.0f} s"
                      + "".join(f"\n  - {i['status']} {i['name']}: {i.get('text', '')}"
                                + (f" [open: {i['pending']}]" if "pending" in i else "")
                                for i in missed))
    (ROOT / "doc" / "results.md").write_text("\n".join(detail) + "\n")
    readme = (ROOT / "README.md").read_text()
    block = BEGIN + "\n" + "\n".join(lines) + "\n\nEvery value at every corner and seed: " \
        "doc/results.md.\n" + END
    if BEGIN not in readme:
        raise SystemExit("results: README.md has no results block to replace")
    readme = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda m: block, readme,
                    flags=re.S)
    (ROOT / "README.md").write_text(readme)


if __name__ == "__main__":
    main()
