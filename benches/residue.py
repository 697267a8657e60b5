"""Residue bench: the residue path's gain error before and after trim, on transistors.

Closed loop with the real comparator and the conversion logic in d_cosim (DR-8). Three DC inputs
near 0.24 Vref, each in its own transient from power-up (run side by side), through step 1, the
S/H's track and flip, and step 2's first p1. The residue is read where step 2 samples it (R3-4):
the voltage across Cs1, (xp - rpp) - (xn - rpn), just before p1 falls in cycle 33. The fit
    V_cs1 = c0 + c1 x + c2 N1
separates the offset and the input path's gain (c1) from the residue gain G = -c2 / (0.25 Vref)
(R2-1); gain error e = G / 1.1770 - 1.

Trim: at 1.2 V, 27 C with the corner's process and seed, e at code 8 and the S/H's own gain at
every code (a resh-only transient); klastep.trim.choose picks the code (record in
$SIGNOFF_DIR/trim_record.json). The trimmed error is the error measured at the corner at code 8
moved by the S/H's gain ratio between the chosen code and code 8, measured at the corner (the
code moves only the S/H's trim capacitors; R3-1: no second path measurement).

Prints: gain_err_pct gain_err_untrimmed_pct trim_code, gain_err_search_c8_pct (at 1.2 V, 27 C),
sh_gain_c8 (the S/H alone, code 8), model_gain_err_c8_pct (the real-number model's residue gain
error at code 8 from this corner's and seed's block runs, model.extract) and model_gain_diff_pct
(its distance from gain_err_untrimmed_pct), and the bench's time.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from klastep_tb import (ROOT, T_FIRST, T_CYCLE, VREF, BenchError, Segment, conversion_deck,  # noqa: E402
                        corner_from_env, main_guard, meas_bits, need, run_parallel,
                        word_from)
from klastep.ideal import G_IDEAL, WEIGHT_SUM  # noqa: E402
from klastep.trim import CODES, NOMINAL_CODE, TrimError, choose  # noqa: E402
from model import extract  # noqa: E402
from model.run import ModelError, residue_gain_error  # noqa: E402

# ideal N1 103, 105, 105: the jumps of N1 (every 0.0045 to 0.005 Vref) fall between the first
# two inputs, and two inputs share an N1 even when offsets move the jumps by up to 0.002 Vref;
# unequal spacing keeps (x, N1) from being collinear when two jumps fall inside the span. Each
# transient's step-1 residue departs from the plane [1, x, N1] by up to about 1.5 mV at the slow
# corners, and over so narrow a span x and N1 are nearly collinear: these three inputs turn one
# mV into up to 0.85% of residue gain (doc/attempts/residue.md)
XS = (0.2380, 0.2400, 0.2440)
SEG_CYCLES = 34          # cycles 0..33: step 1, the S/H's track and flip, step 2's first p1
N1_BITS = [f"n1_{b}" for b in range(9, -1, -1)]
SH_VIN = 0.15            # held input of the S/H gain sweep, a side: 0.3 V differential


CS1_SAVE = ("v(xdut.xmod.xp) v(xdut.xmod.xn) v(xdut.xmod.xsam.rpp) v(xdut.xmod.xsam.rpn)")


def path_jobs(c, trim, name, vdd=None, temp=None):
    """Decks measuring the residue path at a trim code: one a DC input, each from power-up
    through step 1, the flip and step 2's first sample (three transients that run side by
    side)."""
    jobs = []
    for k, x in enumerate(XS):
        t_cs = T_FIRST + 33.5 * T_CYCLE - 0.5e-9    # p1 of cycle 33 falls just after clk
        t_v2 = T_FIRST + 32 * T_CYCLE - 1e-9        # end of cycle 31: INT2 holds the residue
        ctl = ["let dcs = (v(xdut.xmod.xp) - v(xdut.xmod.xsam.rpp))"
               " - (v(xdut.xmod.xn) - v(xdut.xmod.xsam.rpn))",
               "let dtwo = v(xdut.xmod.v2p) - v(xdut.xmod.v2n)",
               f"meas tran vcs FIND dcs AT={t_cs:.6e}",
               f"meas tran vtwo FIND dtwo AT={t_v2:.6e}",
               "print vcs vtwo",
               meas_bits("s", N1_BITS, T_FIRST + 33.8 * T_CYCLE)]
        deck = conversion_deck(c, [Segment(x, trim)], counts=True, cycles=SEG_CYCLES,
                               title=f"Klastep {name} x={x}", vdd=vdd, vddd=vdd, temp=temp,
                               extra_control="\n".join(ctl), extra_save=".save " + CS1_SAVE)
        jobs.append((f"{name}_{k}", deck))
    return jobs


def path_error(c, figs, name, vdd=None):
    """Residue path gain error (relative) from the three-input fit of path_jobs' figures."""
    vddd = c.vddd if vdd is None else vdd
    n1 = [word_from(f, "s", vddd, 10, "n1", signed=True) for f in figs]
    vcs = [need(f, "vcs") for f in figs]
    v2 = [need(f, "vtwo") for f in figs]
    if len(set(n1)) < 2:
        raise BenchError(f"{name}: all three inputs gave N1 = {n1[0]}: the fit is not posed")
    a = np.column_stack([np.ones(3), XS, n1])
    if abs(np.linalg.det(a)) < 1e-6:
        raise BenchError(f"{name}: inputs (x, N1) = {list(zip(XS, n1))} are collinear")
    c0, c1, c2 = np.linalg.solve(a, np.array(vcs))
    g = -c2 / (0.25 * VREF)
    for k in range(3):
        ideal = 0.25 * (WEIGHT_SUM * XS[k] - n1[k])
        print(f"# {name}: x {XS[k]:.4f} N1 {n1[k]} residue ideal {ideal:+.4f} Vref, "
              f"v2 {v2[k] / VREF:+.4f} Vref, V_cs1 {vcs[k]:+.5f} V", file=sys.stderr)
    return g / G_IDEAL - 1.0


