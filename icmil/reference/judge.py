"""What the reference gates share: Liberty units, which table index is slew and which is load
(table_axes), the reference's own bilinear interpolation, the error judge, worst-value
selection and the gate result file.

Limits are read from the Icmil specification ([accuracy]) by the gates; nothing here holds one.
"""
import json
import math
import os
import re
import time
import traceback
from pathlib import Path

from .. import REPO, IcmilError
from . import libread

_TIME = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}
_CAP = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


def time_unit_s(header):
    """Seconds per Liberty time unit, from the header's time_unit ("1ps", "1ns", ...)."""
    v = header.get("time_unit")
    m = re.fullmatch(r"\s*([0-9]*\.?[0-9]+)\s*(fs|ps|ns|us)\s*", str(v) if v is not None else "", re.I)
    if not m:
        raise IcmilError(f"Liberty header time_unit {v!r} is missing or not understood")
    return float(m.group(1)) * _TIME[m.group(2).lower()]


def cap_unit_f(header):
    """Farad per Liberty capacitance unit, from capacitive_load_unit (n, ff|pf)."""
    v = header.get("capacitive_load_unit")
    if not (isinstance(v, tuple) and len(v) == 2 and str(v[1]).lower() in _CAP):
        raise IcmilError(f"Liberty header capacitive_load_unit {v!r} is missing or not understood")
    return float(v[0]) * _CAP[str(v[1]).lower()]


def bilinear(index_1, index_2, values, x, y):
    """Bilinear interpolation of values[i][j] (i along index_1, j along index_2) at (x, y).

    x and y must lie within the index ranges (no extrapolation here)."""
    i1 = [float(a) for a in index_1]
    i2 = [float(a) for a in index_2]
    if len(i1) < 2 or len(i2) < 2:
        raise IcmilError("table needs at least 2 index values on each axis")
    if any(b <= a for a, b in zip(i1, i1[1:])) or any(b <= a for a, b in zip(i2, i2[1:])):
        raise IcmilError("table index does not increase")
    if len(values) != len(i1) or any(len(r) != len(i2) for r in values):
        raise IcmilError(f"table values shape does not match its index ({len(i1)}x{len(i2)})")
    if not (i1[0] <= x <= i1[-1] and i2[0] <= y <= i2[-1]):
        raise IcmilError(f"point ({x}, {y}) outside the table")
    i = max(k for k in range(len(i1) - 1) if i1[k] <= x)
    j = max(k for k in range(len(i2) - 1) if i2[k] <= y)
    u = (x - i1[i]) / (i1[i + 1] - i1[i])
    w = (y - i2[j]) / (i2[j + 1] - i2[j])
    v00, v01 = float(values[i][j]), float(values[i][j + 1])
    v10, v11 = float(values[i + 1][j]), float(values[i + 1][j + 1])
    return (1 - u) * (1 - w) * v00 + (1 - u) * w * v01 + u * (1 - w) * v10 + u * w * v11


SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"


def table_axes(header, table):
    """(slew_index, load_index, values_by_slew_then_load) of a delay/transition table.

    Reads the lu_table_template the table names (header["templates"][table["template"]]): its
    variable_1 and variable_2 must be input_net_transition and total_output_net_capacitance, in
    either order. When variable_1 is the load, index_1 is the load axis and the values are
    returned transposed, so that values[i][j] is at slew_index[i], load_index[j]. Indices the
    table does not write are taken from its template. Anything else (no template, a template not
    defined in the header, another variable, a third variable, values of the wrong shape) is an
    IcmilError."""
    name = table.get("template")
    templates = header.get("templates") or {}
    if name is None:
        raise IcmilError("table names no lu_table_template: which index is slew and which is load "
                         "is unknown")
    if name not in templates:
        raise IcmilError(f"table template {name!r} is not defined by an lu_table_template")
    tm = templates[name]
    v1, v2 = tm.get("variable_1"), tm.get("variable_2")
    if tm.get("variable_3") is not None:
        raise IcmilError(f"table template {name}: variable_3 {tm['variable_3']!r}: "
                         f"a delay table here has two variables")
    if {v1, v2} != {SLEW_VARIABLE, LOAD_VARIABLE}:
        raise IcmilError(f"table template {name}: variables {v1!r}, {v2!r}; read are "
                         f"{SLEW_VARIABLE} and {LOAD_VARIABLE}, in either order")
    i1 = table.get("index_1", tm.get("index_1"))
    i2 = table.get("index_2", tm.get("index_2"))
    if i1 is None or i2 is None:
        raise IcmilError(f"table of template {name}: index_1 or index_2 missing in the table and "
                         f"its template")
    i1, i2 = [float(x) for x in i1], [float(x) for x in i2]
    values = table.get("values")
    if (not isinstance(values, list) or len(values) != len(i1)
            or any(not isinstance(r, list) or len(r) != len(i2) for r in values)):
        raise IcmilError(f"table of template {name}: values are not {len(i1)} x {len(i2)} as "
                         f"its indices say")
    vals = [[float(v) for v in r] for r in values]
    if v1 == SLEW_VARIABLE:
        return i1, i2, vals
    return i2, i1, [list(col) for col in zip(*vals)]


