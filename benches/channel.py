"""Channel bench: the whole channel on transistors after its own trim search, back to back.

`python3 benches/channel.py --demo X` converts x = X Vref once at tt outside signoff.
"""
from __future__ import annotations

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from klastep_tb import (CONV_CYCLES, ROOT, T_CYCLE, T_FIRST, VREF, BenchError,  # noqa: E402
                        Segment, conversion_deck, corner_from_env, demo_corner, main_guard,
                        meas_bits, need, run_deck, word_from)
from klastep.ideal import LSB_V, convert  # noqa: E402
from klastep.trim import NOMINAL_CODE  # noqa: E402
from residue import print_search, search  # noqa: E402
from flow import ReportError, logic_power_mw, make_flow  # noqa: E402
from model import extract  # noqa: E402
from model.run import ModelError, convert as model_convert  # noqa: E402

XS = (-0.56, 0.0, 0.56)
DATA = [f"data_{b}" for b in range(13, -1, -1)]
SOURCES = ("vdd", "vddd", "vrefp", "vrefn", "vcm")
# code moved by v1 and v2 left at the start of step 1 ("Klastep architecture", "Frame")
MEM_V1_LSB_PER_MV = 1.82
MEM_V2_LSB_PER_MV = 0.126
XTRTOL = 4                  # the conversions' truncation control (below)


def conversion(xs, trim: int, name: str, c):
    """Deck of back-to-back conversions of xs; its control lines read each word, power and the
    DR-1/DR-2 figures (prefix k for the k-th conversion), and the integrators' state at the end
    of each reset before step 1."""
    ctl = []
    for k, x in enumerate(xs):
        base = T_FIRST + k * CONV_CYCLES * T_CYCLE
        ctl.append(meas_bits(f"c{k}", DATA + ["valid", "ovr"], base + 63.5 * T_CYCLE))
        t1, t2 = base, base + CONV_CYCLES * T_CYCLE
        for src in SOURCES:
            ctl.append(f"let w_{src} = -v({src})*i({src})")
            ctl.append(f"meas tran p{k}_{src} AVG w_{src} FROM={t1:.6e} TO={t2:.6e}")
            ctl.append(f"print p{k}_{src}")
        a, b = base + 33 * T_CYCLE, base + 63 * T_CYCLE
        ctl.append("let vtwo = v(xdut.xmod.v2p) - v(xdut.xmod.v2n)")
        ctl.append("let vone = v(xdut.xmod.v1p) - v(xdut.xmod.v1n)")
        ctl.append(f"meas tran v2hi{k} MAX vtwo FROM={a:.6e} TO={b:.6e}")
        ctl.append(f"meas tran v2lo{k} MIN vtwo FROM={a:.6e} TO={b:.6e}")
        ctl.append(f"print v2hi{k} v2lo{k}")
        # the reset of W(63) and W(0) ends when rsti falls, just after the fall of clk in cycle 1
        t_rst = base + 1.5 * T_CYCLE - 0.5e-9
        ctl.append(f"meas tran v1left{k} FIND vone AT={t_rst:.6e}")
        ctl.append(f"meas tran v2left{k} FIND vtwo AT={t_rst:.6e}")
        ctl.append(f"print v1left{k} v2left{k}")
        # DR-1: summing-node common mode against vcmi at the end of the first integration (p2)
        # of each step, where the reset's start condition would show
        for step, cyc in (("a", 1), ("b", 33)):
            t_end = base + (cyc + 1) * T_CYCLE - 6e-9      # p2 falls about 2.3 ns before the edge
            for i, (p_, n_) in enumerate((("s1p", "s1n"), ("s2p", "s2n"))):
                ctl.append(f"let e{i} = (v(xdut.xmod.{p_})+v(xdut.xmod.{n_}))/2-v(xdut.vcmi)")
                ctl.append(f"meas tran cm{k}{i}{step} FIND e{i} AT={t_end:.6e}")
                ctl.append(f"print cm{k}{i}{step}")
    save = (".save v(xdut.vcmi) v(xdut.xmod.s1p) v(xdut.xmod.s1n) v(xdut.xmod.s2p) "
            "v(xdut.xmod.s2n)")
    # The conversions loosen the truncation control that the logic's XSPICE devices force to 1:
    # at xtrtol 4 a 138-cycle transient at tt took 42% less CPU and moved one code by 1 LSB of
    # the default's (design notes); the codes' rows allow 16 LSB and 4%, the model's 12 LSB. The
    # trim search, whose residue gain is read to 0.1%, keeps the default.
    return name, conversion_deck(c, [Segment(x, trim) for x in xs], counts=False,
                                 cycles=CONV_CYCLES, title=f"Klastep {name}",
                                 extra_control="\n".join(ctl), extra_save=save, xtrtol=XTRTOL)


def read(figs, c, k):
    """Code, power by source, peak |v2| of step 2, DR-1 deviation and memory of conversion k."""
    if need(figs, f"c{k}_valid") < c.vddd / 2:
        raise BenchError(f"valid is not high in cycle 63 of conversion {k}")
    code = word_from(figs, f"c{k}", c.vddd, 14, "data")
    power = {s: need(figs, f"p{k}_{s}") for s in SOURCES}
    peak = max(abs(need(figs, f"v2hi{k}")), abs(need(figs, f"v2lo{k}"))) / VREF
    cm = max(abs(need(figs, f"cm{k}{i}{step}")) for i in (0, 1) for step in "ab")
    memory = (MEM_V1_LSB_PER_MV * abs(need(figs, f"v1left{k}"))
              + MEM_V2_LSB_PER_MV * abs(need(figs, f"v2left{k}"))) * 1e3
    return code, power, peak, cm, memory


