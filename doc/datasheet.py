"""Writes doc/datasheet.md from doc/datasheet.in.md and a finished `signoff run` of
signoff/klastep.toml, and the datasheet's curves (doc/spectrum.png, doc/dnl.png,
doc/trim_gain.png) from the records that run's benches left in its folders.

    python3 doc/datasheet.py [RUN_DIR] --run "what run this was"

RUN_DIR defaults to build/signoff/klastep (its report.json, spec/values.csv, spec/model/CORNER/
and spec/residue/tt/). The prose is the template's; the figures table and the curves are
generated, and the page says which run made them.
"""
from __future__ import annotations

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
sys.path.insert(0, str(ROOT / "doc"))

from results import channel_rows, limit_text, ota_table  # noqa: E402


def table(run: Path) -> str:
    """Each row's limit, least, typical (tt) and greatest value, its view and status."""
    out = ["| row | limit | min | typ | max | unit | view | status |",
           "|---|---|---|---|---|---|---|---|"]
    for x in channel_rows(run):
        r, v = x["row"], x["values"]
        nums = [n for _, n, _ in v]
        typ = [n for w, n, _ in v if w == "tt"]
        cells = ([f"{min(nums):.4g}", f"{typ[0]:.4g}" if len(typ) == 1 else "-",
                  f"{max(nums):.4g}"] if nums else ["not measured"] * 3)
        about = r.get("about", r["name"]).replace("|", "/")
        out.append(f"| {about} | {limit_text(r)} | " + " | ".join(cells)
                   + f" | {x['unit']} | {x['view']} | {x['status']} |")
    return "\n".join(out)


def power_by_corner(run: Path) -> str:
    """The channel bench's power at every corner (the power row judges tt alone)."""
    lines = ["| corner | power (mW) | of which the logic (mW) |", "|---|---|---|"]
    with (run / "spec" / "values.csv").open() as f:
        vals = {v["where"]: float(v["value"]) for v in csv.DictReader(f) if v["row"] == "power"}
    for c in CORNERS:
        figs = run / "spec" / "channel" / c / "command.log"
        p = vals.get(c)
        logic = "-"
        if figs.is_file():
            for line in figs.read_text().splitlines():
                k, _, val = line.partition("=")
                if k.strip() == "power_mw" and p is None:
                    p = float(val)
                if k.strip() == "p_logic_mw":
                    logic = f"{float(val):.3f}"
        lines.append(f"| {c} | {p:.3f} | {logic} |" if p is not None else f"| {c} | not run | - |")
    return "\n".join(lines)


def plots(run: Path) -> list[str]:
    """The three curves; returns what could not be drawn (a missing record), which the page
    then says."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    missing = []
    worst, sndr = None, None
    with (run / "spec" / "values.csv").open() as f:
        for v in csv.DictReader(f):
            if v["row"] == "sndr" and (sndr is None or float(v["value"]) < sndr):
                worst, sndr = v["where"], float(v["value"])
    sine = run / "spec" / "model" / (worst or "none") / "sine_codes.txt"
    if sine.is_file():
        codes = np.loadtxt(sine)
        n = codes.size
        p = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
        p_db = 10 * np.log10(p / p.max() + 1e-30)
        f = np.arange(p.size) * 156.25e3 / n
        plt.figure(figsize=(6, 3))
        plt.plot(f / 1e3, p_db, lw=0.6)
        plt.ylim(-140, 5)
        plt.xlabel("frequency (kHz)")
        plt.ylabel("dB of the signal")
        plt.title(f"model at {worst}: SNDR {sndr:.1f} dB, {n} points", fontsize=9)
        plt.tight_layout()
        plt.savefig(ROOT / "doc" / "spectrum.png", dpi=100)
        plt.close()
    else:
        missing.append(f"the spectrum ({sine.relative_to(run)} missing)")
    dnl = run / "spec" / "model" / "tt" / "dnl.txt"
    if dnl.is_file():
        d = np.loadtxt(dnl)
        plt.figure(figsize=(6, 3))
        plt.plot(d[:, 0], d[:, 1], ",", ms=1)
        plt.xlabel("code")
        plt.ylabel("DNL (LSB)")
        plt.title(f"model at tt after the tester trim: {d[:, 1].min():+.2f} / "
                  f"{d[:, 1].max():+.2f} LSB", fontsize=9)
        plt.tight_layout()
        plt.savefig(ROOT / "doc" / "dnl.png", dpi=100)
        plt.close()
    else:
        missing.append(f"the DNL ({dnl.relative_to(run)} missing)")
    rec = run / "spec" / "residue" / "tt" / "trim_record.json"
    if rec.is_file():
        r = json.loads(rec.read_text())
        e = 100 * np.array(r["predicted"])
        plt.figure(figsize=(6, 3))
        plt.plot(range(len(e)), e, "o-", ms=3)
        plt.axhspan(-0.8, 0.8, color="0.9")
        plt.axvline(r["code"], color="0.5", lw=0.8)
        plt.xlabel("trim code")
        plt.ylabel("residue gain error (%)")
        plt.title(f"transistors at tt: code {r['code']} chosen, {r['predicted_err'] * 100:+.2f}%",
                  fontsize=9)
        plt.tight_layout()
        plt.savefig(ROOT / "doc" / "trim_gain.png", dpi=100)
        plt.close()
    else:
        missing.append(f"the residue gain against the trim code ({rec.relative_to(run)} missing)")
    return missing


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("run_dir", nargs="?", default="build/signoff/klastep")
    ap.add_argument("--ota", default="build/signoff/ota", help="the drawn OTA's run folder")
    ap.add_argument("--ota-run", default="the same run", help="the run of signoff/ota.toml")
    ap.add_argument("--run", required=True, help="the run that made the figures")
    args = ap.parse_args()
    run = ROOT / args.run_dir
    report = json.loads((run / "report.json").read_text())
    missing = plots(run)
    head = (f"Figures of {args.run}, verdict SIGNOFF {report['verdict']}; the table and the "
            "curves are generated by doc/datasheet.py from that run's report and records (edit "
            "doc/datasheet.in.md for the prose). What misses a limit is on signoff/pending with "
            "its reason.")
    if missing:
        head += " Not drawn: " + "; ".join(missing) + "."
    text = (ROOT / "doc" / "datasheet.in.md").read_text()
    text = (text.replace("{{RUN}}", head).replace("{{ROWS}}", table(run))
            .replace("{{POWER}}", power_by_corner(run))
            .replace("{{OTA}}", ota_table(ROOT / args.ota))
            .replace("{{OTA_RUN}}", args.ota_run))
    (ROOT / "doc" / "datasheet.md").write_text(text)


if __name__ == "__main__":
    main()
