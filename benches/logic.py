"""Logic bench: the self-checking Icarus bench around klastep_sys and the reset test."""
from __future__ import annotations

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from klastep.ideal import G_IDEAL, VREF, convert  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODEL_FILES = ("klastep_model.sv", "klastep_sys.sv")
STDCELL = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
TRIM_STEP = 0.00471               # S/H gain a trim code: Ct = 139.0 fF + 4.71 fF x code on Ch = 1 pF
SIM_TIMEOUT_S = 600


class BenchError(RuntimeError):
    pass


def sh_gain(code: int) -> float:
    """The ideal residue S/H gain at a trim code (architecture, "Blocks": resh), centred on the
    ideal gain at code 8."""
    return G_IDEAL + TRIM_STEP * (code - 8)


MODEL_DIR = ROOT / "model"


def model_sources() -> list[Path]:
    """The channel model's sources (model/klastep_model.sv and model/klastep_sys.sv)."""
    files = [MODEL_DIR / f for f in MODEL_FILES]
    missing = [str(p.relative_to(ROOT)) for p in files if not p.is_file()]
    if missing:
        raise BenchError(f"the channel model is missing: {', '.join(missing)}")
    return files


# The model's parameters (names and units in model/design.params) for an ideal channel: exact
# coefficients, no mismatch, offset, leakage, clip, slew, settling error, reset residue or noise.
IDEAL = {
    "vref": VREF, "a1": 0.5, "a2": 0.5, "a1_sigma_pct": 0, "a2_sigma_pct": 0,
    "ff_x": 0.25, "ff_1": 0.5, "ff_2": 0.25, "ff_sigma_pct": 0, "comp_offset_mv": 0,
    "ota_gain_db_0mv": 200, "ota_gain_db_200mv": 200, "ota_gain_db_400mv": 200,
    "ota_gain_db_600mv": 200, "ota_gain_db_800mv": 200, "ota_clip_v": 1000,
    "int1_slew_v_per_us": 1e9, "int1_tau_ns": 1e-6, "int2_slew_v_per_us": 1e9,
    "int2_tau_ns": 1e-6, "t_int_ns": 45,
    **{f"sh_gain_{c}": round(sh_gain(c), 9) for c in range(16)}, "sh_sigma_pct": 0,
    "rst1_v1_left": 0, "rst1_v2_left": 0, "rst2_v1_left": 0, "rst2_v2_left": 0,
    "noise_ktc_uv": 0, "noise_ota_uv": 0,
}


def write_ideal_params(path: Path) -> None:
    lines = ["# an ideal channel for the logic bench (benches/logic.py)"]
    lines += [f"{k} {v}" for k, v in IDEAL.items()]
    path.write_text("\n".join(lines) + "\n")


def case_list() -> list[tuple[float, str, str, int]]:
    """The bench's conversions in order: (x in Vref, kind, action, trim code in force).

    The trim codes follow the rule under test (a code written during a conversion applies from
    the next one); the trim input is picked so that codes 0, 8 and 15 give step-2 counts at
    least 4 apart, so a code taken early shows in the word."""
    cases: list[tuple[float, str, str, int]] = []
    # words over the range: a grid offset off exact ties, the edges, small inputs, fixed draws
    grid = [-0.8 + 1.6 * k / 32 + 0.0012345 for k in range(33)]
    edges = [0.8249, -0.8249, 0.8003, -0.7997, 0.8301, -0.8301]
    small = [1.3e-3, -1.3e-3, 3.7e-5, -3.7e-5, 0.0183, -0.0183]
    draws, s = [], 12345
    for _ in range(12):                                   # a fixed linear congruential draw
        s = (1103515245 * s + 12345) % 2**31
        draws.append(round(-0.8 + 1.6 * s / 2**31, 7))
    cases += [(x, "w", "-", 8) for x in grid + edges + small + draws]
    # trim written mid-conversion: 8 -> 15 -> 0 -> 8
    xt = next(x for x in (0.01 * k + 0.0031 for k in range(-79, 80))
              if min(abs(convert(x, sh_gain(a))["n2"] - convert(x, sh_gain(b))["n2"])
                     for a, b in ((0, 8), (8, 15), (0, 15))) >= 4)
    cases += [(xt, "w", "trim=15", 8), (xt, "w", "trim=0", 15), (xt, "w", "trim=8", 0),
              (xt, "w", "-", 8)]
    # start during a conversion: from idle by a pulse, a second pulse ignored, then idle
    cases += [(0.3171, "w", "stop", 8), (-0.4427, "w", "pulse", 8)]
    # rst_n mid-conversion, then a clean restart
    cases += [(0.6123, "a", "reset", 8), (-0.2519, "w", "-", 8)]
    # over-range either way, each followed by a clean conversion
    cases += [(1.4, "o", "-", 8), (0.5521, "w", "-", 8), (-1.4, "o", "-", 8), (-0.0719, "w", "-", 8)]
    return cases