def sh_job(c, vdd, temp, name, vin=SH_VIN):
    """Deck of the sample-and-hold's gain at codes 0..15 from one held differential input (2 vin;
    the model's block runs take it at -vin too, which sets the S/H's offset apart).

    A first track and hold at code 0 is not measured: the S/H's boosted lines (cells/boost.spice)
    and its common mode settle in it, and the first hold read 0.5% high at tt."""
    t_code = 400e-9                              # track 100 ns, hold 200 ns, reset 100 ns
    trk, hold = [(0, 0)], [(0, 0)]
    bits = [[(0, 0)] for _ in range(4)]
    ctl = ["let dout = v(outp) - v(outn)"]
    for slot in range(CODES + 1):
        k = max(slot - 1, 0)                     # slot 0: the warm-up at code 0
        t = 100e-9 + slot * t_code
        trk += [(t, 0), (t + 0.2e-9, vdd), (t + 100e-9, vdd), (t + 100.2e-9, 0)]
        hold += [(t + 104e-9, 0), (t + 104.2e-9, vdd), (t + 300e-9, vdd), (t + 300.2e-9, 0)]
        for b in range(4):
            v = vdd if (k >> b) & 1 else 0.0
            bits[b] += [(t - 50e-9, bits[b][-1][1]), (t - 49.8e-9, v)]
        if slot:
            ctl.append(f"meas tran out{k} FIND dout AT={t + 299e-9:.6e}")
            ctl.append(f"print out{k}")

    def pw(p):
        return "pwl(" + " ".join(f"{a:.6e} {b:.4f}" for a, b in p) + ")"

    deck = f"""Klastep resh gain at every trim code
.include {c.header}
.include {c.netlist}
.include {ROOT}/cells/resh.spice
.temp {temp}
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vcm vcm 0 {c.vcm}
Iref vdd ibias 10u
XB ibias vbp vbn vbcm vcmi vdd 0 bias
Vip inp 0 {c.vcm + vin}
Vin inn 0 {c.vcm - vin}
Vq1 q1 0 pulse(0 {vdd} 0 0.2n 0.2n 46n 100n)
Vq1b q1b 0 pulse({vdd} 0 0 0.2n 0.2n 46n 100n)
Vq2 q2 0 pulse(0 {vdd} 50n 0.2n 0.2n 46n 100n)
Vq2b q2b 0 pulse({vdd} 0 50n 0.2n 0.2n 46n 100n)
Vtrk trk 0 {pw(trk)}
Etrkb trkb 0 vol='{vdd} - v(trk)'
Vhold hold 0 {pw(hold)}
Eholdb holdb 0 vol='{vdd} - v(hold)'
Vt0 t0 0 {pw(bits[0])}
Vt1 t1 0 {pw(bits[1])}
Vt2 t2 0 {pw(bits[2])}
Vt3 t3 0 {pw(bits[3])}
* load: step 2's sampling caps (Cs1 1.5 pF + ffsum x 0.1 pF a side)
Clp outp 0 1.6p
Cln outn 0 1.6p
XSH inp inn outp outn t0 t1 t2 t3 vcmi vcm trk trkb hold holdb vbp vbn vbcm q1 q1b q2 q2b vdd 0 resh
.save v(outp) v(outn)
.tran 1n {100e-9 + (CODES + 1) * t_code:.6e}
.control
run
{chr(10).join(ctl)}
.endc
.end
"""
    return name, deck


