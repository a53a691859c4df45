"""A tiny reader for flat structural gate-level Verilog (the subset the delay calculator needs).

Accepted: one or more `module NAME (ports); ... endmodule` blocks with `input`, `output` and
`wire` declarations, scalar or vector (`input [3:0] a;`, also ANSI-style `input [3:0] a, output y`
in the port list), and cell instances with named port connections `CELL inst (.A(n1), .Y(a[2]));`
where a connection is a scalar net or one bit of a vector. A vector is read as its bits, each a
net named `<name>[<index>]` (the name OpenSTA and the flow's SPEF give it), listed in declaration
order (`[3:0]`: a[3] .. a[0]). Escaped identifiers (`\\name `, ended by white space) are read as
the name after the backslash; one that equals a vector bit's name (`\\a[0] ` beside a vector a) is
an error. Comments (// and /* */) are dropped. Anything else (assign, constants, a whole vector or
a part-select on a pin, concatenations, positional connections) raises IcmilError naming the text,
so an unread construct is never silently ignored.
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


_RANGE_RE = re.compile(r"^\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(.*)$", re.S)


def _range_bits(msb, lsb):
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


def _split_range(text):
    """('[3:0] a, b' or 'a, b') -> (bits [3, 2, 1, 0] or None, 'a, b')."""
    text = text.strip()
    m = _RANGE_RE.match(text)
    if m:
        return _range_bits(int(m.group(1)), int(m.group(2))), m.group(3)
    if text.startswith("["):
        raise IcmilError(f"cannot read the range of {text[:40]!r} ([msb:lsb] with numbers only)")
    return None, text


def _names(text, what, src, buses=None):
    """Names declared by '[msb:lsb] a, b' or 'a, b': the bits of each vector (a[3] .. a[0]) or
    the scalars; buses (a dict) records each vector's bits."""
    try:
        bits, text = _split_range(text)
    except IcmilError as e:
        raise IcmilError(f"{src}: {what}: {e}") from None
    out = []
    for n in text.split(","):
        n = n.strip()
        if not _ID_RE.match(n):
            raise IcmilError(f"{src}: cannot read {what} name {n!r} (plain identifiers, with an "
                             f"optional [msb:lsb] range before them)")
        if bits is None:
            out.append(n)
        else:
            if buses is not None:
                buses[n] = bits
            out += [f"{n}[{b}]" for b in bits]
    return out


def _parse_module(name, header, body, src, escaped=None):
    escaped = escaped or {}
    mod = Module(name=name, ports=[])
    buses = {}              # vector name -> its bit indices
    declared = {}           # port name (scalar or vector) -> its bit names
    # port list: plain names, or ANSI declarations
    header = header.strip()
    header_names = []
    if header:
        direction, bits = None, None
        for item in header.split(","):
            toks = item.split()
            if not toks:
                raise IcmilError(f"{src}: empty entry in port list of module {name}")
            if toks[0] in ("input", "output"):
                direction = toks[0]
                toks = toks[1:]
                if toks and toks[0] == "wire":
                    toks = toks[1:]
                try:
                    bits, rest = _split_range(" ".join(toks))
                except IcmilError as e:
                    raise IcmilError(f"{src}: port {item.strip()!r} of module {name}: {e}") from None
                toks = rest.split()
            elif toks[0] == "inout":
                raise IcmilError(f"{src}: inout port in module {name} is not supported")
            if len(toks) != 1 or not _ID_RE.match(toks[0]):
                raise IcmilError(f"{src}: cannot read port {item.strip()!r} of module {name}")
            pname = toks[0]
            header_names.append(pname)
            if direction is None:
                continue
            names = [pname] if bits is None else [f"{pname}[{b}]" for b in bits]
            if bits is not None:
                buses[pname] = bits
            declared[pname] = names
            mod.ports += names
            (mod.inputs if direction == "input" else mod.outputs).extend(names)
    for stmt in body.split(";"):
        s = " ".join(stmt.split())
        if not s:
            continue
        m = re.fullmatch(r"(input|output|wire)\s+(.*)", s)
        if m:
            kind, rest = m.groups()
            if rest.startswith("wire "):
                rest = rest[5:]
            names = _names(rest, kind, src, buses)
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
                    cm = re.fullmatch(rf"\s*\.\s*({_ID})\s*\(\s*(?:({_ID})\s*(?:\[\s*(\d+)\s*\])?)?\s*\)\s*", c)
                    if not cm:
                        raise IcmilError(f"{src}: cannot read connection {c.strip()!r} of "
                                         f"instance {inst} (only .PIN(net) with a net name or "
                                         f"one bit of a vector)")
                    pin, net, bit = cm.groups()
                    if pin in conns:
                        raise IcmilError(f"{src}: pin {pin} of instance {inst} connected twice")
                    if net is None:
                        continue
                    if bit is not None:
                        if net not in buses:
                            raise IcmilError(f"{src}: connection {c.strip()!r} of instance {inst}: "
                                             f"{net} is not a vector")
                        if int(bit) not in buses[net]:
                            raise IcmilError(f"{src}: connection {c.strip()!r} of instance {inst}: "
                                             f"bit {bit} is outside {net}'s range")
                        net = f"{net}[{int(bit)}]"
                    elif net in buses:
                        raise IcmilError(f"{src}: connection {c.strip()!r} of instance {inst}: the "
                                         f"whole vector {net} on one pin is not read")
                    conns[pin] = escaped.get(net, net)
            mod.instances.append(Instance(escaped.get(inst, inst), cell, conns))
            continue
        raise IcmilError(f"{src}: cannot read statement {s[:120]!r} in module {name}")
    if not declared:        # ports declared in the body: each port's bits need a direction
        for p in header_names:
            declared[p] = [f"{p}[{b}]" for b in buses[p]] if p in buses else [p]
        mod.ports = [b for p in header_names for b in declared[p]]
    undeclared = [p for p in header_names
                  if any(b not in mod.inputs and b not in mod.outputs for b in declared[p])]
    if undeclared:
        raise IcmilError(f"{src}: port(s) {', '.join(undeclared)} of module {name} have no direction")
    for lst in (mod.inputs, mod.outputs, mod.wires, mod.ports):
        lst[:] = [escaped.get(n, n) for n in lst]
    bits = {f"{v}[{b}]" for v, bs in buses.items() for b in bs}
    clash = sorted(n for n in escaped.values() if n in bits)
    if clash:
        raise IcmilError(f"{src}: escaped name(s) {', '.join(clash)} equal a vector bit of module "
                         f"{name}")
    names = [i.name for i in mod.instances]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise IcmilError(f"{src}: instance name(s) used twice in module {name}: {', '.join(dup)}")
    return mod


def parse_text(text, src="<verilog>"):
    """All modules of the text as {name: Module}."""
    text = _strip_comments(text)
    escaped = {}

    def esc(m):
        key = f"icmil_escaped_{len(escaped)}_"
        escaped[key] = m.group(1)
        return key + " "
    text = re.sub(r"\\(\S+)(?:\s|$)", esc, text)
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
        mods[name] = _parse_module(name, header, body, src, escaped)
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