# CPU seconds a cycle of the whole channel on one core (CI tally: 113.5 CPU-minutes for 848
# cycles of the channel bench), for the demo's estimate
CPU_S_PER_CYCLE = 8.0


def demo(x: float) -> None:
    """One conversion of x on the transistor channel at tt, its progress shown as it runs; the
    model's code (parameters from the same corner's block runs, made on other cores meanwhile)
    and the ideal arithmetic's beside it."""
    import re
    from concurrent.futures import ThreadPoolExecutor
    if not -1.0 <= x <= 1.0:
        raise BenchError(f"demo input {x} Vref is outside +-1 Vref")
    c = demo_corner(ROOT / "build" / "demo")
    trim = NOMINAL_CODE
    name, deck = conversion([x], trim, "demo", c)
    t_stop = float(re.search(r"^\.tran \S+ (\S+)", deck, re.M).group(1))
    minutes = t_stop / T_CYCLE * CPU_S_PER_CYCLE / 60
    print(f"Klastep demo: one conversion of x = {x:+.4f} Vref ({x * VREF * 1e3:+.2f} mV "
          f"differential) on the transistor channel at tt (typical models, 1.2 V, 27 C, the "
          f"schematic cells), every analog block as transistors and the logic in d_cosim, trim "
          f"code {trim}: a {t_stop * 1e6:.1f} us transient from power-up, about {minutes:.0f} "
          "minutes on one core. The model's parameters are extracted from the block runs "
          "beside it (about 3 CPU-minutes on other cores).", flush=True)
    with ThreadPoolExecutor(max_workers=1) as ex:
        fut = ex.submit(extract.corner_params, c.workdir / "model", c)
        figs = run_deck(c, name, deck, progress=t_stop)
        params = fut.result()
    code, power, _, _, _ = read(figs, c, 0)
    try:
        [m] = model_convert(params, [x], trim=trim, seed=0, noise=False,
                            workdir=c.workdir / "model")
    except ModelError as e:
        raise BenchError(f"the model did not convert: {e}") from e
    print(f"code = {code}   (model: {m.code}; ideal arithmetic: {convert(x)['code']}; "
          f"power {sum(power.values()) * 1e3:.3f} mW)")


def logic_power_w() -> float:
    """The logic's power from the stock flow (R2-2), through the flow bench's own readers: `make
    flow` (under its lock; it does nothing when the flow is up to date) and build/flow/power.txt,
    at the typical Liberty corner (1.2 V, 25 C) with one conversion's activity on the routed
    netlist. The flow may still be running beside signoff's benches, hence the long wait."""
    try:
        make_flow(timeout_s=3600)
        return logic_power_mw() * 1e-3
    except (ReportError, subprocess.TimeoutExpired) as e:
        raise BenchError(f"the logic's power: {e}") from e


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--demo", type=float, metavar="X",
                    help="one conversion of x = X Vref at tt, outside signoff")
    args = ap.parse_args()
    if args.demo is not None:
        demo(args.demo)
        return
    c = corner_from_env()
    # the trim search at 1.2 V, 27 C for the corner's process, the residue bench's own functions
    # run here: its code is held at the corner
    srch = search(c)
    trim = srch.choice.code
    fa, fb = [run_deck(c, *conversion(xs, trim, name, c))
              for xs, name in ((XS[0:2], "conv_m70_0"), (XS[2:3], "conv_p70"))]
    res = [read(fa, c, 0), read(fa, c, 1), read(fb, c, 0)]
    codes = [r[0] for r in res]
    power = {s: sum(r[1][s] for r in res) / 3 for s in SOURCES}
    power["logic"] = logic_power_w()
    span = (codes[2] - codes[0]) * LSB_V
    print_search(srch)
    print(f"code_m70 = {codes[0]}")
    print(f"code_0 = {codes[1]}")
    print(f"code_p70 = {codes[2]}")
    print(f"offset_lsb = {codes[1] - 8192}")
    print(f"gain_err_pct = {(span / ((XS[2] - XS[0]) * VREF) - 1) * 100:.4f}")
    print(f"power_mw = {sum(power.values()) * 1e3:.4f}")
    print(f"p_vdd_mw = {power['vdd'] * 1e3:.4f}")
    print(f"p_vddd_mw = {power['vddd'] * 1e3:.4f}")
    print(f"p_ref_cm_mw = {(power['vrefp'] + power['vrefn'] + power['vcm']) * 1e3:.4f}")
    print(f"p_logic_mw = {power['logic'] * 1e3:.4f}")
    print(f"peak_v2_step2 = {max(r[2] for r in res):.4f}")
    print(f"sum_cm_dev_mv = {max(r[3] for r in res) * 1e3:.3f}")
    print(f"memory_lsb = {res[1][4]:.4f}")
    # the model at this corner's block parameters (its block runs, after the transistor runs),
    # the same inputs, back to back as here
    params = extract.corner_params(c.workdir, c)
    seed = int(c.seed) if c.seed.strip() else 0
    try:
        mod = [m.code for xs in (XS[0:2], XS[2:3])
               for m in model_convert(params, list(xs), trim=trim, seed=seed, noise=False,
                                      workdir=c.workdir / "model")]
    except ModelError as e:
        raise BenchError(f"the model did not convert: {e}") from e
    for name, m in zip(("m70", "0", "p70"), mod):
        print(f"model_code_{name} = {m}")
    print(f"model_diff_lsb = {max(abs(a - b) for a, b in zip(codes, mod))}")


if __name__ == "__main__":
    main_guard(main)