def sh_gains(figs):
    return [need(figs, f"out{k}") / (2 * SH_VIN) for k in range(CODES)]


def search_jobs(c):
    """The trim search's decks at 1.2 V, 27 C for the corner's process and seed: the path at
    code 8 (three transients) and the S/H alone at every code."""
    return (path_jobs(c, NOMINAL_CODE, "search_c8", vdd=1.2, temp=27)
            + [sh_job(c, 1.2, 27, "search_sh")])


def search_result(c, figs):
    """e at code 8, the S/H's gains and the chooser's pick from search_jobs' figures."""
    e8 = path_error(c, figs[0:3], "search_c8", vdd=1.2)
    gains = sh_gains(figs[3])
    try:
        return e8, gains, choose(e8, gains)
    except TrimError as e:
        raise BenchError(f"trim chooser refused the data: {e}") from e


def main():
    """Trim search at 1.2 V, 27 C for the corner's process (and seed); then the corner."""
    c = corner_from_env()
    nominal = abs(c.vdd - 1.2) < 1e-9 and abs(c.temp - 27) < 1e-9
    jobs = search_jobs(c)
    if not nominal:
        jobs += path_jobs(c, NOMINAL_CODE, "corner_c8")
        jobs.append(sh_job(c, c.vdd, c.temp, "corner_sh"))
    # the model's block runs for the comparison below, beside the transistor runs
    from concurrent.futures import ThreadPoolExecutor
    ex = ThreadPoolExecutor(max_workers=1)
    f_params = ex.submit(extract.corner_params, c.workdir, c)
    figs = run_parallel(c, jobs, shared=True)
    e8, gains, ch = search_result(c, figs[0:4])
    (c.workdir / "trim_record.json").write_text(
        ch.record(corner=c.name, process=c.process, seed=c.seed, vdd=1.2, temp=27,
                  inputs_vref=list(XS), sh_gains=gains) + "\n")
    print(f"# trim search: e(code 8) {e8 * 100:+.3f}%, chosen code {ch.code}, predicted "
          f"{ch.predicted_err * 100:+.3f}%", file=sys.stderr)
    if nominal:
        e_untrim, g = e8, gains
    else:
        e_untrim, g = path_error(c, figs[4:7], "corner_c8"), sh_gains(figs[7])
    e_trim = (1 + e_untrim) * g[ch.code] / g[NOMINAL_CODE] - 1
    print(f"trim_code = {ch.code}")
    print(f"sh_gain_c8 = {gains[NOMINAL_CODE]:.5f}")
    print(f"gain_err_search_c8_pct = {e8 * 100:.4f}")
    print(f"gain_err_untrimmed_pct = {e_untrim * 100:.4f}")
    print(f"gain_err_pct = {e_trim * 100:.4f}")
    # the model's residue gain at code 8 from this corner's block runs ("Model, trim and product
    # code": built from its parts, never copied from here), against the transistors' figure
    seed = int(c.seed) if c.seed.strip() else 0
    try:
        e_model = residue_gain_error(f_params.result(), NOMINAL_CODE, seed,
                                     c.workdir / "model")
    except ModelError as e:
        raise BenchError(f"the model did not convert: {e}") from e
    finally:
        ex.shutdown()
    print(f"model_gain_err_c8_pct = {e_model * 100:.4f}")
    print(f"model_gain_diff_pct = {abs(e_model - e_untrim) * 100:.4f}")


if __name__ == "__main__":
    main_guard(main)
