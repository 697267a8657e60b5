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


def main():
    c = corner_from_env()
    names = list(CM) + list(BOOT)
    saved = " ".join(f"v({n})" for pair in list(CM.values()) + list(BOOT.values()) for n in pair)
    ctl = "\n".join(
        ["set wr_singlescale", "set wr_vecnames", f"linearize {saved}"]      # 1 ns grid
        + [f"let {k} = (v({a}) + v({b})) / 2" for k, (a, b) in CM.items()]
        + [f"let {k} = v({a}) - v({b})" for k, (a, b) in BOOT.items()]
        + [f"wrdata startup_waves.txt {' '.join(names)}"])
    save = ".save " + " ".join(f"v({n})" for pair in BOOT.values() for n in pair)
    deck = conversion_deck(c, [], counts=False, cycles=64, title="Klastep start-up, idle",
                           t_first=T_END, extra_save=save, extra_control=ctl)
    run_deck(c, "startup", deck)
    path = c.workdir / "startup_waves.txt"
    if not path.is_file():
        raise BenchError("the waveform file was not written")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 1 + len(names) or data[-1, 0] < 0.99 * T_END:
        raise BenchError(f"waveform file has shape {data.shape}, expected {1 + len(names)} "
                         f"columns up to {T_END} s")
    t = data[:, 0]
    win = t > RAMP
    end = t > T_END - 0.5e-6
    ready, not_ready = 0.0, 0
    for i, k in enumerate(names, start=1):
        y = data[:, i]
        if k in CM:
            bad = np.abs(y - c.vcm) > 0.020
        else:
            final = y[end].mean()
            bad = np.abs(y - final) > 0.02 * abs(final)
        bad &= win
        if bad[-1]:
            not_ready += 1
            print(f"# {k} is out of its band at the end: {y[-1]:.4f} V", file=sys.stderr)
            ready = T_END
        elif bad.any():
            ready = max(ready, t[np.nonzero(bad)[0][-1] + 1])
    # ready: the last time after the supply ramp that an OTA's output common mode was more than
    # 20 mV off vcm or a bootstrap capacitor more than 2% off its final charge (5.1 us and
    # not_ready counted when still out at the end); then each OTA's output common mode less vcm
    # over the window's last 0.5 us, in mV
    tail = {k: (data[end, i] - c.vcm) * 1e3 for i, k in enumerate(names, 1) if k in CM}
    print(f"ready_us = {ready * 1e6:.4f}")
    print(f"not_ready = {not_ready}")
    print(f"cm_end_dev_mv = {max(np.abs(y).max() for y in tail.values()):.3f}")
    for k, y in tail.items():
        print(f"{k}_end_mean_mv = {y.mean():.3f}")
        print(f"{k}_end_pp_mv = {y.max() - y.min():.3f}")


if __name__ == "__main__":
    main_guard(main)
