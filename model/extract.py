"""Model parameters at a corner from the block runs: a placeholder giving the design values.

Both functions return model/design.params until the block runs that measure the parameters at
the corner replace them; the model bench says in its log which file it used.
"""
from __future__ import annotations

from pathlib import Path

DESIGN = Path(__file__).resolve().parent / "design.params"


def corner_params(workdir: Path) -> Path:
    """The parameters at the corner signoff names in SIGNOFF_* (design values for now)."""
    return DESIGN


def trim_params(workdir: Path) -> Path:
    """The parameters at 1.2 V, 27 C for the corner's process and seed (design values for now)."""
    return DESIGN
