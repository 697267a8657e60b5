"""Flow bench: slack, route violations and power of klastep_ctrl from the stock OpenROAD flow."""
from __future__ import annotations

import json
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "flow"
LOGS = OUT / "logs" / "ihp-sg13g2" / "klastep_ctrl" / "base"
FLOW_TIMEOUT_S = 1800


class ReportError(RuntimeError):
    pass


def one_number(path: Path, name: str) -> float:
    if not path.is_file():
        raise ReportError(f"{path.relative_to(ROOT)} is missing")
    m = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", path.read_text(), re.M)
    if len(m) != 1:
        raise ReportError(f"{path.relative_to(ROOT)}: no single '{name} = X' line")
    return float(m[0])


def route_violations() -> int:
    """The detailed router's violations left at its last iteration, from its metrics file."""
    path = LOGS / "5_2_route.json"
    if not path.is_file():
        raise ReportError(f"{path.relative_to(ROOT)} is missing")
    metrics = json.loads(path.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ReportError(f"{path.relative_to(ROOT)} has no {key}")
    return int(metrics[key])


def make_flow(timeout_s: int = FLOW_TIMEOUT_S) -> None:
    """`make flow`: the flow under its lock, or nothing when build/flow is up to date."""
    p = subprocess.run(["make", "--no-print-directory", "flow"], cwd=ROOT, text=True,
                       capture_output=True, timeout=timeout_s)
    if p.returncode != 0:
        raise ReportError(f"make flow failed (exit {p.returncode}):\n{p.stdout[-3000:]}"
                          f"{p.stderr[-3000:]}")


def logic_power_mw() -> float:
    """The logic's power at the typical Liberty corner with a conversion's activity."""
    return one_number(OUT / "power.txt", "logic_power_mw")


def main() -> int:
    try:
        make_flow()
        slack = {c: (one_number(OUT / f"timing_{c}.txt", "setup_slack_ns"),
                     one_number(OUT / f"timing_{c}.txt", "hold_slack_ns")) for c in ("slow", "fast")}
        violations = route_violations()
        power = logic_power_mw()
        flow_cpu = one_number(OUT / "time.txt", "flow_cpu_minutes")
    except (ReportError, subprocess.TimeoutExpired, json.JSONDecodeError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for c, (s, h) in slack.items():
        print(f"setup_slack_{c}_ns = {s:.3f}")
        print(f"hold_slack_{c}_ns = {h:.3f}")
    print(f"setup_slack_ns = {min(s for s, _ in slack.values()):.3f}")
    print(f"hold_slack_ns = {min(h for _, h in slack.values()):.3f}")
    print(f"route_violations = {violations}")
    print(f"logic_power_mw = {power:.4f}")
    ru = resource.getrusage(resource.RUSAGE_SELF)
    rc = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = (ru.ru_utime + ru.ru_stime + rc.ru_utime + rc.ru_stime) / 60
    # the flow's own CPU time, recorded when it ran (make skips a flow that is up to date)
    print(f"cpu_minutes = {max(own, flow_cpu):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
