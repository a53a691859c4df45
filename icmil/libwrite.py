"""Liberty writing: one fragment per cell, corner and netlist kind, and the merge into a library.

Pin capacitance (Icmil specification, [pin_capacitance]): per pin and input edge, the values
measured in every side-input state (those that hold the output and those that let it switch; the
runs with the output held by a voltage source are left out): <edge>_capacitance_range = (least,
greatest) over those states, <edge>_capacitance = the greatest, capacitance = the larger of rise
and fall. A pin with one side state (an inverter's input has no side input) gets (v, v).

Timing: per output pin, one timing group per arc of the cell model (icmil/cellmodel.py): an arc
without `when` where the pin switches that output in one side state; else one group per state with
`when` and `sdf_cond` and its own timing_sense, and the default group without `when` (its source
states named in a comment).
"""
import argparse
import json
import sys
from pathlib import Path

from . import IcmilError
from .characterise import TABLE_KEYS, model_of

TEMPLATE = "delay_template_7x7"


def _g(x):
    return f"{float(x):.6g}"


def pin_caps(edges):
    """{'rise': [{'C_fF', 'kind', 'state'}...], 'fall': [...]} -> the Liberty values."""
    out = {}
    for edge in ("rise", "fall"):
        vals = [m["C_fF"] for m in edges[edge] if _side_state_run(m, edge)]
        if not vals:
            raise IcmilError(f"no {edge} capacitance measured")
        lo, hi = min(vals), max(vals)
        out[f"{edge}_capacitance"] = hi
        out[f"{edge}_capacitance_range"] = (lo, hi)
    out["capacitance"] = max(out["rise_capacitance"], out["fall_capacitance"])
    return out


def _side_state_run(m, edge):
    """True for a side-state run (switching or holding), False for a run with a voltage source holding
    the output; any other kind is an error."""
    if m.get("kind") not in ("switching", "holding", "source"):
        raise IcmilError(f"{edge} capacitance of side state {m.get('state')!r}: unknown kind {m.get('kind')!r}")
    return m["kind"] != "source"


def _table(name, grid, values, ind):
    rows = ", \\\n".join(f'{ind}    "' + ", ".join(_g(v) for v in row) + '"' for row in values)
    return (f"{ind}{name} ({TEMPLATE}) {{\n"
            f'{ind}  index_1 ("{", ".join(_g(v) for v in grid["index_1"])}");\n'
            f'{ind}  index_2 ("{", ".join(_g(v) for v in grid["index_2"])}");\n'
            f"{ind}  values ( \\\n{rows} \\\n{ind}  );\n{ind}}}\n")


def sdf_cond(when):
    """The Verilog-form SDF condition of a `when` written by cellmodel.when_text ("A2 & B1 & !B2"
    -> "A2 && B1 && ~B2")."""
    terms = [t.strip() for t in when.split("&")]
    if not all(t and t.lstrip("!").isidentifier() for t in terms):
        raise IcmilError(f"when {when!r}: not a product of pins")
    return " && ".join("~" + t[1:] if t.startswith("!") else t for t in terms)


def timing_group(arc, grid, ind="      "):
    """One timing() group of an output pin from a cellmodel.Arc."""
    k = arc.key
    text = (f"{ind}timing () {{\n"
            f'{ind}  related_pin : "{k.related_pin}";\n')
    if k.when is not None:
        text += (f'{ind}  when : "{k.when}";\n'
                 f'{ind}  sdf_cond : "{sdf_cond(k.when)}";\n')
    elif arc.is_default:
        text += (f"{ind}  /* default arc: cell_rise and rise_transition from the state "
                 f"{arc.default_from['rise']}, cell_fall and fall_transition from the state "
                 f"{arc.default_from['fall']} (the largest delay at the largest slew and load) */\n")
    text += (f"{ind}  timing_sense : {k.timing_sense};\n"
             f"{ind}  timing_type : {k.timing_type};\n")
    for t in TABLE_KEYS:
        if t not in arc.tables:
            raise IcmilError(f"arc {k.label()}: no {t} table")
        text += _table(t, grid, arc.tables[t].values, ind + "  ")
    return text + f"{ind}}}\n"


