"""The reference's own reading of where the kit's files are and what a corner is.

Read from the Icmil specification's [kit] and [corners] tables (the raw tables of icmil.spec.load;
nothing else of the product): the kit netlist of a cell (netlist_plain / netlist_extracted with
{vt} the cell name's suffix R, L or SL), the threshold flavour of a cell ([kit] cell_suffix_vt),
the OSDI model, the model card of a corner ([kit] model_dir / [corners] <corner> model), the
corner's supply and temperature, and the shipped Liberty of a cell's flavour and corner. `$NAME`
in a [kit] path is the environment variable NAME; an unset one is an error. Every file is checked
to exist; nothing is cached, so a changed environment is read afresh.
"""
import gzip
import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .. import IcmilError
from .. import spec

KINDS = ("plain", "extracted")
_CELL_RE = re.compile(r"[A-Za-z0-9]+_ASAP7_75t_([A-Z]+)")


def _table(name):
    t = spec.load().get(name)
    if not isinstance(t, dict) or not t:
        raise IcmilError(f"Icmil specification has no [{name}] table: the reference cannot find "
                         f"the kit")
    return t


def _entry(key):
    v = _table("kit").get(key)
    if not isinstance(v, str) or not v.strip():
        raise IcmilError(f"Icmil specification, [kit] {key} {v!r} is not a path")
    return v


def expand(template, **fields):
    """A [kit] path with each `$NAME` replaced by that environment variable and each {field} by
    the keyword of that name; an unset or empty variable, or a field not given, is an error."""
    def env(m):
        val = os.environ.get(m.group(1))
        if not val:
            raise IcmilError(f"${m.group(1)} is not set: the reference finds the kit through it")
        return val
    text = re.sub(r"\$([A-Za-z_][A-Za-z0-9_]*)", env, template)

    def field(m):
        if m.group(1) not in fields:
            raise IcmilError(f"[kit] path {template!r} asks for {{{m.group(1)}}}, not given")
        return str(fields[m.group(1)])
    return Path(re.sub(r"\{([A-Za-z_]+)\}", field, text))


def suffix(cell):
    """The cell name's threshold suffix (R, L or SL: the keys of [kit] cell_suffix_vt)."""
    m = _CELL_RE.fullmatch(str(cell))
    table = _table("kit").get("cell_suffix_vt")
    if not isinstance(table, dict) or not table:
        raise IcmilError("Icmil specification, [kit] cell_suffix_vt is not a table")
    if not m or m.group(1) not in table:
        raise IcmilError(f"cell {cell!r}: not NAME_ASAP7_75t_<suffix> with a suffix of [kit] "
                         f"cell_suffix_vt ({', '.join(table)})")
    return m.group(1)


def flavour(cell):
    """The threshold flavour of the cell ([kit] cell_suffix_vt of its suffix: RVT, LVT, SLVT)."""
    return str(_table("kit")["cell_suffix_vt"][suffix(cell)])


def _file(p, what):
    if not p.is_file():
        raise IcmilError(f"{what} not found: {p}")
    return p


def netlist_path(cell, kind):
    """The kit netlist file of the cell's suffix and that kind (plain: .cdl, extracted: .sp)."""
    if kind not in KINDS:
        raise IcmilError(f"netlist kind {kind!r} is not plain or extracted")
    return _file(expand(_entry("netlist_" + kind), vt=suffix(cell)), f"{kind} kit netlist")


def osdi():
    return _file(expand(_entry("osdi")), "OSDI model")


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp_c: float
    model_card: Path


def corner(name):
    """The corner `name` of [corners]: supply, temperature and model card ([kit] model_dir /
    its model); an unknown corner, a value that is not a number or a missing card is an error."""
    corners = _table("corners")
    e = corners.get(name)
    where = f"Icmil specification, [corners] {name}"
    if not isinstance(e, dict):
        raise IcmilError(f"{where}: no such corner ({', '.join(corners)})")
    vals = {}
    for key in ("vdd_V", "temperature_C"):
        v = e.get(key)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise IcmilError(f"{where}: {key} {v!r} is not a number")
        vals[key] = float(v)
    if not vals["vdd_V"] > 0:
        raise IcmilError(f"{where}: vdd_V {vals['vdd_V']} is not > 0")
    model = e.get("model")
    if not isinstance(model, str) or not model.strip():
        raise IcmilError(f"{where}: model {model!r} is not a file name")
    card = _file(expand(_entry("model_dir")) / model, f"model card of corner {name}")
    return Corner(name, vals["vdd_V"], vals["temperature_C"], card)


def model_card(name):
    return corner(name).model_card


@lru_cache(maxsize=64)
def _text(path, mtime_ns):
    with gzip.open(path, "rt") if str(path).endswith(".gz") else open(path) as f:
        return f.read()


def read_text(path):
    """The text of a Liberty file, gzip-compressed (.gz) or not (cached per path and mtime)."""
    p = Path(path)
    try:
        return _text(str(p), p.stat().st_mtime_ns)
    except (OSError, EOFError, UnicodeDecodeError) as e:
        raise IcmilError(f"Liberty file not readable: {p}: {e}") from e


def shipped_liberty_path(cell, corner_name):
    """The kit's shipped NLDM Liberty of the cell's flavour and corner that defines the cell:
    of the files asap7sc7p5t_<group>_<flavour>_<corner>_nldm_<yymmdd>.lib.gz in [kit]
    shipped_liberty_dir that hold `cell (<cell>)`, the one of the latest date (the kit ships two
    SIMPLE_RVT_FF files, 211120 and 250407, both with NAND2xp5_ASAP7_75t_R); none, or two of one
    date, is an error."""
    corner(corner_name)
    d = expand(_entry("shipped_liberty_dir"))
    if not d.is_dir():
        raise IcmilError(f"shipped Liberty folder not found: {d}")
    name_re = re.compile(rf"asap7sc7p5t_[A-Za-z0-9]+_{re.escape(flavour(cell))}_"
                         rf"{re.escape(corner_name)}_nldm_(\d{{6}})\.lib\.gz")
    cell_re = re.compile(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", re.M)
    hits = sorted((m.group(1), p) for p in d.iterdir()
                  if (m := name_re.fullmatch(p.name)) and cell_re.search(read_text(p)))
    if not hits or (len(hits) > 1 and hits[-1][0] == hits[-2][0]):
        raise IcmilError(f"cell {cell!r}: {len(hits)} shipped {corner_name} Liberty files in {d} "
                         f"define it" + ("" if not hits else " with the same date"))
    return hits[-1][1]
