"""Icmil: input-capacitance and delay-calculation kit for the ASAP7 cells."""
import os
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent


class IcmilError(Exception):
    """A clear, user-facing error: bad input, missing kit file, failed simulation."""


def build_dir():
    """Root of generated results (never committed). ICMIL_BUILD overrides it (tests use copies)."""
    return Path(os.environ.get("ICMIL_BUILD", REPO / "build"))
