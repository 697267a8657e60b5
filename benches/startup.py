"""Start-up bench: power-up and 5 us of idle of the whole channel on transistors (DR-6)."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from klastep_tb import (RAMP, BenchError, conversion_deck, corner_from_env,  # noqa: E402
                        main_guard, run_deck)

T_END = 5.1e-6
CM = {"int1": ("xdut.xmod.v1p", "xdut.xmod.v1n"), "int2": ("xdut.xmod.v2p", "xdut.xmod.v2n"),
      "resh": ("xdut.xmod.shp", "xdut.xmod.shn")}
BOOT = {"bootp": ("xdut.xmod.xsam.xbp.ct", "xdut.xmod.xsam.xbp.cb"),
        "bootn": ("xdut.xmod.xsam.xbn.ct", "xdut.xmod.xsam.xbn.cb")}
NAMES = list(CM) + list(BOOT)
SAVE = ".save " + " ".join(f"v({n})" for pair in BOOT.values() for n in pair)


def watch_control(waves: str) -> str:
    """Control lines that write each OTA's output common mode and each bootstrap capacitor's
    voltage on a 1 ns grid to the file `waves` (the deck must save the SAVE nodes too)."""
    saved = " ".join(f"v({n})" for pair in list(CM.values()) + list(BOOT.values()) for n in pair)
    return "\n".join(
        ["set wr_singlescale", "set wr_vecnames", f"linearize {saved}"]
        + [f"let {k} = (v({a}) + v({b})) / 2" for k, (a, b) in CM.items()]
        + [f"let {k} = v({a}) - v({b})" for k, (a, b) in BOOT.items()]
        + [f"wrdata {waves} {' '.join(NAMES)}"])


def judge(path: Path, vcm: float, t_from: float, t_to: float):
    """Read what watch_control wrote. Returns the ready time (s after t_from: the last time in
    [t_from, t_to] that an OTA's output common mode was more than 20 mV off vcm or a bootstrap
    capacitor more than 2% off its charge over the window's last 0.5 us; t_to - t_from when one
    is still out at t_to), how many are still out at t_to, and each OTA's output common mode less
    vcm over the window's last 0.5 us (mV)."""
    if not path.is_file():
        raise BenchError(f"the waveform file {path.name} was not written")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 1 + len(NAMES) or data[-1, 0] < t_to - 1e-9:
        raise BenchError(f"{path.name} has shape {data.shape}, expected {1 + len(NAMES)} "
                         f"columns up to {t_to} s")
    t = data[:, 0]
    win = (t > t_from) & (t <= t_to)
    end = win & (t > t_to - 0.5e-6)
    last = np.flatnonzero(win)[-1]
    ready, not_ready = t_from, 0
    for i, k in enumerate(NAMES, start=1):
        y = data[:, i]
        if k in CM:
            bad = np.abs(y - vcm) > 0.020
        else:
            final = y[end].mean()
            bad = np.abs(y - final) > 0.02 * abs(final)
        bad &= win
        if bad[last]:
            not_ready += 1
            print(f"# {k} is out of its band at {t_to * 1e6:.2f} us: {y[last]:.4f} V",
                  file=sys.stderr)
            ready = t_to
        elif bad.any():
            ready = max(ready, t[np.flatnonzero(bad)[-1] + 1])
    tail = {k: (data[end, i] - vcm) * 1e3 for i, k in enumerate(NAMES, 1) if k in CM}
    return ready - t_from, not_ready, tail


def main():
    c = corner_from_env()
    deck = conversion_deck(c, [], counts=False, cycles=64, title="Klastep start-up, idle",
                           t_first=T_END, extra_save=SAVE,
                           extra_control=watch_control("startup_waves.txt"))
    run_deck(c, "startup", deck)
    # from the start of the supply ramp (0 s) to the end of the idle
    ready, not_ready, tail = judge(c.workdir / "startup_waves.txt", c.vcm, RAMP, T_END)
    print(f"ready_us = {(ready + RAMP) * 1e6:.4f}")
    print(f"not_ready = {not_ready}")
    print(f"cm_end_dev_mv = {max(np.abs(y).max() for y in tail.values()):.3f}")
    for k, y in tail.items():
        print(f"{k}_end_mean_mv = {y.mean():.3f}")
        print(f"{k}_end_pp_mv = {y.max() - y.min():.3f}")


if __name__ == "__main__":
    main_guard(main)
