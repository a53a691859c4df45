"""The typed model of a cell: its pins, outputs, the function of each output and its timing arcs.

One model serves the characteriser (which derives it from its own DC truth table), the Liberty
writer, the calculator and the gates (which read it from a Liberty cell with `from_liberty`).
An arc is keyed by ArcKey(output, related_pin, when, timing_sense, timing_type); no module
parses an arc name out of a string.

Arcs of a pin (Liberty form, as the kit's shipped libraries hold them):
- a pin that switches an output in ONE side-input state gets one arc without `when` (NOR3, NAND2);
- a pin that switches it in several states gets one `when` arc per state, each with its own
  timing_sense, and one default arc without `when` for tools that ignore `when`. The default
  arc's tables come, per output edge, from the state with the largest delay at the grid's largest
  input slew and largest load (cell_rise and rise_transition from one state, cell_fall and
  fall_transition from one state, possibly another); its sense is the states' common sense, or
  non_unate where they disagree (`default_arc`).
`when` texts are written over the side inputs in the cell's input order, "A2 & B1 & !B2".
"""
from dataclasses import dataclass, field
from itertools import product

from . import IcmilError

TABLE_TYPES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SENSES = ("positive_unate", "negative_unate", "non_unate")
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


@dataclass(frozen=True)
class ArcKey:
    """What names one timing arc of a cell."""
    output: str
    related_pin: str
    when: str | None           # the Liberty `when` text; None for an arc without `when`
    timing_sense: str
    timing_type: str = "combinational"

    def __post_init__(self):
        if self.timing_sense not in SENSES:
            raise IcmilError(f"arc {self.related_pin}->{self.output}: timing_sense "
                             f"{self.timing_sense!r} is none of {', '.join(SENSES)}")

    def label(self):
        """'A1->Y when A2 & B1 & !B2' or 'A->Y' (for messages and report rows)."""
        s = f"{self.related_pin}->{self.output}"
        return s + (f" when {self.when}" if self.when else "")


@dataclass(frozen=True)
class Table:
    """One NLDM table: values[i][j] at index_1[i], index_2[j]."""
    index_1: tuple
    index_2: tuple
    values: tuple
    template: str | None = None

    @classmethod
    def make(cls, index_1, index_2, values, template=None):
        vals = tuple(tuple(float(v) for v in row) for row in values)
        if len(vals) != len(index_1) or any(len(r) != len(index_2) for r in vals):
            raise IcmilError(f"table of {len(vals)} rows does not fit index_1 ({len(index_1)}) "
                             f"x index_2 ({len(index_2)})")
        return cls(tuple(map(float, index_1)), tuple(map(float, index_2)), vals, template)

    def corner_value(self):
        """The value at the largest index_1 and the largest index_2 entry."""
        i = max(range(len(self.index_1)), key=lambda k: self.index_1[k])
        j = max(range(len(self.index_2)), key=lambda k: self.index_2[k])
        return self.values[i][j]

    def as_lists(self):
        return [list(r) for r in self.values]


@dataclass(frozen=True)
class Arc:
    key: ArcKey
    tables: dict                       # table type -> Table
    state: tuple | None = None         # ((pin, bit), ...): the side state measured; None if none
    default_from: dict | None = None   # default arcs: output edge -> when text of the state used

    output = property(lambda self: self.key.output)
    related_pin = property(lambda self: self.key.related_pin)
    when = property(lambda self: self.key.when)
    timing_sense = property(lambda self: self.key.timing_sense)
    timing_type = property(lambda self: self.key.timing_type)

    @property
    def is_default(self):
        """An arc without `when` among arcs of the same pins that have one (see CellModel)."""
        return self.default_from is not None

    def to_json(self):
        return dict(output=self.output, related_pin=self.related_pin, when=self.when,
                    timing_sense=self.timing_sense, timing_type=self.timing_type,
                    state=None if self.state is None else state_text(dict(self.state)),
                    default_from=self.default_from,
                    tables={k: t.as_lists() for k, t in self.tables.items()})

    @classmethod
    def from_json(cls, d, grid):
        key = ArcKey(d["output"], d["related_pin"], d.get("when"), d["timing_sense"],
                     d.get("timing_type", "combinational"))
        tables = {k: Table.make(grid["index_1"], grid["index_2"], v) for k, v in d["tables"].items()}
        st = d.get("state")
        return cls(key, tables, None if st is None else tuple(parse_state(st).items()),
                   d.get("default_from"))


