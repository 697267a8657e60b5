"""Settling bench: each integrator's step through its own input network in the channel, on
transistors.

The deck is the macro (cells/klastep.spice: bias from 10 uA, the clock generator, the boosted
lines, the sampler with its DAC, INT1, int2_in, INT2, ffsum, the comparator and the residue S/H)
at the corner, with the references and vcm through 10 ohm and the input through 500 ohm a side.
The clock runs at 5 MHz, so that p2 lasts about 97 ns and each step's final value is seen. The
sequencer's levels (run, rst_int, trk, hold) and the trim code (8) are the pins' sources: they
change 1 ns after the rising clk, in the frame of rtl/klastep_seq with step 1 shortened to six
cycles (the order and length of every window kept). The comparator's decisions are forced (a
source on d and db, changed in the gap after p1 falls), so each DAC step is known. The
transient starts from every node at 0 V with a 200 ns supply ramp, as the chip does.

Frame (cycle a starts at T0 + a x 200 ns; x is the input in V differential, d the decision):
  0  reset                      W(0) rst_int
  1  x +0.15, d 1: INT1 -0.30   the first integration after the reset (INT2 takes v1 = 0)
  2  x +0.15, d 1: INT1 -0.30   a later integration; INT2 -0.15
  3  x -0.15, d 0: INT1 +0.30   INT2 -0.30 alone
  4  x +0.45, d 0: INT1 +0.60   INT2 -0.15
  5  x -0.15, d 0: INT1 +0.30   INT2 +0.15
  6  x -0.60, d 1: INT1 -0.675  the full-scale step (DR-7); INT2 +0.30 while the S/H tracks (W(6))
  7  no phases (W(7) a gap), 8 reset and the S/H flips (W(8) rst_int and hold, held through 9)
  9  step 2's first integration on the held residue (about -0.18 V), d 0: INT1 about +0.29 V

Each settling time runs from p2's 50% rising crossing to the last exit from +-0.05% of the step
about the value 0.5 ns before p2's 50% falling crossing. The step is that value less the value
1 ns before the cycle's rising clk (the end of the previous p2, or the reset); a step off its
intended size by more than 10% voids the run.

Prints (ns, step in V):
  int1_first_ns   the worse of cycles 1 and 9 (INT1's first integration after each reset)
  int1_later_ns   cycle 2
  int1_ns         the worst of the three (row settle_int1)
  int2_alone_ns   cycle 3; int2_trk_ns cycle 6 (INT2 while the S/H tracks it)
  int2_ns         the worse of the two (row settle_int2)
  int1_fs_ns      cycle 6's full-scale INT1 step (row settle_int1_fs)
  int1_c1_ns, int1_c9_ns, and step_* of each case
  rp_min_v        the lowest voltage of Cs1's right plates over the frame (V)
  v1_cN, v2_cN    each integrator's differential output at the end of cycle N's p2 (V); vsh the
                  S/H's held output in cycle 9 (V)
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from klastep_tb import (BenchError, corner_from_env, levels, main_guard, need,  # noqa: E402
                        pwl, run_deck)

T = 200e-9                 # clock period (5 MHz)
T0 = 1.2e-6                # cycle 0's rising clk edge: 1 us of idle after the supplies' ramp
RAMP = 200e-9              # supplies ramp from 0 V, as in the channel bench
T_RST = 120e-9             # rst_int rises (idle) at the first clock edge after this
LEVEL_DELAY = 1e-9         # the sequencer's levels change this long after the rising clk
EDGE = 200e-12             # edges of the clock, levels, input and decisions
TMAX = 0.2e-9              # largest step: halving it moved each time by 0.04 ns at most (ss_hot)
TOL = 5e-4                 # 0.05% of the step
# cycle: (input x in V differential, forced decision d); step 2's input comes from the S/H
FRAME = {1: (0.15, 1), 2: (0.15, 1), 3: (-0.15, 0), 4: (0.45, 0), 5: (-0.15, 0), 6: (-0.6, 1)}
D_STEP2 = 0                # cycle 9: the held residue is about -0.18 V: d 0 steps INT1 by +0.29 V
LAST = 9                   # the last cycle with phases
RUN = {0, 1, 2, 3, 4, 5, 8}          # levels registered at cycle a's edge: run gates cycle a + 1
RST = {0, 8}
TRK = {6}
HOLD = {8, 9}
# (figure, integrator, cycle, intended step in V)
CASES = [("int1_c1", 1, 1, 0.3), ("int1_later", 1, 2, 0.3), ("int2_alone", 2, 3, 0.3),
         ("int2_trk", 2, 6, 0.3), ("int1_fs", 1, 6, 0.675), ("int1_c9", 1, 9, 0.29)]
STEP_TOL = 0.1


def t_cycle(a: int) -> float:
    return T0 + a * T


def level_pwl(windows: set, vddd: float, idle: bool) -> str:
    """A sequencer level: `idle` before cycle 0, then high in the windows registered at the
    edges of the cycles in `windows`, each change LEVEL_DELAY after the edge."""
    pts = [(0.0, 0.0)]
    t_rise_idle = (int(T_RST / T) + 1) * T + LEVEL_DELAY
    v = 0.0
    if idle:
        pts += [(t_rise_idle, 0.0), (t_rise_idle + EDGE, vddd)]
        v = vddd
    for a in range(0, LAST + 2):
        want = vddd if a in windows else 0.0
        if want != v:
            t = t_cycle(a) + LEVEL_DELAY
            pts += [(t, v), (t + EDGE, want)]
            v = want
    return pwl(pts)


def per_cycle(values: dict, offset: float) -> list:
    """(time, value) points of a source that takes values[a] `offset` after cycle a's edge, from
    0 before the first and holding its last value through the cycles values leaves out."""
    pts = [(0.0, 0.0)]
    for a in range(1, LAST + 1):
        t = t_cycle(a) + offset
        pts += [(t, pts[-1][1]), (t + EDGE, values.get(a, pts[-1][1]))]
    return pts


def deck(c) -> str:
    vddd = c.vddd
    # input: each cycle's x from 1.5 ns after its edge (the gap before p1), held through step 2
    xs = per_cycle({a: x for a, (x, _) in FRAME.items()}, 1.5e-9)
    inp = pwl([(t, c.vcm + x / 2) for t, x in xs])
    inn = pwl([(t, c.vcm - x / 2) for t, x in xs])
    # decisions: each cycle's d from 0.5 ns after its falling clk (p1 has fallen; p2 not yet up)
    ds = per_cycle({**{a: d for a, (_, d) in FRAME.items()}, 9: D_STEP2}, T / 2 + 0.5e-9)
    dp = pwl([(t, vddd * d) for t, d in ds])
    dn = pwl([(t, vddd * (1 - d)) for t, d in ds])
    t_stop = t_cycle(LAST + 1) + 5e-9
    meas = ["let w1 = v(xdut.xmod.v1p) - v(xdut.xmod.v1n)",
            "let w2 = v(xdut.xmod.v2p) - v(xdut.xmod.v2n)",
            "let wsh = v(xdut.xmod.shp) - v(xdut.xmod.shn)"]
    for name, k, a, _ in CASES:
        t_a = t_cycle(a)
        meas += [
            f"let vo = w{k}",
            f"meas tran tr_{name} when v(xdut.p2)={vddd / 2} rise=1 from={t_a:.6e} "
            f"to={t_a + T:.6e}",
            f"meas tran tf_{name} when v(xdut.p2)={vddd / 2} fall=1 from={t_a + T / 2:.6e} "
            f"to={t_a + T + 5e-9:.6e}",
            f"let te = tf_{name} - 0.5e-9",
            "set tes = \"$&te\"",
            f"set trs = \"$&tr_{name}\"",
            "meas tran vfin find vo at=$tes",
            f"meas tran vbeg find vo at={t_a - 1e-9:.6e}",
            "let stp = vfin - vbeg",
            f"let err = abs(vo - vfin) - {TOL}*abs(stp)",
            "meas tran tlast when err=0 cross=last from=$trs to=$tes",
            f"let {name}_ns = (tlast - tr_{name})*1e9",
            f"let step_{name} = stp",
            f"print {name}_ns step_{name}",
        ]
    # each integrator's output at the end of every p2 (the frame's states); the S/H's held output
    for a in range(1, LAST + 1):
        t = t_cycle(a + 1) - 1e-9
        meas += [f"meas tran v1_c{a} find w1 at={t:.6e}", f"meas tran v2_c{a} find w2 at={t:.6e}",
                 f"print v1_c{a} v2_c{a}"]
    meas += [f"meas tran vsh find wsh at={t_cycle(LAST) + T / 2 - 2e-9:.6e}", "print vsh"]
    # the lowest voltage of Cs1's right plates: the DAC moves the left plates as p2 begins
    meas += [f"meas tran rpp_min min v(xdut.xmod.xsam.rpp) from={T0:.6e} to={t_stop:.6e}",
             f"meas tran rpn_min min v(xdut.xmod.xsam.rpn) from={T0:.6e} to={t_stop:.6e}",
             "let rp_min_v = min(rpp_min, rpn_min)", "print rp_min_v"]
    return f"""Klastep settling: each integrator's step through its own input network in the channel
