"""Residue bench: the residue path's gain error before and after trim, on transistors."""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from klastep_tb import (ROOT, T_FIRST, T_CYCLE, VREF, BenchError, Segment, conversion_deck,  # noqa: E402
                        corner_from_env, main_guard, meas_bits, need, run_deck, word_from)
from klastep.ideal import CYCLES, G_IDEAL  # noqa: E402
from klastep.trim import CODES, NOMINAL_CODE, TrimError, choose  # noqa: E402

# cycles 0..33, to just after p1 of cycle 33 falls: step 1, the S/H's track and flip, step 2's
# first p1
SEG_CYCLES = 33.6
N1_BITS = [f"n1_{b}" for b in range(9, -1, -1)]
SH_VIN = 0.15            # held input of the S/H gain sweep, a side: 0.3 V differential

# Inputs of a measurement ("Klastep architecture", "Model, trim and product code"; R4-9)
FIRST_TARGET = 0.45      # ideal residue of the first input, Vref
AWAY = 0.8               # the second input's residue lies this far from the first's held v2
BAND = 0.15              # a residue within this of its target counts as on target
RESIDUE_MAX = 0.5        # largest |residue| aimed at: step 2 and the S/H stay linear
SPAN_MIN = 0.3           # least span of the two held residues, Vref
MAX_RETRIES = 2          # second inputs picked again before the bench gives up
X_RANGE = 0.7            # inputs are looked for within +-X_RANGE Vref
GRID = 1e-5              # Vref: the input grid of the search (7.5 uV)
X_FIRST = -0.6285        # first_input(): ideal residue +0.401 Vref, N1 -275, 0.69 mV from each edge
OFFSETS = np.arange(-0.06, 0.0605, 0.0005)   # comparator offsets tried in y, Vref (3 sigma 0.043)

CS1_SAVE = ("v(xdut.xmod.xp) v(xdut.xmod.xn) v(xdut.xmod.xsam.rpp) v(xdut.xmod.xsam.rpn)")


# ---- Ideal arithmetic on a grid of inputs ------------------------------------------------------

def ideal_steps(xs, offset=0.0):
    """Step 1 of the ideal modulator on many inputs at once: N1, the residue and the bits (0/1,
    one row an input), as klastep.ideal.run_step gives them one input at a time; offset, the
    comparator's in y, is one for all or one an input."""
    x = np.asarray(xs, dtype=float)
    v1 = np.zeros_like(x)
    v2 = np.zeros_like(x)
    bits = np.zeros((x.size, CYCLES), dtype=np.int8)
    for i in range(CYCLES):
        d = (x + 2.0 * v1 + v2 + offset > 0).astype(np.int8)
        v2 = v2 + 0.5 * v1
        v1 = v1 + 0.5 * (x - (2.0 * d - 1.0))
        bits[:, i] = d
    weights = np.array([CYCLES - 1 - i for i in range(CYCLES - 1)] + [0], dtype=float)
    n1 = ((2.0 * bits - 1.0) @ weights).round().astype(int)
    return n1, v2, bits


def pick_input(target: float, shift: float = 0.0, offset: float = 0.0) -> float:
    """The input whose predicted residue lies within BAND of target farthest (in input) from
    any input whose residue does not: a wide window, so that an error in the prediction keeps
    the residue near target. The prediction is the ideal arithmetic at x + shift with the
    comparator offset `offset`."""
    xs = np.round(np.arange(-X_RANGE, X_RANGE + GRID / 2, GRID), 6)
    _, r, _ = ideal_steps(xs + shift, offset)
    ok = (np.abs(r - target) <= BAND) & (np.abs(r) <= RESIDUE_MAX)
    if not ok.any():
        raise BenchError(f"no input within +-{X_RANGE} Vref gives a residue near {target:+.2f}")
    # inputs on target in a row, counted from the left and from the right; the smaller of the
    # two is the distance to the nearest input off target
    left, right = np.zeros(xs.size, dtype=int), np.zeros(xs.size, dtype=int)
    for i in range(xs.size):
        left[i] = left[i - 1] + 1 if ok[i] and i else int(ok[i])
        j = xs.size - 1 - i
        right[j] = right[j + 1] + 1 if ok[j] and i else int(ok[j])
    run = np.minimum(left, right)
    best = np.flatnonzero(run == run.max())
    k = best[np.argmin(np.abs(r[best] - target))]
    return float(xs[k])


def first_input() -> float:
    """The fixed first input: ideal residue near +FIRST_TARGET in a wide window (X_FIRST)."""
    return pick_input(FIRST_TARGET)


