"""Power-up cases of the residue bench: supply ramps of 100 ns, 1 us and 5 us from 0 V on every
node, the idle after each, and the first conversion's residue gain error after trim, on
transistors.

For each ramp, vdd, vddd, the references, vcm and the 10 uA bias ramp from 0 together; the
transient starts from every node at 0 V (no operating point and no initial condition on any
node); rst_n rises 150 ns after the ramp starts; the clock runs from 0 s. The first conversion
starts on the clock edge 2.1 us after the ramp's end, and is the residue path's transient
(benches/residue.py): step 1, the S/H's track and flip and step 2's first p1. The trim code is
the one the corner's own trim search picked at 1.2 V, 27 C, held.

Prints, a ramp each (tag r100n, r1u, r5u):
  ready_TAG_us         from the ramp's end to the last time an OTA's output common mode was more
                       than 20 mV off vcm or a bootstrap capacitor more than 2% off its charge,
                       before the first conversion (the worse of the pair's transients; 2.1 when
                       one is still out as the conversion starts)
  gain_err_TAG_pct     the first conversion's residue gain error after trim, G = G1 x Gsh from the
                       pair's two transients, against 1.1770
  g1_TAG, gsh_TAG, span_TAG_vref, retries_TAG
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import startup  # noqa: E402
from klastep_tb import T_CYCLE, BenchError  # noqa: E402

RAMPS = {"r100n": 100e-9, "r1u": 1e-6, "r5u": 5e-6}
RST_AFTER = 150e-9       # rst_n rises this long after the ramp starts
WINDOW = 2.1e-6          # from the ramp's end to the first conversion's cycle 0 (the start-up
                         # row's 2 us and one cycle, so that a late common mode is seen)


def watch(name: str):
    """The control and save lines that write a transient's common modes to NAME_waves.txt."""
    return startup.watch_control(f"{name}_waves.txt"), startup.SAVE


def ramps(c, code: int, measure) -> list:
    """Run the three ramps at trim code `code` with the residue bench's measure(); print their
    figures and return what failed (a ramp whose measurement fails still prints its start-up
    figure from the transients that ran)."""
    failed = []
    for tag, ramp in RAMPS.items():
        t_first = math.ceil(round((ramp + WINDOW) / T_CYCLE, 6)) * T_CYCLE
        frame = dict(ramp=ramp, ramp_all=True, rst_release=RST_AFTER, t_first=t_first)
        decks = []
        try:
            m = measure(c, code, f"pu_{tag}", frame=frame, watch=watch, decks=decks)
        except BenchError as e:
            failed.append(f"{tag}: {e}")
            print(f"# {tag}: {e}", file=sys.stderr)
            m = None
        ready = 0.0
        for name in decks:
            waves = c.workdir / f"{name}_waves.txt"
            if not waves.is_file():
                continue
            r, out, tail = startup.judge(waves, c.vcm, ramp, t_first)
            ready = max(ready, r)
            print(f"# {name}: ready {r * 1e6:.3f} us after the ramp, {out} still out; common "
                  "mode less vcm at the end: " + ", ".join(
                      f"{k} {y.mean():+.1f} mV" for k, y in tail.items()), file=sys.stderr)
        if decks:
            print(f"ready_{tag}_us = {ready * 1e6:.4f}")
        if m is not None:
            print(f"gain_err_{tag}_pct = {m.e * 100:.4f}")
            print(f"g1_{tag} = {m.g1:.6f}")
            print(f"gsh_{tag} = {m.gsh:.6f}")
            print(f"span_{tag}_vref = {m.span:.4f}")
            print(f"retries_{tag} = {m.retries}")
    return failed
