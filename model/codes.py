"""Codes of a short list of inputs on the real-number model, in seconds (`make codes X="..."`).

Each input is in Vref units (x = vin / 0.75 V, full scale +-0.8); the conversions run back to
back on the model with the design values of model/design.params (or --params FILE, such as a
corner's file that model/extract.py wrote in a bench's folder), noise off unless --noise, trim
code 8 unless --trim. Prints each code beside the ideal arithmetic's.
"""
from __future__ import annotations

import argparse
import math
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from klastep.ideal import convert as ideal_convert  # noqa: E402
from model.run import FULL_SCALE, ModelError, convert  # noqa: E402


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("x", nargs="+", help="inputs in Vref units")
    ap.add_argument("--params", type=Path, default=ROOT / "model" / "design.params")
    ap.add_argument("--trim", type=int, default=8)
    ap.add_argument("--noise", action="store_true")
    ap.add_argument("--seed", type=int, default=1)
    a = ap.parse_args(argv)
    try:
        xs = [float(v) for v in a.x]
    except ValueError as e:
        print(f"codes: not a number: {e}", file=sys.stderr)
        return 2
    bad = [x for x in xs if not math.isfinite(x) or abs(x) > FULL_SCALE]
    if bad:
        print(f"codes: inputs {bad} are outside the full scale of +-{FULL_SCALE} Vref",
              file=sys.stderr)
        return 2
    if not 0 <= a.trim <= 15:
        print(f"codes: trim code {a.trim} is not 0..15", file=sys.stderr)
        return 2
    try:
        with tempfile.TemporaryDirectory() as tmp:
            convs = convert(a.params, xs, trim=a.trim, seed=a.seed, noise=a.noise,
                            workdir=Path(tmp))
    except ModelError as e:
        print(f"codes: {e}", file=sys.stderr)
        return 1
    print(f"# model {a.params.name}, trim code {a.trim}, noise {'on' if a.noise else 'off'}")
    print("       x (Vref)   vin (mV)   code   ideal   ovr")
    for x, cv in zip(xs, convs):
        print(f"  {x:+12.6f} {x * 750:+10.3f} {cv.code:6d} {ideal_convert(x)['code']:7d} "
              f"{cv.ovr:5d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