def second_target(v2_first: float) -> float:
    """The residue aimed at by the second input: AWAY from the first's, within +-(RESIDUE_MAX -
    BAND)."""
    lim = RESIDUE_MAX - BAND
    sign = 1.0 if v2_first >= 0 else -1.0
    return float(np.clip(v2_first - sign * AWAY, -lim, lim))


# ---- One transient of the residue path ---------------------------------------------------------

def t_v2(n: int, t_first: float = T_FIRST) -> float:
    """The end of cycle n of the conversion whose cycle 0 starts at t_first: INT2 holds the state
    after n integrations of step 1 from p2's fall of cycle n to p2 of cycle n + 1
    (cells/clkgen.spice, rtl/klastep_seq.sv)."""
    return t_first + (n + 1) * T_CYCLE - 1e-9


def t_bit(n: int, t_first: float = T_FIRST) -> float:
    """The middle of p2 of cycle n: the SR latch holds the bit decided after p1 of cycle n, which
    the DAC integrates in that p2 and the filter counts at the next rising clk."""
    return t_first + (n + 0.75) * T_CYCLE


@dataclass
class Path1:
    """What one transient of the residue path gives: its input, step 1's bits (+-1, cycles 1..30)
    and INT2's state after each cycle (V), N1 as the filter counted it, the held v2 (end of cycle
    31) and the charge on Cs1 as step 2 samples it (V)."""
    x: float
    bits: list
    v2: list
    n1: int
    vtwo: float
    vcs: float


def path_deck(c, x: float, trim: int, name: str, vdd=None, temp=None, frame=None,
              extra_control: str = "", extra_save: str = ""):
    """Deck of one transient of the residue path at input x and a trim code: from power-up
    through step 1, the S/H's track and flip and step 2's first p1 (counts wrapper, logic in
    d_cosim). frame: the power-up's ramp, ramp_all, rst_release and t_first (conversion_deck's),
    the benches' frame when None; extra_control runs after the figures are printed, and
    extra_save saves what it needs."""
    frame = dict(frame or {})
    t0 = frame.get("t_first", T_FIRST)
    t_cs = t0 + 33.5 * T_CYCLE - 0.5e-9         # p1 of cycle 33 falls just after clk
    ctl = ["let dcs = (v(xdut.xmod.xp) - v(xdut.xmod.xsam.rpp))"
           " - (v(xdut.xmod.xn) - v(xdut.xmod.xsam.rpn))",
           "let dtwo = v(xdut.xmod.v2p) - v(xdut.xmod.v2n)",
           f"meas tran vcs FIND dcs AT={t_cs:.6e}",
           f"meas tran vtwo FIND dtwo AT={t_v2(31, t0):.6e}",
           "print vcs vtwo"]
    # step 1 cycle by cycle
    for n in range(1, CYCLES + 1):
        ctl += [f"meas tran w{n} FIND dtwo AT={t_v2(n, t0):.6e}",
                f"meas tran b{n} FIND v(d) AT={t_bit(n, t0):.6e}", f"print w{n} b{n}"]
    ctl.append(meas_bits("s", N1_BITS, t0 + 33.5 * T_CYCLE))
    if extra_control:
        ctl.append(extra_control)
    deck = conversion_deck(c, [Segment(x, trim)], counts=True, cycles=SEG_CYCLES,
                           title=f"Klastep residue path, x = {x:+.5f} Vref, code {trim}",
                           vdd=vdd, vddd=vdd, temp=temp, extra_control="\n".join(ctl),
                           extra_save=".save " + CS1_SAVE + "\n" + extra_save, **frame)
    return name, deck


def read_path(figs: dict, x: float, vddd: float, name: str) -> Path1:
    """The transient's figures; its bits must give the N1 the filter counted (the bit read is
    the bit fed back and counted)."""
    bits = []
    for n in range(1, CYCLES + 1):
        v = need(figs, f"b{n}")
        if vddd * 0.2 < v < vddd * 0.8:
            raise BenchError(f"{name}: the comparator's bit of cycle {n} reads {v:.3f} V")
        bits.append(1 if v > vddd / 2 else -1)
    n1 = word_from(figs, "s", vddd, 10, "n1", signed=True)
    counted = sum((CYCLES - 1 - j) * bits[j] for j in range(CYCLES - 1))
    if counted != n1:
        raise BenchError(f"{name}: the bits read give N1 = {counted}, the filter counted {n1}")
    return Path1(x, bits, [need(figs, f"w{n}") for n in range(1, CYCLES + 1)], n1,
                 need(figs, "vtwo"), need(figs, "vcs"))


# ---- G1, Gsh and the picks ---------------------------------------------------------------------

