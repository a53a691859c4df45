"""The reference's own reading of a Liberty file (liberty-parser directly; not icmil.liberty_io).

read(path, cells=None) -> {"header": {...}, "cells": {name: cell}}:

header: `name` (the library group's argument); the threshold, derate, unit, nom_voltage and
  nom_temperature attributes of HEADER_KEYS that the file writes (numbers as float, other values
  as text without quotes); capacitive_load_unit as (float, unit in lower case); `templates`:
  {lu_table_template name: index_1/index_2 (lists of float, where written), variable_1..3 (text,
  where written)}.
cell: name, area, pins {pin: direction, capacitance, rise_capacitance, fall_capacitance,
  max_transition, max_capacitance, function (each where written), rise_capacitance_range and
  fall_capacitance_range as (low, high)}, arcs: one per timing group of an output pin: pin,
  related_pin, timing_sense, timing_type (combinational where not written), when (None where not
  written), tables {cell_rise, cell_fall, rise_transition, fall_transition (where written):
  template (the name the group is written with), index_1/index_2 (where written), values
  (rows along index_1)}.

cells: only those cells are read (the file's text is cut to its header and their groups first,
by brace matching outside quoted strings); a cell not in the file is an error. A file that does
not parse, or a value that is not what its attribute needs, is an IcmilError.
"""
import re
from pathlib import Path

from liberty.parser import parse_liberty

from .. import IcmilError

HEADER_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "time_unit", "voltage_unit", "nom_voltage", "nom_temperature",
)
PIN_KEYS = ("direction", "capacitance", "rise_capacitance", "fall_capacitance", "max_transition",
            "max_capacitance", "function")
RANGE_KEYS = ("rise_capacitance_range", "fall_capacitance_range")
TABLE_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _text(v):
    s = str(v).strip()
    if len(s) >= 2 and s[0] == '"' and s[-1] == '"':
        s = s[1:-1]
    return s


def _value(v):
    s = _text(v)
    try:
        return float(s)
    except ValueError:
        return s


def _floats(group, key, where):
    try:
        return [float(x) for x in group.get_array(key).ravel()]
    except Exception as e:   # liberty-parser raises several kinds on a value it cannot read
        raise IcmilError(f"{where}: {key} is not a list of numbers ({e})") from None


_SCAN = re.compile(r'"|/\*|[{}]')


def _groups(text):
    """[(start, end, kind, name)] of the groups at depth 1 of the library (braces inside quoted
    strings and comments skipped); a string or comment that does not end leaves the braces
    unbalanced, which is an error."""
    out, depth, i, n, start = [], 0, 0, len(text), None
    while True:
        m = _SCAN.search(text, i)
        if not m:
            break
        k, tok = m.start(), m.group(0)
        if tok == '"':
            j = text.find('"', k + 1)
            while j != -1 and text[j - 1] == "\\":
                j = text.find('"', j + 1)
            i = n if j == -1 else j + 1
            continue
        if tok == "/*":
            j = text.find("*/", k + 2)
            i = n if j == -1 else j + 2
            continue
        i = k + 1
        if tok == "{":
            depth += 1
            if depth == 2:
                start = max(text.rfind(";", 0, k), text.rfind("}", 0, k), text.rfind("{", 0, k)) + 1
                head_end = k
            continue
        if depth == 2:
            head = re.sub(r"/\*.*?\*/", " ", text[start:head_end], flags=re.S)
            h = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)\s*", head, re.S)
            if not h:
                raise IcmilError(f"Liberty text: group head {head.strip()[:60]!r} does not read")
            out.append((start, k + 1, h.group(1), _text(h.group(2))))
        depth -= 1
        if depth < 0:
            raise IcmilError("unbalanced braces in Liberty text: a `}` closes no group")
    if depth != 0:
        raise IcmilError("unbalanced braces in Liberty text")
    return out