.include {c.header}
.include {c.netlist}
{levels()}
.temp {c.temp}
.options method=gear reltol=1e-4
Vdd vdd 0 pwl(0 0 {RAMP:.3e} {c.vdd})
Vddd vddd 0 pwl(0 0 {RAMP:.3e} {vddd})
Vrp vrp_src 0 {c.vrefp}
Rrp vrp_src vrefp 10
Vrn vrn_src 0 {c.vrefn}
Rrn vrn_src vrefn 10
Vcm vcm_src 0 {c.vcm}
Rcm vcm_src vcm 10
Iref vdd ibias 10u
Vclk clk 0 pulse(0 {vddd} 0 {EDGE:.3e} {EDGE:.3e} {T / 2 - EDGE:.6e} {T:.6e})
Vsp srcp 0 {inp}
Vsn srcn 0 {inn}
Rsp srcp vinp 500
Rsn srcn vinn 500
Vrun run 0 {level_pwl(RUN, vddd, False)}
Vrst rst_int 0 {level_pwl(RST, vddd, True)}
Vtrk trk 0 {level_pwl(TRK, vddd, False)}
Vhold hold 0 {level_pwl(HOLD, vddd, False)}
Vt3 trim3 0 {vddd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
* the comparator's decisions, forced on its outputs
Vfd d 0 {dp}
Vfdb xdut.db 0 {dn}
XDUT vinp vinn vrefp vrefn vcm ibias clk run rst_int trk hold trim3 trim2 trim1 trim0 d vdd vddd 0
+ klastep
.save v(xdut.p2) v(xdut.xmod.v1p) v(xdut.xmod.v1n) v(xdut.xmod.v2p) v(xdut.xmod.v2n)
.save v(xdut.xmod.shp) v(xdut.xmod.shn) v(xdut.xmod.xsam.rpp) v(xdut.xmod.xsam.rpn)
.tran 0.1n {t_stop:.6e} 0 {TMAX:.3e} uic
.control
run
{chr(10).join(meas)}
.endc
.end
"""


def main():
    c = corner_from_env()
    f = run_deck(c, "settling", deck(c))
    for name, _, _, want in CASES:
        step = abs(need(f, f"step_{name}"))
        if abs(step - want) > STEP_TOL * want:
            raise BenchError(f"{name}: the step is {step:.3f} V, not about {want} V")
    first = max(need(f, "int1_c1_ns"), need(f, "int1_c9_ns"))
    out = {"int1_first_ns": first, "int1_later_ns": need(f, "int1_later_ns"),
           "int2_alone_ns": need(f, "int2_alone_ns"), "int2_trk_ns": need(f, "int2_trk_ns"),
           "int1_fs_ns": need(f, "int1_fs_ns"), "int1_c1_ns": need(f, "int1_c1_ns"),
           "int1_c9_ns": need(f, "int1_c9_ns")}
    out["int1_ns"] = max(first, out["int1_later_ns"])
    out["int2_ns"] = max(out["int2_alone_ns"], out["int2_trk_ns"])
    for k, v in out.items():
        print(f"{k} = {v:.3f}")
    for name, _, _, _ in CASES:
        print(f"step_{name}_v = {need(f, f'step_{name}'):.4f}")
    print(f"rp_min_v = {need(f, 'rp_min_v'):.4f}")
    for a in range(1, LAST + 1):
        print(f"v1_c{a} = {need(f, f'v1_c{a}'):.4f}")
        print(f"v2_c{a} = {need(f, f'v2_c{a}'):.4f}")
    print(f"vsh = {need(f, 'vsh'):.4f}")


if __name__ == "__main__":
    main_guard(main)