def judge(lib, ref, rel, abs_floor):
    """Error |lib - ref| against max(rel * |ref|, abs_floor): dict(error, allowed, rel_error, ok)."""
    for name, v in (("lib", lib), ("ref", ref)):
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise IcmilError(f"{name} value {v!r} is not a finite number")
    err = abs(lib - ref)
    allowed = max(rel * abs(ref), abs_floor)
    return dict(error=err, allowed=allowed, rel_error=err / abs(ref) if ref else None,
                ok=err <= allowed)


def worst(rows, key):
    """The row with the largest rows[k][key] (first one on ties; None values count as larger
    than any number); IcmilError when empty."""
    if not rows:
        raise IcmilError("no values to take the worst of")
    def rank(r):
        v = r[key]
        return (1, 0.0) if v is None else (0, float(v))
    best = None
    for r in rows:
        if best is None or rank(r) > rank(best):
            best = r
    return best


def result_root():
    """The folder of gate results' parent: $ICMIL_BUILD when set, else build/ of the project."""
    return Path(os.environ.get("ICMIL_BUILD", REPO / "build"))


def write_result(gate, corner, kind, figure, limit, passed, items, summary):
    """result_root()/gates/<gate>_<corner>_<kind>.json and the one-line summary on stdout."""
    out = result_root() / "gates" / f"{gate}_{corner}_{kind}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    doc = dict(gate=gate, figure=figure, limit=limit, passed=bool(passed), summary=summary, items=items)
    out.write_text(json.dumps(doc, indent=1, default=_json_default) + "\n")
    print(summary)
    return out


def guarded_main(gate, corner, kind, lim, call):
    """Run call() -> (passed, figure, items, summary) and write the result; a gate that cannot
    run fails, with the reason written down. Returns the exit code."""
    t0 = time.time()
    try:
        passed, figure, items, summary = call()
    except Exception as e:  # a gate that cannot run fails, with the reason written down
        passed, figure = False, dict(error=f"{type(e).__name__}: {e}")
        items = [dict(item="gate", passed=False, error=str(e),
                      traceback=traceback.format_exc(limit=5))]
        summary = f"{gate} {corner} {kind}: FAIL (could not run: {e})"
    figure["runtime_s"] = round(time.time() - t0, 1)
    write_result(gate, corner, kind, figure, lim, passed, items, summary)
    return 0 if passed else 1


def _json_default(o):
    if isinstance(o, float) and not math.isfinite(o):
        return str(o)
    if hasattr(o, "item"):
        return o.item()
    raise TypeError(f"not JSON: {type(o)}")


def load_liberty(path, cells=None):
    """The Liberty under test, read fresh from disk (no cache) by the reference's own reader
    (libread, liberty-parser), cut to `cells` when given; one without a cell is an error."""
    p = Path(path)
    if not p.is_file():
        raise IcmilError(f"Liberty under test not found: {p}")
    lib = libread.read(p, cells)
    if not lib["cells"]:
        raise IcmilError(f"Liberty under test {p} holds no cell")
    return lib


def check_corner(header, env):
    """The Liberty's nom_voltage and nom_temperature are the corner's (Icmil specification,
    [corners]); the reference runs at the corner's values, so a mismatch fails."""
    for key, want in (("nom_voltage", env.vdd), ("nom_temperature", env.temp_c)):
        v = header.get(key)
        if not isinstance(v, (int, float)):
            raise IcmilError(f"Liberty header has no numeric {key} (got {v!r})")
        if abs(float(v) - want) > 1e-6 * max(1.0, abs(want)):
            raise IcmilError(f"Liberty header {key} = {v} but corner {env.corner} has {want}")
