"""The kit's cell netlists made ready for ngspice.

plain:     the schematic .cdl subckt.
extracted: the layout-extracted .sp subckt plus the PM_<cell>%<net> parasitic subckts it calls
           (from the same file); its port order differs from the .cdl, so ports are kept by name.
Device instances are renamed to start with N (ngspice binds OSDI devices to N elements) and lose
w= (the BSIM-CMG OSDI model rejects it; fin count and length set the device); l= and nfin= stay.
Extraction comments ($X=..., $layer=...) are dropped.
A resistor below R_FLOOR_OHM (the kit's extracted FAx1_ASAP7_75t_R, OR2x2_ASAP7_75t_R,
NOR3xp33_ASAP7_75t_L and BUFx4_ASAP7_75t_SL hold 1e-5 ohm resistors) is raised to R_FLOOR_OHM
(CellNetlist.raised lists each): with them, ngspice 45's DC operating point of FAx1_ASAP7_75t_R
(extracted, TT) failed in some input states (NaN node voltages); with the floor and the deck's
shunt resistors (icmil/characterise.py, SPICE_OPTIONS) every one converged. 0.01 ohm in series with
a transistor's kilo-ohms moves no figure measurably (icmil/characterise.py gives the measured change).
"""
import re
from dataclasses import dataclass, field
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
    raised: list = field(default_factory=list)   # (subckt, resistor, kit value) raised to R_FLOOR_OHM


R_FLOOR_OHM = 0.01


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


def _spice_number(tok):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", tok.lower())
    if not m:
        return None
    scale = {None: 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}[m.group(2)]
    return float(m.group(1)) * scale


def _fix_body(lines, where, devices=None, raised=None):
    out = []
    for s in lines:
        if s[0] in "Rr":
            toks = s.split()
            v = _spice_number(toks[3]) if len(toks) >= 4 else None
            if v is None:
                raise IcmilError(f"{where}: resistor line does not parse: {s!r}")
            if v < R_FLOOR_OHM:
                if raised is not None:
                    raised.append((where.rsplit(":", 1)[-1], toks[0], toks[3]))
                toks[3] = f"{R_FLOOR_OHM:g}"
                s = " ".join(toks)
            out.append(s)
        elif s[0] in "Mm":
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
    devices, raised = [], []
    body = _fix_body(top, f"{path}:{cell}", devices, raised)
    if not devices:
        raise IcmilError(f"{path}: subckt {cell} has no transistor")
    parts = []
    if kind == "extracted":
        for name, lines in subs.items():
            if name.startswith(f"PM_{cell}%"):
                parts.append("\n".join(_fix_body(lines, f"{path}:{name}", raised=raised)))
    parts.append("\n".join(body))
    return CellNetlist(cell, kind, ports, "\n".join(parts) + "\n", str(path), devices, raised)