def weighted_sum(bits, n: int) -> float:
    """S_n: the bits' weighted sum after n cycles of step 1 (klastep.ideal's recursion)."""
    return float(sum((n - 1 - j) * bits[j] for j in range(n - 1)))


def fit_g1(runs, offsets: bool = True):
    """G1 and each run's effective input (Vref): least squares of v2 after n cycles (Vref)
    against G1 0.25 (n (n - 1) / 2 x_eff - S_n), n = 2..30, over the runs (bits +-1, v2 by
    cycle). Returns G1, the effective inputs and the rms misfit (Vref).

    offsets: each run also gets a constant and a term that grows by one a cycle, so that G1
    comes from the bits' pattern and not from a smooth drift of the state, such as INT2's own
    offset, which its integrator integrates (design notes, "Residue path")."""
    k = len(runs)
    m = k + 1 + (2 * k if offsets else 0)
    rows, y = [], []
    for i, (bits, v2) in enumerate(runs):
        for n in range(2, CYCLES + 1):
            row = [0.0] * m
            row[i] = 0.25 * n * (n - 1) / 2
            row[k] = -0.25 * weighted_sum(bits, n)
            if offsets:
                row[k + 1 + 2 * i], row[k + 2 + 2 * i] = 1.0, float(n)
            rows.append(row)
            y.append(v2[n - 1])
    a, y = np.array(rows), np.array(y)
    sol, *_ = np.linalg.lstsq(a, y, rcond=None)
    g1 = float(sol[k])
    if not np.isfinite(g1) or abs(g1 - 1) > 0.2:
        raise BenchError(f"the step-1 fit gave G1 = {g1}: no integrator scale")
    rms = float(np.sqrt(np.mean((a @ sol - y) ** 2)))
    return g1, [float(v / g1) for v in sol[:k]], rms


def prediction(p: Path1) -> tuple[float, float]:
    """The shift of input and the comparator offset (both Vref) at which the ideal arithmetic
    gives this transient's bits: the shift from its own step-1 fit, the offset as the smallest
    one whose bits differ least from those read."""
    _, (x_eff,), _ = fit_g1([(p.bits, [v / VREF for v in p.v2])], offsets=False)
    _, _, bits = ideal_steps(np.full(OFFSETS.size, x_eff), OFFSETS)
    miss = np.sum((2 * bits - 1) != np.array(p.bits), axis=1)
    cand = np.flatnonzero(miss == miss.min())
    u = float(OFFSETS[cand[np.argmin(np.abs(OFFSETS[cand]))]])
    return x_eff - p.x, u


@dataclass
class Measurement:
    e: float             # residue gain error G / 1.1770 - 1
    g1: float
    gsh: float
    span: float          # held residues' span, Vref
    retries: int
    xs: list             # the two inputs (Vref)
    x_eff: list          # their effective inputs from the fit (Vref)
    rms_mv: float        # the step-1 fit's rms misfit, mV
    transients: int


def measure(c, trim: int, name: str, vdd=None, temp=None, frame=None,
            watch=None, decks=None) -> Measurement:
    """G = G1 x Gsh at a trim code from two transients whose held residues span at least
    SPAN_MIN; the second input is picked from the first transient, and picked again (a retry)
    from the last one when the span falls short. frame goes to path_deck, and so do the control
    and save lines that watch(deck name) returns; decks, a list, gets the name of each deck run
    (so a caller has them when the measurement fails)."""
    vddd = c.vddd if vdd is None else vdd
    decks = [] if decks is None else decks

    def run(x, tag):
        n = f"{name}_{tag}"
        ctl, save = watch(n) if watch else ("", "")
        n, deck = path_deck(c, x, trim, n, vdd, temp, frame, ctl, save)
        figs = run_deck(c, n, deck)
        decks.append(n)
        return read_path(figs, x, vddd, n)

    a = run(X_FIRST, "a")
    v2a = a.vtwo / VREF
    ref, retries, tran = a, 0, 1
    while True:
        shift, u = prediction(ref)
        xb = pick_input(second_target(v2a), shift, u)
        b = run(xb, f"b{retries}" if retries else "b")
        tran += 1
        span = abs(b.vtwo - a.vtwo) / VREF
        print(f"# {name}: x {a.x:+.5f} -> v2 {v2a:+.4f} Vref; shift {shift * 1e3:+.3f} mVref, "
              f"comparator {u:+.4f} Vref; x {xb:+.5f} -> v2 {b.vtwo / VREF:+.4f} Vref, span "
              f"{span:.3f}", file=sys.stderr)
        if span >= SPAN_MIN:
            break
        if retries == MAX_RETRIES:
            raise BenchError(f"{name}: held residues span {span:.3f} Vref after {retries} "
                             f"retries, under {SPAN_MIN}")
        retries += 1
        ref = b
    g1, x_eff, rms = fit_g1([(p.bits, [v / VREF for v in p.v2]) for p in (a, b)])
    gsh = (b.vcs - a.vcs) / (b.vtwo - a.vtwo)
    e = g1 * gsh / G_IDEAL - 1.0
    for p, xe in zip((a, b), x_eff):
        print(f"# {name}: x {p.x:+.5f} x_eff {xe:+.6f} N1 {p.n1} v2 {p.vtwo:+.5f} V, "
              f"V_cs1 {p.vcs:+.5f} V", file=sys.stderr)
    print(f"# {name}: G1 {g1:.5f} (rms misfit {rms * VREF * 1e3:.3f} mV), Gsh {gsh:.5f}, "
          f"e {e * 100:+.3f}%", file=sys.stderr)
    return Measurement(e, g1, gsh, span, retries, [a.x, b.x], x_eff, rms * VREF * 1e3, tran)


