"""The Icmil specification (spec/icmil-spec.toml, copied from the shared one with cp).

Every limit, corner and parameter the project checks is read from here; nothing is retyped.
"""
import math
import os
import re
import tomllib
from dataclasses import dataclass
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


@dataclass(frozen=True)
class Corner:
    """One corner of the specification's [corners], resolved once: its name, model card file,
    supply, temperature and the RC set it pairs with. Read by attribute (c.vdd_V) or, as the
    table of the specification names its keys, by key (c["vdd_V"])."""
    name: str
    model: str
    vdd_V: float
    temperature_C: float
    rc: str

    @property
    def model_card(self):
        """Path of the corner's model card: [kit] model_dir (through $PDK_ROOT) / model; IcmilError
        when $PDK_ROOT is not set or the file is missing."""
        p = expand(load()["kit"]["model_dir"]) / self.model
        if not p.is_file():
            raise IcmilError(f"model card for corner {self.name} not found: {p}")
        return p

    def __getitem__(self, key):
        if key not in CORNER_KEYS:
            raise KeyError(key)
        return getattr(self, key)


CORNER_KEYS = ("name", "model", "vdd_V", "temperature_C", "rc")


def corner_names():
    """The corners of the specification's [corners], in its order."""
    corners = load().get("corners")
    if not isinstance(corners, dict) or not corners:
        raise IcmilError("Icmil specification, [corners]: no corner")
    return tuple(corners)


def corner(name):
    """The corner `name` of the specification's [corners] as a Corner; IcmilError naming the
    corner and the key for an unknown corner or an entry that does not read."""
    corners = load().get("corners") or {}
    if name not in corners:
        raise IcmilError(f"corner {name!r} is not in the Icmil specification [corners] "
                         f"({', '.join(corners)})")
    e = corners[name]
    where = f"Icmil specification, [corners] {name}"
    if not isinstance(e, dict):
        raise IcmilError(f"{where}: not a table")
    for key in ("model", "rc"):
        if not isinstance(e.get(key), str) or not e[key].strip():
            raise IcmilError(f"{where}: {key} {e.get(key)!r} is not a name")
    for key in ("vdd_V", "temperature_C"):
        v = e.get(key)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise IcmilError(f"{where}: {key} {v!r} is not a number")
    if not e["vdd_V"] > 0:
        raise IcmilError(f"{where}: vdd_V {e['vdd_V']!r} is not positive")
    return Corner(name, e["model"], float(e["vdd_V"]), float(e["temperature_C"]), e["rc"])


def accuracy():
    return load()["accuracy"]


def first_list():
    return list(load()["cells"]["first_list"])
