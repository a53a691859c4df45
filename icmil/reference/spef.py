"""The reference's own reader of SPEF parasitics (IEEE 1481), for the timed paths with wires
(icmil.reference.path). Written for the reference alone: it shares no code with the product.

What it reads, one statement a line (a line it cannot read is an IcmilError naming the file and
the line, never skipped):
  header   *SPEF, *DESIGN, *DATE, *VENDOR, *PROGRAM, *VERSION, *DESIGN_FLOW, *DIVIDER,
           *DELIMITER, *BUS_DELIMITER, *T_UNIT, *C_UNIT, *R_UNIT, *L_UNIT; *T_UNIT, *C_UNIT,
           *R_UNIT, *DIVIDER and *DELIMITER must be there;
  *NAME_MAP  `*<n> <name>`: every `*<n>` of a name later in the file is replaced by <name>
           (an index used but not mapped is an error);
  *PORTS     `<port> I|O|B [attributes]`;
  *POWER_NETS, *GROUND_NETS (names, kept);
  *D_NET <net> <total cap>, then *CONN (`*P <port> <dir> ...`, `*I <inst><delim><pin> <dir> ...`,
           `*N <net><delim><n> ...`), *CAP (`<id> <node> <cap>`: to ground; `<id> <node> <node>
           <cap>`: a coupling capacitor), *RES (`<id> <node> <node> <res>`), and *END. A D_NET
           without its *END, or a second D_NET of one net, is an error.
Not read (an error naming it): *R_NET and the other reduced or physical forms (*R_PNET, *D_PNET),
*INDUC, *DEFINE/*PDEFINE, and triplet values (a:b:c).

Units: every value is returned in SI units, the file's value times its unit: *T_UNIT <k> NS|PS|US|MS,
*C_UNIT <k> PF|FF, *R_UNIT <k> OHM|KOHM (farad, ohm and second).

Names: a backslash escapes the next character (`a\\[0\\]` is the name `a[0]`); a node is
  <port>                   a top-level port (no delimiter),
  <inst><delim><pin>       an instance pin (the last unescaped delimiter splits it),
  <net><delim><digits>     an internal node of the net.
Net.node_kind tells which a node of the net is.

Coupling capacitors: the reference puts each one to ground on the node of its own net (the net
whose D_NET lists it, once per listing), as OpenSTA 3.1.0 does without -keep_capacitive_coupling
(read in its parasitics/SpefReader.cc: makeCapacitor adds the coupling capacitance times the
coupling factor, 1 by default, to the node of the net being read).
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import IcmilError

T_UNITS = {"NS": 1e-9, "PS": 1e-12, "US": 1e-6, "MS": 1e-3}
C_UNITS = {"PF": 1e-12, "FF": 1e-15}
R_UNITS = {"OHM": 1.0, "KOHM": 1e3}
NEEDED = ("*T_UNIT", "*C_UNIT", "*R_UNIT", "*DIVIDER", "*DELIMITER")
HEADER_TEXT = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW")
REFUSED = ("*R_NET", "*R_PNET", "*D_PNET", "*INDUC", "*DEFINE", "*PDEFINE")
_NUM_RE = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclass
class Net:
    name: str
    total_cap_f: float
    ports: list = field(default_factory=list)      # port names (*P)
    pins: list = field(default_factory=list)       # (instance, pin) (*I)
    caps: list = field(default_factory=list)       # (node, farad): to ground
    couplings: list = field(default_factory=list)  # (own node, other node, farad)
    res: list = field(default_factory=list)        # (node, node, ohm)
    line: int = 0                                  # the *D_NET line
    delim: str = ":"                               # the file's *DELIMITER

    def node_kind(self, node):
        """'port', 'pin' (an instance pin of the *CONN section), 'internal' (<net>:<n>) or
        None when the node is not this net's."""
        if node in self.ports:
            return "port"
        inst_pin = split_node(node, self.delim)
        if inst_pin in self.pins:
            return "pin"
        if inst_pin and inst_pin[0] == self.name and inst_pin[1].isdigit():
            return "internal"
        return None

    def nodes(self):
        """Every node of the net: its ports and pins, then the nodes its elements name."""
        out = list(self.ports) + [join_node(i, p, self.delim) for i, p in self.pins]
        for n, _c in self.caps:
            out.append(n)
        for n, _o, _c in self.couplings:
            out.append(n)
        for a, b, _r in self.res:
            out += [a, b]
        return list(dict.fromkeys(out))

    def ground_caps(self):
        """(node, farad) of every capacitor to ground and every coupling capacitor put to
        ground on this net's node, in file order."""
        return list(self.caps) + [(n, c) for n, _o, c in self.couplings]


