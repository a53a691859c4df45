"""The Icmil specification (spec/icmil-spec.toml, copied from the shared one with cp).

Every limit, corner and parameter the project checks is read from here; nothing is retyped.
"""
import os
import re
import tomllib
from functools import lru_cache
from pathlib import Path

from . import REPO, IcmilError

SPEC_PATH = REPO / "spec" / "icmil-spec.toml"


@lru_cache(maxsize=None)
def load(path=None):
    p = Path(path) if path else SPEC_PATH
    if not p.is_file():
        raise IcmilError(f"Icmil specification not found: {p}")
    with open(p, "rb") as f:
        return tomllib.load(f)


def expand(template, **fields):
    """Expand $PDK_ROOT / $FLOW_HOME and {field}s of a [kit] path; a missing variable is an error."""
    def env(m):
        name = m.group(1)
        val = os.environ.get(name)
        if not val:
            raise IcmilError(f"${name} is not set: the ASAP7 kit is found through it")
        return val
    s = re.sub(r"\$([A-Z_]+)", env, template)
    return Path(s.format(**fields))


def corner(name):
    corners = load()["corners"]
    if name not in corners:
        raise IcmilError(f"corner {name!r} is not in the Icmil specification [corners] "
                         f"({', '.join(corners)})")
    return dict(corners[name], name=name)


def accuracy():
    return load()["accuracy"]


def first_list():
    return list(load()["cells"]["first_list"])
