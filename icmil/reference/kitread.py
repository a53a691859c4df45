"""The reference's own reader of the kit's cell netlists (independent of icmil/netlist.py).

plain:     `.SUBCKT NAME ports` in the kit .cdl, device lines `MM.. d g s b model w= l= nfin=`.
extracted: `.subckt NAME VSS VDD ...` in the kit .sp (another port order), device lines
           `M.. d g s b model L= W= nfin= $X=..`, `+` continuation lines, `$...` annotations,
           and the parasitic subckts `PM_<cell>%<net>` of the same file that the top subckt calls.

The file of a cell is found by kitloc (the reference's own reading of the specification's [kit]);
every transistor model of the cell must be of the flavour its name's suffix gives (_check_flavour).

What is written for ngspice: devices renamed to start with N (ngspice binds OSDI models to N
elements) and w=/W= dropped (the BSIM-CMG OSDI model rejects it); every other line is kept as read,
with its `$` annotations removed. Ports are kept by name, so the caller connects by name.
"""
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import IcmilError
from . import kitloc

SUPPLY_PORTS = ("VDD", "VSS")


@dataclass
class RefNetlist:
    cell: str
    kind: str
    path: str
    ports: list                   # port names in the subckt's own order
    text: str                     # subckt definitions for .include (parasitic subckts first)
    devices: list = field(default_factory=list)   # (name, d, g, s, b, model, params dict)


def _strip_annotation(line):
    # `$` starts an extraction annotation when it begins a token
    return re.sub(r"(^|\s)\$.*$", "", line).rstrip()


@lru_cache(maxsize=8)
def _subckts(path):
    """{NAME (upper case): (name as written, [logical lines])} of every subckt in the file."""
    text = Path(path).read_text()
    logical = []
    for n, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not logical:
                raise IcmilError(f"{path}:{n}: continuation line before any line")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + raw[1:])
        else:
            logical.append((n, raw))
    subs, cur, cur_name = {}, None, None
    for n, raw in logical:
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = _strip_annotation(s)
        if not s:
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise IcmilError(f"{path}:{n}: .subckt inside .subckt {cur_name}")
            toks = s.split()
            if len(toks) < 3:
                raise IcmilError(f"{path}:{n}: .subckt line without name or ports")
            cur_name, cur = toks[1], [s]
        elif low.startswith(".ends"):
            if cur is None:
                raise IcmilError(f"{path}:{n}: .ends outside a subckt")
            cur.append(".ends")
            subs[cur_name.upper()] = (cur_name, cur)
            cur, cur_name = None, None
        elif cur is not None:
            cur.append(s)
    if cur is not None:
        raise IcmilError(f"{path}: .subckt {cur_name} has no .ends")
    return subs


def _device(line, where):
    toks = line.split()
    if len(toks) < 7:
        raise IcmilError(f"{where}: transistor line too short: {line!r}")
    params = {}
    for t in toks[6:]:
        if "=" not in t:
            raise IcmilError(f"{where}: transistor parameter is not key=value: {t!r}")
        k, v = t.split("=", 1)
        params[k.lower()] = v
    for k in ("l", "nfin"):
        if k not in params:
            raise IcmilError(f"{where}: transistor without {k}=: {line!r}")
    name = toks[0] if toks[0][0] in "Nn" else "N" + toks[0]
    return (name, *toks[1:6], params)


def _convert(lines, where, devices):
    out = []
    for s in lines:
        if s[0] in "Mm":
            name, d, g, src, b, model, params = _device(s, where)
            devices.append((name, d, g, src, b, model, params))
            kept = " ".join(f"{k}={v}" for k, v in params.items() if k != "w")
            out.append(f"{name} {d} {g} {src} {b} {model} {kept}")
        else:
            out.append(s)
    return out


def _check_flavour(cell, path, devices):
    """Every transistor model of a cell named with a suffix of [kit] cell_suffix_vt is of that
    flavour (nmos_rvt, pmos_rvt for an RVT cell: the model name ends in _<flavour>, lower case)."""
    try:
        want = "_" + kitloc.flavour(cell).lower()
    except IcmilError:
        return                          # a cell name without a kit suffix: no flavour to check
    wrong = sorted({m for _, _, _, _, _, m, _ in devices if not m.lower().endswith(want)})
    if wrong:
        raise IcmilError(f"{path}: subckt {cell} uses model(s) {', '.join(wrong)}, not of its "
                         f"flavour {kitloc.flavour(cell)} (*{want})")


def read_cell(cell, kind, path=None):
    """RefNetlist of one cell from the kit netlist of that kind (or from `path`)."""
    path = str(Path(path) if path else kitloc.netlist_path(cell, kind))
    subs = _subckts(path)
    if cell.upper() not in subs:
        raise IcmilError(f"unknown cell {cell!r}: no subckt in {path}")
    name, top = subs[cell.upper()]
    ports = top[0].split()[2:]
    for sp in SUPPLY_PORTS:
        if sp not in [p.upper() for p in ports]:
            raise IcmilError(f"{path}: subckt {cell} has no {sp} port")
    devices = []
    parts = []
    if kind == "extracted":
        called = set()
        for s in top[1:]:
            if s[0] in "Xx":
                called.add(s.split()[-1].upper())
        for sub in sorted(called):
            if sub not in subs:
                raise IcmilError(f"{path}: subckt {cell} calls {sub}, which the file does not define")
            pdev = []
            parts.append("\n".join(_convert(subs[sub][1], f"{path}:{sub}", pdev)))
            if pdev:
                raise IcmilError(f"{path}: parasitic subckt {sub} holds transistors")
    elif any(s[0] in "Xx" for s in top[1:]):
        raise IcmilError(f"{path}: plain subckt {cell} calls another subckt")
    parts.append("\n".join(_convert(top, f"{path}:{cell}", devices)))
    if not devices:
        raise IcmilError(f"{path}: subckt {cell} has no transistor")
    _check_flavour(cell, path, devices)
    return RefNetlist(cell, kind, path, ports, "\n".join(parts) + "\n", devices)


def port_roles(cell):
    """(inputs, outputs) by name, read from the plain netlist's structure: a signal port that
    reaches a transistor source/drain is an output; one that reaches gates only is an input."""
    net = read_cell(cell, "plain")
    inputs, outputs = [], []
    for p in net.ports:
        if p.upper() in SUPPLY_PORTS:
            continue
        on_sd = any(p in (d, s) for _, d, g, s, b, m, _ in net.devices)
        on_g = any(p == g for _, d, g, s, b, m, _ in net.devices)
        if on_sd:
            outputs.append(p)
        elif on_g:
            inputs.append(p)
        else:
            raise IcmilError(f"{net.path}: port {p} of {cell} reaches no transistor")
    if not inputs or not outputs:
        raise IcmilError(f"{net.path}: {cell}: inputs {inputs}, outputs {outputs}: "
                         f"the reference handles combinational cells with both")
    return inputs, outputs