@dataclass
class Spef:
    file: str
    design: str
    t_unit_s: float
    c_unit_f: float
    r_unit_ohm: float
    divider: str
    delimiter: str
    ports: dict                # port -> direction
    nets: dict                 # net name -> Net
    power_nets: list = field(default_factory=list)
    ground_nets: list = field(default_factory=list)


def unescape(name):
    """The name with each backslash escape replaced by the character it escapes."""
    return re.sub(r"\\(.)", r"\1", name)


def split_node(node, delim):
    """(left, right) of a node name at its last delimiter, or None without one."""
    k = node.rfind(delim)
    if k <= 0 or k == len(node) - 1:
        return None
    return node[:k], node[k + 1:]


def join_node(left, right, delim):
    return f"{left}{delim}{right}"


def _tokens(line):
    """Whitespace-separated tokens; a backslash keeps the next character in its token."""
    out, cur, k = [], "", 0
    while k < len(line):
        ch = line[k]
        if ch == "\\" and k + 1 < len(line):
            cur += line[k:k + 2]
            k += 2
            continue
        if ch.isspace():
            if cur:
                out.append(cur)
                cur = ""
        else:
            cur += ch
        k += 1
    if cur:
        out.append(cur)
    return out


def _strip_comment(line):
    """The line without a // comment (outside quotes; an escaped slash is kept)."""
    quoted, k = False, 0
    while k < len(line):
        ch = line[k]
        if ch == "\\":
            k += 2
            continue
        if ch == '"':
            quoted = not quoted
        elif not quoted and line.startswith("//", k):
            return line[:k]
        k += 1
    return line


def read(path):
    """The Spef of a file (see the module's docstring)."""
    p = Path(path)
    try:
        text = p.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise IcmilError(f"SPEF file not readable: {p}: {e}") from e
    return parse(text, str(p))


