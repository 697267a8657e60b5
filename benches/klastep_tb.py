"""Test bench around the Klastep channel on transistors, for the command benches (channel,
residue) and the demo.

It writes plain ngspice decks: signoff's header (models, corner, seed, parameters) and netlist
of leaf cells, the levels above them (cells/modulator.spice, cells/klastep.spice), the bench's
sources, and the conversion logic (rtl/klastep_ctrl) in ngspice's d_cosim (Icarus) behind the
wrapper tb/klastep_cosim*.sv, with explicit bridge delays. It runs ngspice in $SIGNOFF_DIR with
one thread and returns the figures the deck printed. A failed run, a missing figure or an
ngspice error raises BenchError, so the calling bench exits non-zero.

Frame timing (rtl/klastep_seq): supplies ramp from 0 in 200 ns; clk rises at 100 ns x k; rst_n
is released at 120 ns; start rises 80 ns before the first conversion's analog cycle 0 at
T_FIRST = 1.0 us (idle before it; 5.1 us for the DR-6 case); each conversion takes 64 cycles
(6.4 us) with start held high, and the word is valid during cycle 63.

Simulation settings: trap integration (gear if trap stops on a too small time step), reltol 1e-3,
time step at most 2.5 ns; trap gave the same codes as gear at tt and a quarter less time. Device
evaluation of the PSP transistors is about 90% of the time (ngspice's rusage), which neither KLU,
bypass nor trtol changes (design notes); the CI tally in doc/ counts the transients.

A bench runs its decks one after another (signoff gives each bench one core) and reads no other
bench's results.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
T_CYCLE = 100e-9
T0 = 400e-9                      # earliest analog cycle 0 (rst_n released at 120 ns)
T_FIRST = 1.0e-6                 # first conversion of the benches: after power-up and 0.6 us idle
RST_RELEASE = 120e-9             # rst_n rises (the benches' frame)
RAMP = 200e-9                    # supplies ramp from 0 (no operating point: the transient
                                 # starts from all nodes at 0, as the chip does)
CONV_CYCLES = 64
VREF = 0.75
TMAX = 2.5e-9                    # largest time step of a conversion transient ("Kit and tool notes",
                                 # "Found on the first channel": 21% less time, 54 uV on a 130 mV residue)


class BenchError(RuntimeError):
    """A simulation that failed or printed no figure."""


@dataclass
class Corner:
    """What signoff's environment says of this run (or the demo's typical corner)."""
    name: str
    header: Path
    netlist: Path
    workdir: Path
    vdd: float
    vddd: float
    vrefp: float
    vrefn: float
    vcm: float
    temp: float
    process: str
    seed: str = ""
    params: dict = field(default_factory=dict)


def corner_from_env() -> Corner:
    env = os.environ
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not env.get(k)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return Corner(name=env.get("SIGNOFF_CORNER", "?"), header=Path(env["SIGNOFF_HEADER"]),
                  netlist=Path(env["SIGNOFF_NETLIST"]), workdir=Path(env["SIGNOFF_DIR"]),
                  vdd=float(env["SIGNOFF_VDD"]), vddd=float(env["SIGNOFF_VDDD"]),
                  vrefp=float(env["SIGNOFF_VREFP"]), vrefn=float(env["SIGNOFF_VREFN"]),
                  vcm=float(env["SIGNOFF_VCM"]), temp=float(env["SIGNOFF_TEMP"]),
                  process=env.get("SIGNOFF_PROCESS", "tt"), seed=env.get("SIGNOFF_SEED", ""))


LEAF_CELLS = ["bias", "clkgen", "bootsw", "boost", "int2_in", "ota", "cmfb", "ffsum", "comp"]
LEVELS = ["sampler", "integrator", "resh", "modulator", "klastep"]     # .included above leaves


def demo_corner(workdir: Path) -> Corner:
    """The typical corner for `make demo`, outside signoff: the kit's typical models and the leaf
    cells' schematics, as signoff's header and netlist would give them."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / "ihp-sg13g2").is_dir():
        raise BenchError("PDK_ROOT does not hold the ihp-sg13g2 kit")
    models = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/models"
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text("* typical corner for the demo\n"
                      f".lib {models}/cornerMOSlv.lib mos_tt\n"
                      f".lib {models}/cornerRES.lib res_typ\n"
                      f".lib {models}/cornerCAP.lib cap_typ\n"
                      ".temp 27\n.param vdd=1.2 vddd=1.2 vrefp=0.925 vrefn=0.175 vcm=0.55\n")
    netlist = workdir / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{c}.spice").read_text() + "\n"
                               for c in LEAF_CELLS))
    return Corner("tt", header, netlist, workdir, 1.2, 1.2, 0.925, 0.175, 0.55, 27.0, "tt")