def cut(text, cells):
    """The library text with only the named cells' groups kept (every other group kept)."""
    groups = _groups(text)
    have = {name for s, e, kind, name in groups if kind == "cell"}
    for c in cells:
        if c not in have:
            raise IcmilError(f"cell {c} not in Liberty text")
    keep, pos, parts = set(cells), 0, []
    for s, e, kind, name in groups:
        if kind == "cell" and name not in keep:
            parts.append(text[pos:s])
            pos = e
    parts.append(text[pos:])
    return "".join(parts)


def parse(text):
    try:
        lib = parse_liberty(text)
    except Exception as e:  # liberty-parser raises parse errors of several kinds
        raise IcmilError(f"Liberty does not parse: {str(e).splitlines()[0][:300] if str(e) else e!r}") \
            from None
    header = {"name": _text(lib.args[0]) if lib.args else None}
    for k in HEADER_KEYS:
        if lib.get(k) is not None:
            header[k] = _value(lib[k])
    clu = lib.get("capacitive_load_unit")
    if clu is not None:
        try:
            header["capacitive_load_unit"] = (float(clu[0]), _text(clu[1]).lower())
        except (TypeError, ValueError, IndexError) as e:
            raise IcmilError(f"Liberty header: capacitive_load_unit {clu!r} does not read ({e})") \
                from None
    header["templates"] = {}
    for g in lib.get_groups("lu_table_template"):
        name = _text(g.args[0]) if g.args else None
        t = {k: _floats(g, k, f"lu_table_template {name}") for k in ("index_1", "index_2")
             if g.get(k) is not None}
        for k in ("variable_1", "variable_2", "variable_3"):
            if g.get(k) is not None:
                t[k] = _text(g[k])
        header["templates"][name] = t
    cells = {}
    for cg in lib.get_groups("cell"):
        name = _text(cg.args[0])
        area = cg.get("area")
        cell = {"name": name, "area": None if area is None else _value(area), "pins": {},
                "arcs": []}
        for pg in cg.get_groups("pin"):
            pin_name = _text(pg.args[0])
            where = f"{name} pin {pin_name}"
            pin = {k: _value(pg[k]) for k in PIN_KEYS if pg.get(k) is not None}
            for k in RANGE_KEYS:
                if pg.get(k) is not None:
                    try:
                        pin[k] = tuple(float(_text(x)) for x in pg[k])
                    except (TypeError, ValueError) as e:
                        raise IcmilError(f"{where}: {k} is not a pair of numbers ({e})") from None
            cell["pins"][pin_name] = pin
            for tg in pg.get_groups("timing"):
                when = tg.get("when")
                arc = {"pin": pin_name, "related_pin": _text(tg.get("related_pin")),
                       "timing_sense": _text(tg.get("timing_sense")),
                       "timing_type": _text(tg.get("timing_type") or "combinational"),
                       "when": None if when is None else _text(when), "tables": {}}
                for tname in TABLE_KEYS:
                    gs = tg.get_groups(tname)
                    if gs:
                        g = gs[0]
                        tw = f"{where} {tname}"
                        tab = {"template": str(g.args[0]) if g.args else None}
                        for k in ("index_1", "index_2"):
                            if g.get(k) is not None:
                                tab[k] = _floats(g, k, tw)
                        try:
                            tab["values"] = g.get_array("values").tolist()
                        except Exception as e:   # as in _floats
                            raise IcmilError(f"{tw}: values do not read ({e})") from None
                        arc["tables"][tname] = tab
                cell["arcs"].append(arc)
        cells[name] = cell
    return {"header": header, "cells": cells}


def read(path, cells=None):
    """The Liberty file at `path`, read afresh (no cache), cut to `cells` when given."""
    p = Path(path)
    if not p.is_file():
        raise IcmilError(f"Liberty not found: {p}")
    try:
        text = p.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise IcmilError(f"Liberty not readable: {p}: {e}") from e
    if cells:
        text = cut(text, list(cells))
    return parse(text)