def parse(text, src="<spef>"):
    """The Spef of a SPEF text; src names it in errors."""
    head, names, ports, nets = {}, {}, {}, {}
    power, ground = [], []
    section, net, sub = None, None, None

    def fail(n, why, line=None):
        shown = f": {line.strip()[:120]!r}" if line is not None else ""
        raise IcmilError(f"{src}:{n}: {why}{shown}")

    def number(tok, n, line, what):
        if ":" in tok and all(_NUM_RE.fullmatch(x) for x in tok.split(":")):
            fail(n, f"triplet value {tok} ({what}) is not read by the reference", line)
        if not _NUM_RE.fullmatch(tok):
            fail(n, f"{what} {tok!r} is not a number", line)
        return float(tok)

    def name(tok, n, line):
        """A name with its *<index> parts replaced through the name map, unescaped at the end
        for a name; nodes are split first (see node())."""
        def sub_map(m):
            k = m.group(1)
            if k not in names:
                fail(n, f"*{k} is not in the name map", line)
            return names[k]
        return re.sub(r"^\*(\d+)", sub_map, tok)

    def node(tok, n, line):
        """A node name, mapped and unescaped; the instance or net part and the pin or index part
        split at the last unescaped delimiter."""
        delim = head.get("*DELIMITER")
        k = -1
        j = 0
        while j < len(tok):
            if tok[j] == "\\":
                j += 2
                continue
            if tok[j] == delim:
                k = j
            j += 1
        if k < 0:
            return unescape(name(tok, n, line))
        left, right = tok[:k], tok[k + 1:]
        if not left or not right:
            fail(n, f"node {tok!r} has an empty part", line)
        return join_node(unescape(name(left, n, line)), unescape(right), delim)

    lines = text.splitlines()
    for n, raw in enumerate(lines, 1):
        line = _strip_comment(raw)
        if not line.strip():
            continue
        toks = _tokens(line)
        key = toks[0].upper() if toks[0].startswith("*") else None
        if key in REFUSED:
            fail(n, f"{toks[0]} is not read by the reference (detailed *D_NET only)", line)
        if net is not None:
            # inside a D_NET: *CONN, *CAP, *RES, then *END
            if key in ("*CONN", "*CAP", "*RES"):
                if len(toks) != 1:
                    fail(n, f"{toks[0]} takes nothing after it", line)
                sub = key
                continue
            if key == "*END":
                if len(toks) != 1:
                    fail(n, "*END takes nothing after it", line)
                net = sub = None
                continue
            if key == "*D_NET":
                fail(n, f"*D_NET of net {net.name} (line {net.line}) has no *END before the next "
                        f"*D_NET", line)
            if sub == "*CONN":
                if key not in ("*P", "*I", "*N") or len(toks) < 2:
                    fail(n, "not a *CONN entry (*P port dir, *I inst:pin dir, *N net:n)", line)
                if key == "*N":
                    continue
                if len(toks) < 3 or toks[2] not in ("I", "O", "B"):
                    fail(n, f"{toks[0]} entry without a direction I, O or B", line)
                nd = node(toks[1], n, line)
                if key == "*P":
                    if split_node(nd, head["*DELIMITER"]) is not None and nd not in ports:
                        fail(n, f"*P {nd} is not a top-level port name", line)
                    net.ports.append(nd)
                else:
                    ip = split_node(nd, head["*DELIMITER"])
                    if ip is None:
                        fail(n, f"*I {nd} is not <instance>{head['*DELIMITER']}<pin>", line)
                    net.pins.append(ip)
                continue
            if sub == "*CAP":
                if len(toks) == 3:
                    c = number(toks[2], n, line, "capacitance")
                    if c < 0:
                        fail(n, "negative capacitance", line)
                    net.caps.append((node(toks[1], n, line), c * head["c_unit"]))
                elif len(toks) == 4:
                    c = number(toks[3], n, line, "capacitance")
                    if c < 0:
                        fail(n, "negative capacitance", line)
                    a, b = node(toks[1], n, line), node(toks[2], n, line)
                    ka, kb = net.node_kind(a), net.node_kind(b)
                    if ka and not kb:
                        net.couplings.append((a, b, c * head["c_unit"]))
                    elif kb and not ka:
                        net.couplings.append((b, a, c * head["c_unit"]))
                    else:
                        fail(n, f"coupling capacitor of net {net.name} needs one node of this net "
                                f"and one of another ({a}, {b})", line)
                else:
                    fail(n, "not a *CAP entry (id node cap, or id node node cap)", line)
                if not re.fullmatch(r"\d+", toks[0]):
                    fail(n, f"*CAP id {toks[0]!r} is not a number", line)
                continue
            if sub == "*RES":
                if len(toks) != 4 or not re.fullmatch(r"\d+", toks[0]):
                    fail(n, "not a *RES entry (id node node res)", line)
                r = number(toks[3], n, line, "resistance")
                if r < 0:
                    fail(n, "negative resistance", line)
                net.res.append((node(toks[1], n, line), node(toks[2], n, line),
                                r * head["r_unit"]))
                continue
            fail(n, f"line not read inside *D_NET {net.name}", line)
        # outside a D_NET
        if key == "*D_NET":
            missing = [k for k in NEEDED if k not in head]
            if missing:
                fail(n, f"*D_NET before the header's {', '.join(missing)}", line)
            if len(toks) != 3:
                fail(n, "not *D_NET <net> <total capacitance>", line)
            nm = unescape(name(toks[1], n, line))
            if nm in nets:
                fail(n, f"second *D_NET of net {nm} (first at line {nets[nm].line})", line)
            net = Net(nm, number(toks[2], n, line, "total capacitance") * head["c_unit"], line=n,
                      delim=head["*DELIMITER"])
            nets[nm] = net
            sub = None
            section = None
            continue
        if key in ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            section = key
            if key in ("*POWER_NETS", "*GROUND_NETS"):
                (power if key == "*POWER_NETS" else ground).extend(
                    unescape(name(t, n, line)) for t in toks[1:])
            elif len(toks) != 1:
                fail(n, f"{toks[0]} takes nothing after it", line)
            continue
        if key in HEADER_TEXT:
            if key in head:
                fail(n, f"{toks[0]} given twice", line)
            head[key] = line.strip()[len(toks[0]):].strip().strip('"')
            section = None
            continue
        if key in ("*DIVIDER", "*DELIMITER"):
            if len(toks) != 2 or len(toks[1]) != 1:
                fail(n, f"{toks[0]} takes one character", line)
            head[key] = toks[1]
            section = None
            continue
        if key == "*BUS_DELIMITER":
            if len(toks) not in (2, 3):
                fail(n, "*BUS_DELIMITER takes one or two characters", line)
            head[key] = toks[1:]
            section = None
            continue
        if key in ("*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"):
            table = {"*T_UNIT": T_UNITS, "*C_UNIT": C_UNITS, "*R_UNIT": R_UNITS,
                     "*L_UNIT": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}}[key]
            if len(toks) != 3 or toks[2].upper() not in table:
                fail(n, f"{toks[0]} is not <number> {'|'.join(table)}", line)
            k = number(toks[1], n, line, "unit factor")
            if not k > 0:
                fail(n, f"{toks[0]} factor {toks[1]} is not > 0", line)
            head[key] = toks[1:]
            head[{"*T_UNIT": "t_unit", "*C_UNIT": "c_unit", "*R_UNIT": "r_unit",
                  "*L_UNIT": "l_unit"}[key]] = k * table[toks[2].upper()]
            section = None
            continue
        if section == "*NAME_MAP" and toks[0].startswith("*") and re.fullmatch(r"\*\d+", toks[0]):
            if len(toks) != 2:
                fail(n, "not a name-map entry (*<n> <name>)", line)
            k = toks[0][1:]
            if k in names:
                fail(n, f"*{k} mapped twice", line)
            names[k] = toks[1]
            continue
        if section == "*PORTS":
            if len(toks) < 2 or toks[1] not in ("I", "O", "B"):
                fail(n, "not a *PORTS entry (<port> I|O|B ...)", line)
            ports[unescape(name(toks[0], n, line))] = toks[1]
            continue
        if section in ("*POWER_NETS", "*GROUND_NETS") and key is None:
            (power if section == "*POWER_NETS" else ground).extend(
                unescape(name(t, n, line)) for t in toks)
            continue
        fail(n, "line not read", line)
    if net is not None:
        raise IcmilError(f"{src}: *D_NET of net {net.name} (line {net.line}) has no *END")
    missing = [k for k in NEEDED if k not in head]
    if missing:
        raise IcmilError(f"{src}: no {', '.join(missing)} in the header")
    if "*SPEF" not in head:
        raise IcmilError(f"{src}: no *SPEF line: not a SPEF file")
    return Spef(src, head.get("*DESIGN", ""), head["t_unit"], head["c_unit"], head["r_unit"],
                head["*DIVIDER"], head["*DELIMITER"], ports, nets, power, ground)


