"""A tiny reader for flat structural gate-level Verilog (the subset the delay calculator needs).

Accepted: one or more `module NAME (ports); ... endmodule` blocks with scalar `input`, `output`
and `wire` declarations (also ANSI-style `input a, output y` in the port list), and cell
instances with named port connections `CELL inst (.A(n1), .Y(n2));`. Comments (// and /* */)
are dropped. Anything else (buses, assign, constants, escaped names, positional connections)
raises IcmilError naming the text, so an unread construct is never silently ignored.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import IcmilError

_ID = r"[A-Za-z_][A-Za-z0-9_$]*"
_ID_RE = re.compile(rf"^{_ID}$")


@dataclass
class Instance:
    name: str
    cell: str
    conns: dict  # cell pin -> net name


@dataclass
class Module:
    name: str
    ports: list
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    instances: list = field(default_factory=list)


def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def _names(text, what, src):
    out = []
    for n in text.split(","):
        n = n.strip()
        if not _ID_RE.match(n):
            raise IcmilError(f"{src}: cannot read {what} name {n!r} (only scalar plain identifiers)")
        out.append(n)
    return out


def _parse_module(name, header, body, src):
    mod = Module(name=name, ports=[])
    # port list: plain names, or ANSI declarations
    header = header.strip()
    if header:
        direction = None
        for item in header.split(","):
            toks = item.split()
            if not toks:
                raise IcmilError(f"{src}: empty entry in port list of module {name}")
            if toks[0] in ("input", "output"):
                direction = toks[0]
                toks = toks[1:]
                if toks and toks[0] == "wire":
                    toks = toks[1:]
            elif toks[0] == "inout":
                raise IcmilError(f"{src}: inout port in module {name} is not supported")
            if len(toks) != 1 or not _ID_RE.match(toks[0]):
                raise IcmilError(f"{src}: cannot read port {item.strip()!r} of module {name}")
            mod.ports.append(toks[0])
            if direction == "input":
                mod.inputs.append(toks[0])
            elif direction == "output":
                mod.outputs.append(toks[0])
    for stmt in body.split(";"):
        s = " ".join(stmt.split())
        if not s:
            continue
        m = re.fullmatch(r"(input|output|wire)\s+(.*)", s)
        if m:
            kind, rest = m.groups()
            if rest.startswith("wire "):
                rest = rest[5:]
            if "[" in rest:
                raise IcmilError(f"{src}: bus declaration not supported: {s!r}")
            names = _names(rest, kind, src)
            {"input": mod.inputs, "output": mod.outputs, "wire": mod.wires}[kind].extend(names)
            continue
        m = re.fullmatch(rf"({_ID})\s+({_ID})\s*\((.*)\)", s)
        if m:
            cell, inst, conns_text = m.groups()
            if cell in ("assign", "module", "input", "output", "wire", "inout", "reg"):
                raise IcmilError(f"{src}: unsupported statement {s!r}")
            conns = {}
            conns_text = conns_text.strip()
            if conns_text:
                for c in conns_text.split(","):
                    cm = re.fullmatch(rf"\s*\.\s*({_ID})\s*\(\s*({_ID})?\s*\)\s*", c)
                    if not cm:
                        raise IcmilError(f"{src}: cannot read connection {c.strip()!r} of "
                                         f"instance {inst} (only .PIN(net) with a plain net name)")
                    pin, net = cm.groups()
                    if pin in conns:
                        raise IcmilError(f"{src}: pin {pin} of instance {inst} connected twice")
                    if net is not None:
                        conns[pin] = net
            mod.instances.append(Instance(inst, cell, conns))
            continue
        raise IcmilError(f"{src}: cannot read statement {s[:120]!r} in module {name}")
    undeclared = [p for p in mod.ports if p not in mod.inputs and p not in mod.outputs]
    if undeclared:
        raise IcmilError(f"{src}: port(s) {', '.join(undeclared)} of module {name} have no direction")
    names = [i.name for i in mod.instances]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise IcmilError(f"{src}: instance name(s) used twice in module {name}: {', '.join(dup)}")
    return mod


def parse_text(text, src="<verilog>"):
    """All modules of the text as {name: Module}."""
    text = _strip_comments(text)
    if "\\" in text:
        raise IcmilError(f"{src}: escaped identifiers are not supported")
    mods = {}
    pos = 0
    pat = re.compile(rf"\bmodule\s+({_ID})\s*(?:\((.*?)\))?\s*;(.*?)\bendmodule\b", re.S)
    for m in pat.finditer(text):
        between = text[pos:m.start()].strip()
        if between:
            raise IcmilError(f"{src}: cannot read text outside a module: {between[:80]!r}")
        name, header, body = m.group(1), m.group(2) or "", m.group(3)
        if name in mods:
            raise IcmilError(f"{src}: module {name} defined twice")
        mods[name] = _parse_module(name, header, body, src)
        pos = m.end()
    rest = text[pos:].strip()
    if rest:
        raise IcmilError(f"{src}: cannot read text after the last module: {rest[:80]!r}")
    if not mods:
        raise IcmilError(f"{src}: no module found")
    return mods


def read_file(path, top):
    p = Path(path)
    if not p.is_file():
        raise IcmilError(f"Verilog netlist not found: {p}")
    mods = parse_text(p.read_text(), src=str(p))
    if top not in mods:
        raise IcmilError(f"{p}: top module {top!r} not found (modules: {', '.join(mods)})")
    mod = mods[top]
    sub = [i for i in mod.instances if i.cell in mods]
    if sub:
        raise IcmilError(f"{p}: hierarchical instance {sub[0].name} of module {sub[0].cell}: "
                         f"only flat gate-level netlists are read")
    return mod
