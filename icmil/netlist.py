"""The kit's cell netlists made ready for ngspice.

plain:     the schematic .cdl subckt.
extracted: the layout-extracted .sp subckt plus the PM_<cell>%<net> parasitic subckts it calls
           (from the same file); its port order differs from the .cdl, so ports are kept by name.
Device instances are renamed to start with N (ngspice binds OSDI devices to N elements) and lose
w= (the BSIM-CMG OSDI model rejects it; fin count and length set the device); l= and nfin= stay.
Extraction comments ($X=..., $layer=...) are dropped.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from . import IcmilError
from . import kit


@dataclass
class CellNetlist:
    cell: str
    kind: str
    ports: list          # port names in subckt order
    text: str            # subckt definitions, ready to .include
    source: str          # path of the kit file read
    devices: list        # (name, model, l, nfin) of the top subckt's transistors


def _logical_lines(text):
    out = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not out:
                raise IcmilError("netlist starts with a continuation line")
            out[-1] += " " + raw[1:]
        else:
            out.append(raw)
    return out


def read_subckts(path):
    """{name: [lines]} of every subckt in a SPICE/CDL file, continuation lines joined."""
    subs, cur = {}, None
    for n, line in enumerate(_logical_lines(Path(path).read_text()), 1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        s = re.sub(r"\s\$.*$", "", s)          # extraction annotations
        low = s.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise IcmilError(f"{path}: .subckt {cur} has no .ends before line {n}")
            toks = s.split()
            if len(toks) < 3:
                raise IcmilError(f"{path}: .subckt without name or ports at line {n}")
            cur = toks[1]
            subs[cur] = [s]
        elif low.startswith(".ends"):
            if cur is None:
                raise IcmilError(f"{path}: .ends without .subckt at line {n}")
            subs[cur].append(".ends")
            cur = None
        elif cur is not None:
            subs[cur].append(s)
    if cur is not None:
        raise IcmilError(f"{path}: .subckt {cur} has no .ends")
    return subs


def _device(line, where):
    toks = line.split()
    if len(toks) < 6:
        raise IcmilError(f"{where}: transistor line does not parse: {line!r}")
    params = {}
    for t in toks[6:]:
        if "=" not in t:
            raise IcmilError(f"{where}: transistor parameter does not parse: {t!r} in {line!r}")
        k, v = t.split("=", 1)
        params[k.lower()] = v
    if "l" not in params or "nfin" not in params:
        raise IcmilError(f"{where}: transistor without l= or nfin=: {line!r}")
    name = toks[0] if toks[0][0] in "Nn" else "N" + toks[0]
    kept = [f"{k}={v}" for k, v in params.items() if k != "w"]
    return name, toks[1:6], kept, params


def _fix_body(lines, where, devices=None):
    out = []
    for s in lines:
        if s[0] in "Mm":
            name, nodes, kept, params = _device(s, where)
            out.append(" ".join([name] + nodes + kept))
            if devices is not None:
                devices.append((name, nodes[4], params["l"], params["nfin"]))
        else:
            out.append(s)
    return out


def cell_netlist(cell, kind, path=None):
    path = Path(path) if path else kit.netlist_path(cell, kind)
    subs = read_subckts(path)
    if cell not in subs:
        raise IcmilError(f"unknown cell {cell!r}: no subckt in {path}")
    top = subs[cell]
    ports = top[0].split()[2:]
    devices = []
    body = _fix_body(top, f"{path}:{cell}", devices)
    if not devices:
        raise IcmilError(f"{path}: subckt {cell} has no transistor")
    parts = []
    if kind == "extracted":
        for name, lines in subs.items():
            if name.startswith(f"PM_{cell}%"):
                parts.append("\n".join(_fix_body(lines, f"{path}:{name}")))
    parts.append("\n".join(body))
    return CellNetlist(cell, kind, ports, "\n".join(parts) + "\n", str(path), devices)
