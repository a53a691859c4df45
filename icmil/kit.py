"""Where the ASAP7 kit's files are, found through $PDK_ROOT and $FLOW_HOME (Icmil specification, [kit])."""
import gzip
import re
from functools import lru_cache
from pathlib import Path

from . import IcmilError
from . import spec

KIT_NAME = "asap7"          # the one kit on this machine the project characterises
NETLIST_KINDS = ("plain", "extracted")


def check_kit(name):
    if name != KIT_NAME:
        raise IcmilError(f"unknown kit {name!r}: Icmil characterises the {KIT_NAME} kit only")
    root = spec.expand("$PDK_ROOT")
    if not (root / KIT_NAME).is_dir():
        raise IcmilError(f"kit {KIT_NAME!r} not found under $PDK_ROOT ({root})")
    return name


def _kit():
    return spec.load()["kit"]


def vt_suffix(cell):
    m = re.fullmatch(r"[A-Za-z0-9]+_ASAP7_75t_(R|L|SL)", cell)
    if not m:
        raise IcmilError(f"unknown cell {cell!r}: not an ASAP7 7.5-track cell name "
                         f"(NAME_ASAP7_75t_R, _L or _SL)")
    return m.group(1)


def vt_flavour(cell):
    return _kit()["cell_suffix_vt"][vt_suffix(cell)]


def osdi():
    p = spec.expand(_kit()["osdi"])
    if not p.is_file():
        raise IcmilError(f"OSDI model not found: {p}")
    return p


def model_card(corner_name):
    """The model card of the corner (spec.Corner.model_card): [kit] model_dir / its model."""
    return spec.corner(corner_name).model_card


def netlist_path(cell, kind):
    if kind not in NETLIST_KINDS:
        raise IcmilError(f"unknown netlist kind {kind!r} (plain or extracted)")
    p = spec.expand(_kit()["netlist_" + kind], vt=vt_suffix(cell))
    if not p.is_file():
        raise IcmilError(f"{kind} netlist not found: {p}")
    return p


def lef_path(cell):
    p = spec.expand(_kit()["lef"], vt=vt_suffix(cell))
    if not p.is_file():
        raise IcmilError(f"LEF not found: {p}")
    return p


@lru_cache(maxsize=None)
def _read_text(path):
    path = Path(path)
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as f:
            return f.read()
    return path.read_text()


def shipped_liberty_path(cell, corner_name):
    """The shipped NLDM Liberty of the cell's threshold flavour and corner that holds the cell."""
    spec.corner(corner_name)
    d = spec.expand(_kit()["shipped_liberty_dir"])
    if not d.is_dir():
        raise IcmilError(f"shipped Liberty folder not found: {d}")
    pattern = f"asap7sc7p5t_*_{vt_flavour(cell)}_{corner_name}_nldm_*.lib.gz"
    hits = [p for p in sorted(d.glob(pattern)) if f"cell ({cell})" in _read_text(p)]
    if not hits:
        raise IcmilError(f"unknown cell {cell!r}: no shipped {corner_name} Liberty in {d} holds it")
    return hits[-1]     # the last by name (sorted as strings) of the files that hold the cell


def lef_area(cell):
    """Cell area in um^2 from the LEF SIZE of its MACRO."""
    text = _read_text(lef_path(cell))
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise IcmilError(f"unknown cell {cell!r}: no MACRO in {lef_path(cell)}")
    s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
    if not s:
        raise IcmilError(f"MACRO {cell} has no SIZE in {lef_path(cell)}")
    return round(float(s.group(1)) * float(s.group(2)), 6)