def levels() -> str:
    return "\n".join(f".include {ROOT}/cells/{name}.spice" for name in LEVELS)


def write_spiceinit(workdir: Path) -> None:
    """ngspice start-up beside the deck: the kit's compiled device models and one thread.
    Written whole by a rename, and only when it differs, so that the demo's runs starting side by
    side in the same folder never read it half written."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    osdi = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / name).is_file():
            raise BenchError(f"kit model {name} is missing")
        lines.append(f"osdi {osdi / name}")
    text = "\n".join(lines) + "\n"
    init = workdir / ".spiceinit"
    if init.is_file() and init.read_text() == text:
        return
    tmp = workdir / f".spiceinit.{os.getpid()}.tmp"
    tmp.write_text(text)
    os.replace(tmp, init)


def cosim_image(name: str) -> Path:
    img = ROOT / "build" / "cosim" / name
    if not img.is_file():
        raise BenchError(f"{img.relative_to(ROOT)} is not built: run `make rtl`")
    return img


@dataclass
class Segment:
    """One conversion (or the step-1 part of one) at a DC differential input."""
    x: float                 # input in Vref units (vinp - vinn = x * 0.75 V)
    trim: int = 8


def pwl(points) -> str:
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def conversion_deck(c: Corner, segs, *, counts: bool, cycles: int, title: str,
                    vdd: float | None = None, vddd: float | None = None,
                    temp: float | None = None, extra_control: str = "",
                    t_first: float = T_FIRST,
                    ramp: float = RAMP, extra_save: str = "",
                    xtrtol: int | None = None, rst_release: float = RST_RELEASE,
                    ramp_all: bool = False) -> str:
    """A deck of back-to-back conversions, one a segment.

    counts: use the wrapper with n1/n2 (residue bench) instead of the word.
    cycles: analog cycles a segment lasts (64 for whole conversions).
    vdd, vddd, temp: override the corner's (the trim search at 1.2 V, 27 C).
    t_first: start of the first conversion's cycle 0; start is held low (idle) until one cycle
    before it (DR-6). ramp: supplies ramp from 0 over this time; the transient starts from all
    nodes at 0 (uic), since a switched-capacitor channel has no meaningful operating point.
    xtrtol: a looser truncation control than the 1 the XSPICE devices force (None keeps it).
    rst_release: rst_n rises at this time (the logic's reset before it).
    ramp_all: the references, vcm and the bias current ramp from 0 with the supplies (else they
    stand at their levels from 0 s).
    """
    vdd = c.vdd if vdd is None else vdd
    vddd = c.vddd if vddd is None else vddd
    t_seg = cycles * T_CYCLE
    if t_first < T0 or abs(round(t_first / T_CYCLE) * T_CYCLE - t_first) > 1e-12:
        raise BenchError("the first conversion must start on a rising clk edge at or after T0")
    t_end = t_first + len(segs) * t_seg
    vc = c.vcm
    if not segs:                                   # idle only (start-up bench)
        segs, t_end = [Segment(0.0)], t_first
    # input: changes in the last cycle before each segment (no sampling then), 200 ps edges
    inp, inn = [(0.0, vc + segs[0].x * VREF / 2)], [(0.0, vc - segs[0].x * VREF / 2)]
    trims = [[(0.0, vddd if (segs[0].trim >> b) & 1 else 0.0)] for b in range(4)]
    for k in range(1, len(segs)):
        t = t_first + k * t_seg - 0.5 * T_CYCLE
        a, b = segs[k - 1], segs[k]
        inp += [(t, vc + a.x * VREF / 2), (t + 200e-12, vc + b.x * VREF / 2)]
        inn += [(t, vc - a.x * VREF / 2), (t + 200e-12, vc - b.x * VREF / 2)]
        # the trim register takes the pins at the start of the conversion
        tt = t_first + k * t_seg - 2.5 * T_CYCLE
        for bit in range(4):
            va = vddd if (a.trim >> bit) & 1 else 0.0
            vb = vddd if (b.trim >> bit) & 1 else 0.0
            trims[bit] += [(tt, va), (tt + 200e-12, vb)]
    if not 0 < rst_release < t_first - 2 * T_CYCLE:
        raise BenchError("rst_n must be released at least two cycles before the first conversion")
    rst = [(0.0, 0.0), (rst_release, 0.0), (rst_release + 0.2e-9, vddd)]
    if ramp <= 0:
        raise BenchError("the channel starts from a supply ramp")

    def supply(v):
        return pwl([(0.0, 0.0), (ramp, v)])

    def level(v):
        return supply(v) if ramp_all else f"{v}"

    # start rises 80 ns before the edge that begins the first conversion
    start = f"{vddd}" if t_first <= T0 else pwl([(0.0, 0.0), (t_first - 80e-9, 0.0),
                                                  (t_first - 79.8e-9, vddd)])
    img = cosim_image("klastep_cosim_counts" if counts else "klastep_cosim")
    nout = 31 if counts else 25
    outs = " ".join(f"o{i}" for i in range(nout))
    names = ["run", "rst_int", "trk", "hold", "sel_res", "tq3", "tq2", "tq1", "tq0", "valid", "ovr"]
    if counts:
        names += [f"n1_{b}" for b in range(9, -1, -1)] + [f"n2_{b}" for b in range(9, -1, -1)]
    else:
        names += [f"data_{b}" for b in range(13, -1, -1)]
    return f"""{title}
.include {c.header}
.include {c.netlist}
{levels()}
.temp {c.temp if temp is None else temp}
.options method=trap reltol=1e-3
* supplies, reference, common mode and bias from the bench
Vdd vdd 0 {supply(vdd)}
Vddd vddd 0 {supply(vddd)}
Vrefp vrefp 0 {level(c.vrefp)}
Vrefn vrefn 0 {level(c.vrefn)}
Vcm vcm 0 {level(c.vcm)}
Iref vdd ibias {pwl([(0.0, 0.0), (ramp, 10e-6)]) if ramp_all else '10u'}
* clock 10 MHz, 200 ps edges; input through 500 ohm with 200 ps edges
Vclk clk 0 pulse(0 {vddd} 0 0.2n 0.2n 49.8n 100n)
Vsp srcp 0 {pwl(inp)}
Vsn srcn 0 {pwl(inn)}
Rsp srcp vinp 500
Rsn srcn vinn 500
Vrst rst_n 0 {pwl(rst)}
Vstart start 0 {start}
Vt3 trim3_in 0 {pwl(trims[3])}
Vt2 trim2_in 0 {pwl(trims[2])}
Vt1 trim1_in 0 {pwl(trims[1])}
Vt0 trim0_in 0 {pwl(trims[0])}
XDUT vinp vinn vrefp vrefn vcm ibias clk run rst_int trk hold tq3 tq2 tq1 tq0 d vdd vddd 0
+ klastep
* conversion logic in Icarus; bridges: 50 ps in, 200 ps edges out, thresholds at vddd/2
AIN [clk rst_n start d trim3_in trim2_in trim1_in trim0_in] [dclk drst dstart dd dt3 dt2 dt1 dt0] bin
.model bin adc_bridge(in_low={vddd / 2} in_high={vddd / 2} rise_delay=50p fall_delay=50p)
ALOG [dclk drst dstart dd dt3 dt2 dt1 dt0] [{outs}] logic
.model logic d_cosim simulation="ivlng" sim_args=["{img}"]
AOUT [{outs}] [{' '.join(names)}] bout
.model bout dac_bridge(out_low=0 out_high={vddd} t_rise=200p t_fall=200p)
.save v(valid) {' '.join(f'v({n})' for n in names if n.startswith(('data_', 'n1_', 'n2_', 'ovr')))}
.save v(d) v(vinp) v(vinn) i(Vdd) i(Vddd) i(Vrefp) i(Vrefn) i(Vcm)
.save v(vdd) v(vddd) v(vrefp) v(vrefn) v(vcm) v(ibias)
.save v(xdut.xmod.v1p) v(xdut.xmod.v1n) v(xdut.xmod.v2p) v(xdut.xmod.v2n)
.save v(xdut.xmod.shp) v(xdut.xmod.shn)
{extra_save}
.tran 1n {t_end:.6e} 0 {TMAX:.3e} uic
.control
{'' if xtrtol is None else f'set xtrtol={xtrtol}' + chr(10)}run
{extra_control}
.endc
.end
"""


FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def run_deck(c: Corner, name: str, deck: str, timeout_s: int = 3600,
             progress: float = 0.0) -> dict:
    """Run one deck in the corner's folder; return the `name = value` figures it printed.
    A trap run that stops on a too small time step is run again with gear. progress: the
    transient's length in seconds, to print its progress as it runs (the demo)."""
    cpu = cpu_minutes()
    try:
        figs = _run_once(c, name, deck, timeout_s, progress)
    except BenchError as e:
        if "method=trap" not in deck or not getattr(e, "too_small", False):
            raise
        print(f"# {name}: trap stopped on a too small time step; again with gear", file=sys.stderr)
        figs = _run_once(c, name, deck.replace("method=trap", "method=gear"), timeout_s,
                         progress)
    print(f"# {name}: {cpu_minutes() - cpu:.2f} CPU-minutes", file=sys.stderr)
    return figs


def _run_showing(c: Corner, path: Path, timeout_s: int, t_stop: float):
    """ngspice on a deck of t_stop seconds of transient, printing its progress to the terminal
    about every 15 s: ngspice's batch mode writes the time it has reached ("Reference value")
    as it goes, which is read from its output while it runs."""
    import threading
    import time
    proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=c.workdir, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    out, err, now = [], [], [0.0]

    def pump(stream, keep):
        buf = ""
        while True:
            ch = stream.read(256)
            if not ch:
                break
            buf += ch
            parts = re.split(r"[\r\n]", buf)
            buf = parts.pop()
            for ln in parts:
                m = re.match(r"\s*Reference value\s*:\s*([-+0-9.eE]+)", ln)
                if m:
                    now[0] = float(m.group(1))
                else:
                    keep.append(ln + "\n")
        keep.append(buf)
    threads = [threading.Thread(target=pump, args=(proc.stdout, out), daemon=True),
               threading.Thread(target=pump, args=(proc.stderr, err), daemon=True)]
    for t in threads:
        t.start()
    start = time.monotonic()
    last = start
    while proc.poll() is None:
        time.sleep(0.5)
        el = time.monotonic() - start
        if el > timeout_s:
            proc.kill()
            raise BenchError(f"{path.stem}: ngspice did not finish within {timeout_s} s")
        if time.monotonic() - last >= 15 and now[0] > 0:
            last = time.monotonic()
            frac = min(now[0] / t_stop, 1.0)
            left = el * (1 - frac) / frac if frac > 0.02 else float("nan")
            print(f"  transient at {now[0] * 1e6:6.2f} of {t_stop * 1e6:.2f} us "
                  f"({frac * 100:3.0f}%), {el / 60:4.1f} min so far, about {left / 60:4.1f} min "
                  "to go", flush=True)
    for t in threads:
        t.join()
    return subprocess.CompletedProcess(proc.args, proc.returncode, "".join(out), "".join(err))


def _run_once(c: Corner, name: str, deck: str, timeout_s: int, progress: float = 0.0) -> dict:
    c.workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(c.workdir)
    path = c.workdir / f"{name}.sp"
    path.write_text(deck)
    if progress:
        proc = _run_showing(c, path, timeout_s, progress)
    else:
        try:
            proc = subprocess.run(["ngspice", "-b", path.name], cwd=c.workdir,
                                  capture_output=True, text=True, timeout=timeout_s)
        except subprocess.TimeoutExpired as e:
            raise BenchError(f"{name}: ngspice did not finish within {timeout_s} s") from e
    text = proc.stdout + proc.stderr
    (c.workdir / f"{name}.log").write_text(text)
    # gmin and source stepping that fail before the operating point is found another way are
    # warnings, as is what a deck's "* tolerate: REGEX" lines name (a block deck whose operating
    # point signoff accepts by ngspice's fallback); everything else that says error or failed
    # voids the run
    ok = [r"\s*Warning: .*stepping failed"] + re.findall(r"^\* tolerate: (.+)$", deck, re.M)
    bad = [l for l in text.splitlines()
           if re.search(r"\berror\b|failed|singular|too small|aborted|unknown model type", l,
                        re.I) and not any(re.match(r, l) for r in ok)]
    if proc.returncode != 0 or bad:
        small = [l for l in bad if "too small" in l.lower()]
        err = BenchError(f"{name}: ngspice failed (exit {proc.returncode}): "
                         + "; ".join((small + bad)[:5]))
        err.too_small = bool(small)
        raise err
    figs = {}
    for line in proc.stdout.splitlines():
        m = FIG.match(line)
        if m:
            figs[m.group(1).lower()] = float(m.group(2))
    return figs


def meas_bits(prefix: str, names, t: float) -> str:
    """Control lines that sample logic outputs at time t and print them as `prefix_name = v`."""
    lines = []
    for n in names:
        lines.append(f"meas tran {prefix}_{n} FIND v({n}) AT={t:.6e}")
        lines.append(f"print {prefix}_{n}")
    return "\n".join(lines)


def need(figs: dict, key: str) -> float:
    if key not in figs:
        raise BenchError(f"figure {key} was not printed")
    return figs[key]


def word_from(figs: dict, prefix: str, vddd: float, width: int, stem: str,
              signed: bool = False) -> int:
    val = 0
    for b in range(width - 1, -1, -1):
        v = need(figs, f"{prefix}_{stem}_{b}")
        if vddd * 0.2 < v < vddd * 0.8:
            raise BenchError(f"{prefix}_{stem}_{b} = {v:.3f} V is neither 0 nor 1")
        val = (val << 1) | (1 if v > vddd / 2 else 0)
    if signed and val >= 1 << (width - 1):
        val -= 1 << width
    return val


def cpu_minutes() -> float:
    """CPU time of every ngspice run this process has waited for, in minutes."""
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (r.ru_utime + r.ru_stime) / 60


def main_guard(fn):
    """Run a bench's main and print its wall time (bench_minutes) and the CPU time of its ngspice
    runs (cpu_minutes, the CI tally's unit); any BenchError ends the process non-zero with its
    message."""
    import time
    start = time.monotonic()
    try:
        fn()
    except BenchError as e:
        print(f"bench error: {e}", file=sys.stderr)
        sys.exit(1)
    print(f"bench_minutes = {(time.monotonic() - start) / 60:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