def fragment(res):
    """The cell group of one characterisation result (dict from characterise)."""
    cell = res["cell"]
    model = model_of(res)
    L = [f"  cell ({cell}) {{",
         f"    /* Icmil: {res['corner']} corner, {res['kind']} netlist, {res['ngspice']}, "
         f"deck key {res['cache_key']}; pin capacitance at input slew {_g(res['pincap']['slew_ps'])} "
         f"({res['pincap']['slew_rule']}), load {_g(res['pincap']['load_fF'])} "
         f"({res['pincap']['load_rule']}) on every output"
         + (f"; every timing table measured with the same load on {' and '.join(model.outputs)}"
            if len(model.outputs) > 1 else "") + " */",
         f"    area : {_g(res['area'])};",
         "    pg_pin (VDD) {", "      pg_type : primary_power;", '      voltage_name : "VDD";', "    }",
         "    pg_pin (VSS) {", "      pg_type : primary_ground;", '      voltage_name : "VSS";', "    }"]
    for pin in model.inputs:
        caps = pin_caps(res["caps"][pin])
        L += [f"    pin ({pin}) {{", "      direction : input;",
              "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
              f"      capacitance : {_g(caps['capacitance'])};"]
        for edge in ("rise", "fall"):
            L.append(f"      {edge}_capacitance : {_g(caps[edge + '_capacitance'])};")
            lo, hi = caps[f"{edge}_capacitance_range"]
            L.append(f"      {edge}_capacitance_range ({_g(lo)}, {_g(hi)});")
        L += [f"      max_transition : {_g(res['shipped_pins'][pin]['max_transition'])};", "    }"]
    text = "\n".join(L) + "\n"
    for out in model.outputs:
        text += "\n".join([f"    pin ({out}) {{", "      direction : output;",
                           f'      function : "{model.functions[out]}";',
                           "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                           f"      max_capacitance : {_g(res['shipped_pins'][out]['max_capacitance'])};"]) + "\n"
        for arc in model.arcs:
            if arc.output == out:
                text += timing_group(arc, res["grid"])
        text += "    }\n"
    return text + "  }\n"


def header(results, corner, kind, name=None, comment=None):
    """The library header; name and comment default to those of the characterised corner."""
    h0 = results[0]["header"]
    for r in results[1:]:
        if r["header"] != h0:
            raise IcmilError(f"{r['cell']}: shipped header differs from {results[0]['cell']}'s; "
                             f"one library per header is built")
    grid = results[0]["grid"]
    cu = h0["capacitive_load_unit"]
    vdd = results[0]["vdd"]
    comment = comment or (f"Icmil characterisation, {corner} corner, {kind} netlists; every table "
                          f"from the project's own ngspice runs")
    L = [f"library ({name or f'icmil_{corner}_{kind}'}) {{",
         f'  comment : "{comment}";',
         "  delay_model : table_lookup;",
         f'  time_unit : "{h0["time_unit"]}";',
         f'  voltage_unit : "{h0["voltage_unit"]}";',
         f"  capacitive_load_unit ({_g(cu[0])},{cu[1]});",
         "  nom_process : 1;",
         f"  nom_voltage : {_g(h0['nom_voltage'])};",
         f"  nom_temperature : {_g(h0['nom_temperature'])};",
         f"  voltage_map (VDD, {_g(vdd)});",
         "  voltage_map (VSS, 0);"]
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library"):
        L.append(f"  {k} : {_g(h0[k])};")
    L += [f"  operating_conditions (PVT_{corner}) {{", "    process : 1;",
          f"    temperature : {_g(h0['nom_temperature'])};", f"    voltage : {_g(h0['nom_voltage'])};",
          "  }", f"  default_operating_conditions : PVT_{corner};",
          f"  lu_table_template ({TEMPLATE}) {{", "    variable_1 : input_net_transition;",
          "    variable_2 : total_output_net_capacitance;",
          f'    index_1 ("{", ".join(_g(v) for v in grid["index_1"])}");',
          f'    index_2 ("{", ".join(_g(v) for v in grid["index_2"])}");', "  }"]
    return "\n".join(L) + "\n"


def merge(result_paths, fragment_paths, corner, kind):
    if len(result_paths) != len(fragment_paths) or not result_paths:
        raise IcmilError("merge needs one result JSON per fragment, at least one")
    results = [json.loads(Path(p).read_text()) for p in result_paths]
    for r, f in zip(results, fragment_paths):
        if (r["corner"], r["kind"]) != (corner, kind):
            raise IcmilError(f"{f}: a {r['corner']} {r['kind']} fragment in the {corner} {kind} library")
    body = "".join(Path(f).read_text() for f in fragment_paths)
    return header(results, corner, kind) + body + "}\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write Liberty fragments and merge them")
    sub = ap.add_subparsers(dest="cmd", required=True)
    f = sub.add_parser("fragment")
    f.add_argument("result")
    f.add_argument("out")
    m = sub.add_parser("merge")
    m.add_argument("--corner", required=True)
    m.add_argument("--netlist", required=True)
    m.add_argument("--out", required=True)
    m.add_argument("results", nargs="+", help="result JSONs; fragments are the same names with .lib")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "fragment":
            text = fragment(json.loads(Path(a.result).read_text()))
            out = Path(a.out)
        else:
            frags = [str(Path(r).with_suffix(".lib")) for r in a.results]
            text = merge(a.results, frags, a.corner, a.netlist)
            out = Path(a.out)
    except (IcmilError, OSError, KeyError, ValueError) as e:
        print(f"icmil libwrite {a.cmd}: {e}", file=sys.stderr)
        return 1
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
