"""Model parameters for a corner and seed: a placeholder that returns the design values."""
from __future__ import annotations

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def trim_params(workdir: Path) -> Path:
    """The parameters the trim bench runs the model with: model/design.params until the block
    runs give them for the corner and seed."""
    p = ROOT / "model" / "design.params"
    if not p.is_file():
        raise FileNotFoundError(f"model parameters {p.relative_to(ROOT)} missing")
    return p
