"""Reading Liberty (the shipped NLDM files and the ones Icmil writes) into plain dicts.

liberty-parser does the parsing; large shipped files are cut to the header plus the one cell
first, since parsing a whole 2 MB library per cell is slow.
"""
import re

from liberty.parser import parse_liberty

from . import IcmilError
from .kit import _read_text

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
HEADER_SCALARS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "time_unit", "voltage_unit", "nom_voltage", "nom_temperature",
)


def _group_end(text, start):
    depth = 0
    for j in range(text.index("{", start), len(text)):
        c = text[j]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return j + 1
    raise IcmilError("unbalanced braces in Liberty text")


def cell_names(text):
    return re.findall(r"^\s*cell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", text, re.M)


def slice_text(text, cells):
    """Header (everything before the first cell) plus the named cells, as one library text."""
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    if not m:
        raise IcmilError("no cell group in Liberty text")
    parts = [text[:m.start()]]
    for cell in cells:
        cm = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text, re.M)
        if not cm:
            raise IcmilError(f"cell {cell} not in Liberty text")
        parts.append(text[cm.start():_group_end(text, cm.start())])
    return "\n".join(parts) + "\n}\n"


def _unquote(v):
    s = str(v).strip()
    return s[1:-1] if len(s) >= 2 and s[0] == s[-1] == '"' else s


def _num(v):
    try:
        return float(_unquote(v))
    except (TypeError, ValueError):
        return _unquote(v)


def _table(group):
    t = {"template": str(group.args[0]) if group.args else None}
    for key in ("index_1", "index_2"):
        if group.get(key) is not None:
            t[key] = [float(x) for x in group.get_array(key).ravel()]
    t["values"] = group.get_array("values").tolist()
    return t


def parse_text(text):
    """Parse a Liberty text; returns {'header': {...}, 'cells': {name: cell dict}}.

    header["templates"][name] holds the lu_table_template's index_1/index_2 (lists of floats,
    where written) and variable_1/variable_2/variable_3 (strings, where written); every parsed
    table carries "template" (the name its group is written with) next to its indices and values."""
    try:
        lib = parse_liberty(text)
    except Exception as e:  # liberty-parser raises lark errors of several kinds
        raise IcmilError(f"Liberty does not parse: {e}".splitlines()[0][:300]) from e
    header = {"name": _unquote(lib.args[0]) if lib.args else None}
    for k in HEADER_SCALARS:
        if lib.get(k) is not None:
            header[k] = _num(lib[k])
    clu = lib.get("capacitive_load_unit")
    if clu is not None:
        header["capacitive_load_unit"] = (float(clu[0]), str(clu[1]).lower())
    header["templates"] = {}
    for g in lib.get_groups("lu_table_template"):
        tmpl = {k: [float(x) for x in g.get_array(k).ravel()]
                for k in ("index_1", "index_2") if g.get(k) is not None}
        for k in ("variable_1", "variable_2", "variable_3"):
            if g.get(k) is not None:
                tmpl[k] = _unquote(g[k])
        header["templates"][_unquote(g.args[0])] = tmpl
    cells = {}
    for cg in lib.get_groups("cell"):
        name = _unquote(cg.args[0])
        cell = {"name": name, "area": _num(cg.get("area")), "pins": {}, "arcs": []}
        for pg in cg.get_groups("pin"):
            pname = _unquote(pg.args[0])
            pin = {}
            for k in ("direction", "capacitance", "rise_capacitance", "fall_capacitance",
                      "max_transition", "max_capacitance", "function"):
                if pg.get(k) is not None:
                    pin[k] = _num(pg[k])
            for k in ("rise_capacitance_range", "fall_capacitance_range"):
                if pg.get(k) is not None:
                    pin[k] = tuple(float(x) for x in pg[k])
            cell["pins"][pname] = pin
            for tg in pg.get_groups("timing"):
                arc = {"pin": pname, "related_pin": _unquote(tg.get("related_pin")),
                       "timing_sense": _unquote(tg.get("timing_sense")),
                       "timing_type": _unquote(tg.get("timing_type") or "combinational"),
                       "when": _unquote(tg.get("when")) if tg.get("when") is not None else None,
                       "tables": {}}
                for tname in TABLES:
                    gs = tg.get_groups(tname)
                    if gs:
                        arc["tables"][tname] = _table(gs[0])
                cell["arcs"].append(arc)
        cells[name] = cell
    return {"header": header, "cells": cells}


def read_file(path, cells=None):
    text = _read_text(path)
    if cells is not None:
        text = slice_text(text, cells)
    return parse_text(text)


def shipped_cell(cell, corner_name):
    """Header and cell dict from the shipped Liberty of that corner."""
    from .kit import shipped_liberty_path
    path = shipped_liberty_path(cell, corner_name)
    lib = read_file(path, [cell])
    return lib["header"], lib["cells"][cell], path