# ---- The S/H alone at every trim code ----------------------------------------------------------

def sh_pins(trk, trkd, pw) -> str:
    """The S/H's track sources, its idle reset and its instance, in one place (its port list).
    rsti is low at the operating point and high from 10 ns until the first trk rises, as the
    sequencer's rst_int after rst_n's release: with the latch reset at the operating point, the
    OTA's compensation node left the first Newton matrix singular at tt (gmin stepping)."""
    t_trk, vdd = trk[1][0], trk[2][1]
    return f"""Vtrk trk 0 {pw(trk)}
Etrkb trkb 0 vol='v(vdd) - v(trk)'
Vtrkd trkd 0 {pw(trkd)}
Etrkdb trkdb 0 vol='v(vdd) - v(trkd)'
Vrsti rsti 0 pwl(0 0 10n 0 10.2n {vdd} {t_trk:.6e} {vdd} {t_trk + 0.2e-9:.6e} 0)
XSH inp inn outp outn t0 t1 t2 t3 vcmi vcm trk trkb trkd trkdb hold holdb rsti vbp vbn vbcm q1 q1b
+ q2 q2b vdd 0 resh"""


def sh_job(c, vdd, temp, name, vin=SH_VIN):
    """Deck of the sample-and-hold's gain at codes 0..15 from one held differential input (2 vin;
    the model's block runs take it at -vin too, which sets the S/H's offset apart).

    A first track and hold at code 0 is not measured: the S/H's boosted lines (cells/boost.spice)
    and its common mode settle in it, and the first hold read 0.5% high at tt."""
    # track 80 ns (the track switches' tau is about 2 ns), hold 116 ns (the output settles to
    # 1 mV within a 48 ns p1), idle 54 ns: 250 ns a code
    t_code = 250e-9
    trk, trkd, hold = [(0, 0)], [(0, 0)], [(0, 0)]
    bits = [[(0, 0)] for _ in range(4)]
    ctl = ["let dout = v(outp) - v(outn)"]
    for slot in range(CODES + 1):
        k = max(slot - 1, 0)                     # slot 0: the warm-up at code 0
        t = 100e-9 + slot * t_code
        trk += [(t, 0), (t + 0.2e-9, vdd), (t + 80e-9, vdd), (t + 80.2e-9, 0)]
        # the late copy for the track switches falls 1 ns after trk, as clkgen makes it
        trkd += [(t, 0), (t + 0.2e-9, vdd), (t + 81e-9, vdd), (t + 81.2e-9, 0)]
        hold += [(t + 84e-9, 0), (t + 84.2e-9, vdd), (t + 200e-9, vdd), (t + 200.2e-9, 0)]
        for b in range(4):
            v = vdd if (k >> b) & 1 else 0.0
            bits[b] += [(t - 25e-9, bits[b][-1][1]), (t - 24.8e-9, v)]
        if slot:
            ctl.append(f"meas tran out{k} FIND dout AT={t + 199e-9:.6e}")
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
Vhold hold 0 {pw(hold)}
Eholdb holdb 0 vol='{vdd} - v(hold)'
Vt0 t0 0 {pw(bits[0])}
Vt1 t1 0 {pw(bits[1])}
Vt2 t2 0 {pw(bits[2])}
Vt3 t3 0 {pw(bits[3])}
* load: step 2's sampling caps (Cs1 1.5 pF + ffsum x 0.1 pF a side)
Clp outp 0 1.6p
Cln outn 0 1.6p
{sh_pins(trk, trkd, pw)}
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