@dataclass(frozen=True)
class CellModel:
    name: str
    inputs: tuple
    outputs: tuple
    functions: dict                    # output -> Liberty function text
    arcs: tuple
    pins: dict = field(default_factory=dict)   # Liberty pin attributes, where read from Liberty
    area: float | None = None

    def arcs_between(self, related_pin, output):
        return [a for a in self.arcs if a.related_pin == related_pin and a.output == output]

    def arc(self, key):
        hits = [a for a in self.arcs if a.key == key]
        if len(hits) != 1:
            raise IcmilError(f"{self.name}: {len(hits)} arcs {key.label()} ({key.timing_sense})")
        return hits[0]

    def default_arcs(self):
        return [a for a in self.arcs if a.when is None and
                any(b.when is not None for b in self.arcs_between(a.related_pin, a.output))]

    @classmethod
    def from_liberty(cls, lib_cell):
        """The model of a cell dict from icmil.liberty_io (pins, arcs with their tables). An arc
        without `when` next to arcs of the same pins with one is marked default (default_from =
        {} : which state its tables came from is not written in Liberty)."""
        name = lib_cell.get("name", "?")
        pins = lib_cell.get("pins", {})
        ins = tuple(p for p, d in pins.items() if d.get("direction") == "input")
        outs = tuple(p for p, d in pins.items() if d.get("direction") in ("output", "inout"))
        funcs = {o: str(pins[o]["function"]) for o in outs if pins[o].get("function") is not None}
        raw = []
        for a in lib_cell.get("arcs", []):
            for rel in str(a.get("related_pin") or "").split():
                sense = a.get("timing_sense")
                if sense is None:
                    raise IcmilError(f"{name}: arc {rel}->{a['pin']} has no timing_sense")
                key = ArcKey(a["pin"], rel, a.get("when"), sense, a.get("timing_type") or "combinational")
                tables = {k: Table.make(t.get("index_1", []), t.get("index_2", []), t["values"],
                                        t.get("template"))
                          for k, t in a.get("tables", {}).items() if "index_1" in t and "index_2" in t}
                raw.append((key, tables))
        conds = {(k.related_pin, k.output) for k, _ in raw if k.when is not None}
        arcs = tuple(Arc(k, t, None, {} if (k.when is None and (k.related_pin, k.output) in conds) else None)
                     for k, t in raw)
        return cls(name, ins, outs, funcs, arcs, pins, lib_cell.get("area"))


# ----------------------------------------------------------------------------- side states

def state_text(state):
    """{pin: bit} -> 'A=1,B=0' ('-' for no side input)."""
    return ",".join(f"{p}={int(b)}" for p, b in state.items()) or "-"


def parse_state(text):
    """'A=1,B=0' (or '-') -> {pin: bit}; IcmilError when it does not read."""
    out = {}
    if text == "-":
        return out
    for item in str(text).split(","):
        name, eq, bit = item.partition("=")
        if not eq or bit not in ("0", "1") or not name:
            raise IcmilError(f"side state {text!r} does not read (pin=0|1, comma separated)")
        out[name] = int(bit)
    return out


def when_text(state):
    """{pin: bit} in the cell's input order -> the Liberty `when` text 'A2 & B1 & !B2'."""
    if not state:
        raise IcmilError("a `when` needs at least one side input")
    return " & ".join(p if b else f"!{p}" for p, b in state.items())


def side_states(inputs, pin):
    """Every state {side pin: bit} of the inputs other than `pin`, in binary count order (the
    first side input most significant)."""
    side = [p for p in inputs if p != pin]
    return [dict(zip(side, bits)) for bits in product((0, 1), repeat=len(side))]


def row_of(values, inputs):
    """Truth-table row of {pin: bit} (the first input most significant)."""
    n = len(inputs)
    return sum(int(values[p]) << (n - 1 - j) for j, p in enumerate(inputs))


def sensitising(tt, inputs, pin):
    """[(state, positive)] of every side state in which flipping `pin` flips the output whose
    truth table is tt ({row: 0/1}); positive = the output follows the input."""
    out = []
    for st in side_states(inputs, pin):
        lo, hi = tt[row_of({**st, pin: 0}, inputs)], tt[row_of({**st, pin: 1}, inputs)]
        if lo != hi:
            out.append((st, hi == 1))
    return out


def default_arc(arcs):
    """The default arc of several `when` arcs of one pin and output (see the module text)."""
    if len(arcs) < 2:
        raise IcmilError("a default arc is made from two or more when arcs")
    k0 = arcs[0].key
    if any((a.related_pin, a.output, a.timing_type) != (k0.related_pin, k0.output, k0.timing_type)
           or a.when is None for a in arcs):
        raise IcmilError(f"default arc of {k0.label()}: arcs of other pins or without when")
    senses = {a.timing_sense for a in arcs}
    sense = senses.pop() if len(senses) == 1 else "non_unate"
    tables, chosen = {}, {}
    for edge, (delay, slew) in EDGE_TABLES.items():
        worst = max(arcs, key=lambda a: a.tables[delay].corner_value())
        tables[delay], tables[slew] = worst.tables[delay], worst.tables[slew]
        chosen[edge] = worst.when
    key = ArcKey(k0.output, k0.related_pin, None, sense, k0.timing_type)
    return Arc(key, tables, None, chosen)