# ---------------------------------------------------------------- checks ---------------------

TOTAL_CAP_REL = 1e-4    # a *D_NET's total against the sum of its capacitors: OpenRCX writes six
                        # significant digits (tests/cases/block_dp4.spef: largest difference 4.2e-6
                        # of the total); a lost capacitor line moves the sum by far more


def check_net(net, where):
    """Every element of the net on its own nodes, one network: each capacitor and resistor node
    is a port or pin of the *CONN section or <net>:<n>, every node is reached from every other
    through the resistors (a net of one node needs none), and the *D_NET's total capacitance is
    the sum of its capacitors (coupling ones included) within TOTAL_CAP_REL. IcmilError
    otherwise."""
    total = sum(c for _n, c in net.ground_caps())
    if abs(total - net.total_cap_f) > TOTAL_CAP_REL * abs(net.total_cap_f):
        raise IcmilError(f"{where}: net {net.name}: *D_NET total {net.total_cap_f:.6g} F is not the "
                         f"sum of its capacitors {total:.6g} F")
    for n, _c in net.caps:
        if net.node_kind(n) is None:
            raise IcmilError(f"{where}: net {net.name}: capacitor on node {n}, not a node of the net")
    for a, b, _r in net.res:
        for x in (a, b):
            if net.node_kind(x) is None:
                raise IcmilError(f"{where}: net {net.name}: resistor on node {x}, not a node of "
                                 f"the net")
    nodes = net.nodes()
    if len(nodes) <= 1:
        return
    parent = {x: x for x in nodes}

    def root(x):
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    for a, b, _r in net.res:
        parent[root(a)] = root(b)
    groups = {}
    for x in nodes:
        groups.setdefault(root(x), []).append(x)
    if len(groups) > 1:
        parts = sorted(groups.values(), key=len)
        raise IcmilError(f"{where}: net {net.name}: nodes {', '.join(parts[0][:4])} are not "
                         f"connected to {parts[-1][0]} by resistors")