# ---- The trim search and the corner ------------------------------------------------------------

@dataclass
class Search:
    path: Measurement    # G at code 8, 1.2 V, 27 C
    gains: list          # the S/H's gain at every code there
    choice: object       # klastep.trim.Choice


def search(c) -> Search:
    """The trim search at 1.2 V, 27 C for the corner's process and seed: G at code 8 (two
    transients) and the S/H alone at every code; klastep.trim.choose picks the code."""
    m = measure(c, NOMINAL_CODE, "search_c8", vdd=1.2, temp=27)
    name, deck = sh_job(c, 1.2, 27, "search_sh")
    gains = sh_gains(run_deck(c, name, deck))
    try:
        ch = choose(m.e, gains)
    except TrimError as e:
        raise BenchError(f"trim chooser refused the data: {e}") from e
    (c.workdir / "trim_record.json").write_text(
        ch.record(corner=c.name, process=c.process, seed=c.seed, vdd=1.2, temp=27,
                  inputs_vref=m.xs, g1=m.g1, gsh=m.gsh, sh_gains=gains) + "\n")
    print(f"# trim search: e(code 8) {m.e * 100:+.3f}%, chosen code {ch.code}, predicted "
          f"{ch.predicted_err * 100:+.3f}%", file=sys.stderr)
    return Search(m, gains, ch)


def print_search(s: Search) -> None:
    """The search's figures, under names of their own."""
    m = s.path
    print(f"trim_code = {s.choice.code}")
    print(f"gain_err_search_c8_pct = {m.e * 100:.4f}")
    print(f"search_g1 = {m.g1:.6f}")
    print(f"search_gsh = {m.gsh:.6f}")
    print(f"search_span_vref = {m.span:.4f}")
    print(f"search_retries = {m.retries}")
    print(f"search_fit_rms_mv = {m.rms_mv:.4f}")
    print(f"sh_gain_c8 = {s.gains[NOMINAL_CODE]:.5f}")


# Corners at which the bench also runs the power-up cases (benches/powerup.py), as the powerup
# rows of signoff/klastep.toml judge them
POWERUP_CORNERS = ("ss_cold",)


def main():
    """Trim search at 1.2 V, 27 C for the corner's process (and seed); then the corner, and the
    power-up cases where the powerup rows judge them."""
    c = corner_from_env()
    nominal = abs(c.vdd - 1.2) < 1e-9 and abs(c.temp - 27) < 1e-9
    s = search(c)
    if nominal:
        m, g = s.path, s.gains
    else:
        m = measure(c, NOMINAL_CODE, "corner_c8")
        name, deck = sh_job(c, c.vdd, c.temp, "corner_sh")
        g = sh_gains(run_deck(c, name, deck))
    e_trim = (1 + m.e) * g[s.choice.code] / g[NOMINAL_CODE] - 1
    print_search(s)
    print(f"corner_sh_gain_c8 = {g[NOMINAL_CODE]:.5f}")
    print(f"corner_sh_gain_ratio = {g[s.choice.code] / g[NOMINAL_CODE]:.6f}")
    print(f"g1 = {m.g1:.6f}")
    print(f"gsh = {m.gsh:.6f}")
    print(f"span_vref = {m.span:.4f}")
    print(f"fit_rms_mv = {m.rms_mv:.4f}")
    print(f"retries = {s.path.retries + (0 if nominal else m.retries)}")
    print(f"transients = {s.path.transients + (0 if nominal else m.transients)}")
    print(f"gain_err_untrimmed_pct = {m.e * 100:.4f}")
    print(f"gain_err_pct = {e_trim * 100:.4f}")
    # R4-11: the model's residue gain at the nominal corners only, from its own block runs
    # here, after the transistor runs; a seed's block decks draw another sample (R4-5)
    if not c.seed.strip():
        from model import extract
        from model.run import ModelError, residue_gain_error
        params = extract.corner_params(c.workdir, c)
        try:
            e_model = residue_gain_error(params, NOMINAL_CODE, 0, c.workdir / "model")
        except ModelError as e:
            raise BenchError(f"the model did not convert: {e}") from e
        print(f"model_gain_err_c8_pct = {e_model * 100:.4f}")
        print(f"model_gain_diff_pct = {abs(e_model - m.e) * 100:.4f}")
    if c.name in POWERUP_CORNERS and not c.seed.strip():
        import powerup
        failed = powerup.ramps(c, s.choice.code, measure)
        if failed:
            raise BenchError("power-up cases: " + "; ".join(failed))


if __name__ == "__main__":
    main_guard(main)