def write_cases(path: Path) -> int:
    rows = ["# x kind action n1 n2 code ovr (klastep.ideal with the S/H gain of the trim in force)"]
    for x, kind, action, code in case_list():
        r = convert(x, sh_gain(code))
        rows.append(f"{x:.9f} {kind} {action} {r['n1']} {r['n2']} {r['code']} {int(r['ovr'])}")
    path.write_text("\n".join(rows) + "\n")
    return len(rows) - 1


def run(cmd: list[str], what: str) -> str:
    """Runs one tool; raises BenchError on a missing tool, a non-zero exit or a time-out."""
    if shutil.which(cmd[0]) is None:
        raise BenchError(f"{cmd[0]} is not installed ({what})")
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what}: time-out after {SIM_TIMEOUT_S} s")
    if p.returncode != 0:
        raise BenchError(f"{what} failed (exit {p.returncode}):\n{p.stdout[-3000:]}{p.stderr[-3000:]}")
    return p.stdout


def figure(out: str, name: str, what: str) -> int:
    m = re.findall(rf"^{name} = (\d+)\s*$", out, re.M)
    if len(m) != 1:
        raise BenchError(f"{what}: no single '{name} = N' line in its output:\n{out[-3000:]}")
    return int(m[0])


def ctrl_sources(netlist: Path | None) -> list[str]:
    """klastep_ctrl as RTL, or as a gate-level netlist with the kit's standard-cell models."""
    if netlist is None:
        return [str(p) for p in RTL]
    cells = [STDCELL / "sg13g2_stdcell.v", STDCELL / "sg13g2_udp.v"]
    for p in [netlist, *cells]:
        if not p.is_file():
            raise BenchError(f"{p} is missing")
    return [str(p) for p in cells] + [str(netlist)]


def logic_bench(work: Path, netlist: Path | None = None, vcd: Path | None = None,
                vcd_conv: int = 1) -> int:
    cases, params, vvp = work / "cases.txt", work / "ideal.params", work / "tb_logic.vvp"
    n = write_cases(cases)
    write_ideal_params(params)
    run(["iverilog", "-g2012", "-o", str(vvp), *ctrl_sources(netlist),
         *map(str, model_sources()), str(ROOT / "tb" / "tb_logic.sv")], "compiling tb_logic")
    args = ["vvp", "-n", str(vvp), f"+cases={cases}", f"+params={params}", "+seed=0", "+noise=0"]
    if vcd is not None:
        args += [f"+vcd={vcd}", f"+vcd_conv={vcd_conv}"]
    out = run(args, "tb_logic")
    (work / "tb_logic.log").write_text(out)
    for line in out.splitlines():
        if line.startswith("FAIL") or line.startswith("note"):
            print(line)
    if vcd is None and figure(out, "conversions", "tb_logic") == 0:
        raise BenchError(f"tb_logic converted nothing of its {n} cases")
    return figure(out, "failures", "tb_logic")


def reset_test(work: Path) -> int:
    vvp = work / "tb_reset.vvp"
    params = work / "ideal.params"
    write_ideal_params(params)
    run(["iverilog", "-g2012", "-o", str(vvp), *ctrl_sources(None), *map(str, model_sources()),
         str(ROOT / "tb" / "tb_reset.sv")], "compiling tb_reset")
    out = run(["vvp", "-n", str(vvp), f"+params={params}", "+seed=0", "+noise=0"], "tb_reset")
    (work / "tb_reset.log").write_text(out)
    for line in out.splitlines():
        if line.startswith("UNKNOWN"):
            print(line)
    return figure(out, "reset_unknowns", "tb_reset")


def cpu_minutes() -> float:
    ru = resource.getrusage(resource.RUSAGE_SELF)
    rc = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (ru.ru_utime + ru.ru_stime + rc.ru_utime + rc.ru_stime) / 60


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", type=Path, help="gate-level klastep_ctrl in place of rtl/")
    ap.add_argument("--vcd", type=Path, help="dump one conversion's activity here")
    ap.add_argument("--vcd-conv", type=int, default=1, help="the conversion to dump")
    ap.add_argument("--model-dir", type=Path, help="the model's sources elsewhere than model/")
    a = ap.parse_args()
    global MODEL_DIR
    if a.model_dir is not None:
        MODEL_DIR = a.model_dir
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    if a.netlist is not None:
        work = work / "gate"
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures = logic_bench(work, a.netlist, a.vcd, a.vcd_conv)
        print(f"failures = {failures}")
        if a.netlist is None:
            print(f"reset_unknowns = {reset_test(work)}")
    except BenchError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"cpu_minutes = {cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
