"""Codes of a short list of inputs on the real-number model, in seconds (`make codes X="..."`).

Inputs are in Vref units (x = vin / 0.75 V, full scale +-0.8); the conversions run back to back
on the model with the design values of model/design.params (or --params FILE, such as a corner's
file that model/extract.py wrote in a bench's folder), noise off unless --noise, trim code 8
unless --trim. Each input gets its own line, in the order given: its code beside the ideal
arithmetic's and the overrange flag, or the reason it was not converted. An input beyond full
scale converts and shows ovr; one beyond +-1.4 Vref (1.05 V, the most the pins are rated to
meet) or one that is not a number is refused on its line, and the exit status is 2.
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

PIN_LIMIT = 1.4             # Vref: the largest input the macro's pins are designed to meet


def parse_input(text: str) -> tuple[float | None, str]:
    """An input in Vref units, or None and the reason it is refused."""
    try:
        x = float(text)
    except ValueError:
        return None, f"{text!r} is not a number"
    if math.isnan(x):
        return None, f"{text!r} is not a number (NaN)"
    if abs(x) > PIN_LIMIT:
        return None, f"{text} Vref is beyond +-{PIN_LIMIT} Vref, the most the pins meet"
    return x, ""


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("x", nargs="+", help="inputs in Vref units")
    ap.add_argument("--params", type=Path, default=ROOT / "model" / "design.params")
    ap.add_argument("--trim", type=int, default=8)
    ap.add_argument("--noise", action="store_true")
    ap.add_argument("--seed", type=int, default=1)
    a = ap.parse_args(argv)
    if not 0 <= a.trim <= 15:
        print(f"codes: trim code {a.trim} is not 0..15", file=sys.stderr)
        return 2
    parsed = [parse_input(t) for t in a.x]
    xs = [x for x, _ in parsed if x is not None]
    convs = []
    if xs:
        try:
            with tempfile.TemporaryDirectory() as tmp:
                convs = convert(a.params, xs, trim=a.trim, seed=a.seed, noise=a.noise,
                                workdir=Path(tmp))
        except ModelError as e:
            print(f"codes: {e}", file=sys.stderr)
            return 1
    print(f"# model {a.params.name}, trim code {a.trim}, noise {'on' if a.noise else 'off'}; "
          f"full scale +-{FULL_SCALE} Vref")
    print("       x (Vref)   vin (mV)   code   ideal   ovr")
    it = iter(convs)
    for text, (x, why) in zip(a.x, parsed):
        if x is None:
            print(f"  {text:>12}   not converted: {why}")
            continue
        cv = next(it)
        print(f"  {x:+12.6f} {x * 750:+10.3f} {cv.code:6d} {ideal_convert(x)['code']:7d} "
              f"{cv.ovr:5d}")
    return 2 if len(xs) < len(parsed) else 0


if __name__ == "__main__":
    sys.exit(main())
