"""Writes tests/cases/unseen_when_TT_plain.lib: a small NLDM Liberty of XOR2xp5_ASAP7_75t_R and
FAx1_ASAP7_75t_R (the cells with `when` arcs, default arcs, a non_unate default and two outputs)
whose every number comes from the independent reference's own ngspice runs (icmil.reference),
for the unseen and pin-capacitance gate tests.

Form (the product's Liberty form): per input pin and output, the reference's DC truth
table gives the sensitising side states; a pin with one state gets one arc without `when`; a pin
with several gets one arc per state with `when : "<side inputs in input order, & and !>"` and its
own timing_sense, and one default arc without `when` whose tables come, per output edge, from the
state with the largest delay at the grid's largest slew and load (cell_rise with rise_transition,
cell_fall with fall_transition), its sense the states' common sense or non_unate. Every output
carries the same load in every run (icmil.reference.cell.CellRef.timing_point). Pin capacitances at
the pin-capacitance gate's conditions and side states (icmil.gates.pincap).
Grid: 4 x 4 per cell (input slew x output load). Header thresholds: 50 % delay, 10/90 % slew,
derate 1 (the values of the ASAP7 headers).

Run: .venv/bin/python tests/cases/unseen_make_h1.py [output path]
"""
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from icmil import build_dir                          # noqa: E402
from icmil.gates import pincap                       # noqa: E402
from icmil.reference import cell as refcell          # noqa: E402
from icmil.reference import sim                       # noqa: E402

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("unseen_when_TT_plain.lib")
KIND, CORNER = "plain", "TT"
SLEWS_PS = [10.0, 20.0, 40.0, 80.0]
CELLS = {
    "XOR2xp5_ASAP7_75t_R": dict(loads_fF=[0.5, 1.0, 2.0, 4.0], functions={"Y": "(A^B)"}),
    "FAx1_ASAP7_75t_R": dict(loads_fF=[0.72, 1.44, 2.88, 5.76], functions={
        "CON": "(!A & !B) | (!A & !CI) | (!B & !CI)",
        "SN": "(A & B & !CI) | (A & !B & CI) | (!A & B & CI) | (!A & !B & !CI)"}),
}
HEADER = dict(input_threshold_pct_rise=50, input_threshold_pct_fall=50,
              output_threshold_pct_rise=50, output_threshold_pct_fall=50,
              slew_lower_threshold_pct_rise=10, slew_lower_threshold_pct_fall=10,
              slew_upper_threshold_pct_rise=90, slew_upper_threshold_pct_fall=90,
              slew_derate_from_library=1)
TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def fmt(v):
    return f"{v:.6f}"


def table(name, tmpl, i1, i2, vals):
    rows = ", \\\n            ".join('"' + ", ".join(fmt(v) for v in r) + '"' for r in vals)
    return (f"        {name} ({tmpl}) {{\n"
            f"          index_1 (\"{', '.join(fmt(v) for v in i1)}\");\n"
            f"          index_2 (\"{', '.join(fmt(v) for v in i2)}\");\n"
            f"          values ( \\\n            {rows});\n        }}\n")


def when_text(state):
    return " & ".join(p if b else f"!{p}" for p, b in state.items())


def timing_group(pin, sense, tabs, tmpl, loads, when=None):
    t = [f"      timing () {{\n        related_pin : \"{pin}\";\n"]
    if when:
        t.append(f"        when : \"{when}\";\n")
    t.append(f"        timing_sense : {sense};\n        timing_type : combinational;\n")
    for name in TABLE_ORDER:
        t.append(table(name, tmpl, SLEWS_PS, loads, tabs[name]))
    t.append("      }\n")
    return "".join(t)


def main():
    th = refcell.Thresholds.from_header(HEADER)
    env = sim.env_for(CORNER)
    run_root = build_dir() / "reference_runs" / "make_unseen_when_liberty"
    out = [f"library (unseen_when_{CORNER}_{KIND}) {{\n",
           "  /* every number below from icmil.reference ngspice runs (tests/cases/unseen_make_h1.py) */\n",
           "  delay_model : table_lookup;\n  time_unit : \"1ps\";\n  voltage_unit : \"1V\";\n",
           "  capacitive_load_unit (1,ff);\n",
           f"  nom_voltage : {env.vdd:g};\n  nom_temperature : {env.temp_c:g};\n"]
    out += [f"  {k} : {v};\n" for k, v in HEADER.items()]
    body = []
    for cname, cfg in CELLS.items():
        tmpl = f"ref_tmpl_{cname}"
        loads = cfg["loads_fF"]
        out.append(f"  lu_table_template ({tmpl}) {{\n    variable_1 : input_net_transition;\n"
                   f"    variable_2 : total_output_net_capacitance;\n"
                   f"    index_1 (\"{', '.join(fmt(v) for v in SLEWS_PS)}\");\n"
                   f"    index_2 (\"{', '.join(fmt(v) for v in loads)}\");\n  }}\n")
        ref = refcell.CellRef(cname, KIND, CORNER, run_root)
        jobs = []
        for o in ref.outputs:
            for pin in ref.inputs:
                sw, _ = ref.side_states(pin, o)
                for k, side in enumerate(sw):
                    for rising in (True, False):
                        for s in SLEWS_PS:
                            for c in loads:
                                jobs.append((o, pin, k, side, rising, s, c))

        def tp(j):
            o, pin, k, side, rising, s, c = j
            return ref.timing_point(pin, rising, side, o, s * 1e-12, c * 1e-15, th,
                                    key=f"mk_{o}_{pin}_{k}_{rising}_{s}_{c}")
        res = {}
        for j, r in sim.run_many(tp, jobs, workers=2):
            if isinstance(r, Exception):
                raise r
            res[(j[0], j[1], j[2], j[4], j[5], j[6])] = r
        pins_out = []
        for o in ref.outputs:
            timings = []
            for pin in ref.inputs:
                sw, _ = ref.side_states(pin, o)
                states = []
                for k, side in enumerate(sw):
                    sense = ref.sense(pin, o, side)
                    tabs, corner = {}, {}
                    for rising in (True, False):
                        out_rising = rising if sense == "positive_unate" else not rising
                        e = "rise" if out_rising else "fall"
                        tabs[f"cell_{e}"] = [[res[(o, pin, k, rising, s, c)]["delay_s"] / 1e-12
                                              for c in loads] for s in SLEWS_PS]
                        tabs[f"{e}_transition"] = [[res[(o, pin, k, rising, s, c)]["transition_s"]
                                                    / 1e-12 for c in loads] for s in SLEWS_PS]
                        corner[e] = tabs[f"cell_{e}"][-1][-1]
                    states.append((side, sense, tabs, corner))
                if len(states) == 1:
                    side, sense, tabs, _ = states[0]
                    timings.append(timing_group(pin, sense, tabs, tmpl, loads))
                    continue
                for side, sense, tabs, _ in states:
                    timings.append(timing_group(pin, sense, tabs, tmpl, loads, when_text(side)))
                senses = {s[1] for s in states}
                dsense = senses.pop() if len(senses) == 1 else "non_unate"
                dtabs = {}
                for e in ("rise", "fall"):
                    best = states[0]
                    for st in states[1:]:
                        if st[3][e] > best[3][e]:
                            best = st
                    dtabs[f"cell_{e}"] = best[2][f"cell_{e}"]
                    dtabs[f"{e}_transition"] = best[2][f"{e}_transition"]
                timings.append(timing_group(pin, dsense, dtabs, tmpl, loads))
            pins_out.append(f"    pin ({o}) {{\n      direction : output;\n"
                            f"      function : \"{cfg['functions'][o]}\";\n" + "".join(timings)
                            + "    }\n")
        cond = pincap.condition_from_axes(SLEWS_PS, {o: loads for o in ref.outputs}, 1e-12, 1e-15)
        pins_in = []
        for pin in ref.inputs:
            caps = {}
            for r in pincap.plan_pin(ref, pin):
                c = pincap.run_one(ref, r, cond, th) / 1e-15
                caps.setdefault(r["edge"], []).append(dict(state=r["state"], kind=r["kind"], C=c))
            exp = {k: v["value"] for k, v in pincap.expected(caps).items()}
            p = [f"    pin ({pin}) {{\n      direction : input;\n",
                 f"      capacitance : {fmt(exp['capacitance'])};\n"]
            for e in ("rise", "fall"):
                p.append(f"      {e}_capacitance : {fmt(exp[e + '_capacitance'])};\n")
                if sum(r["kind"] != "source" for r in caps[e]) > 1:
                    p.append(f"      {e}_capacitance_range ({fmt(exp[e + '_capacitance_range[0]'])}, "
                             f"{fmt(exp[e + '_capacitance_range[1]'])});\n")
            p.append("    }\n")
            pins_in.append("".join(p))
        body.append(f"  cell ({cname}) {{\n" + "".join(pins_in) + "".join(pins_out) + "  }\n")
    OUT.write_text("".join(out) + "".join(body) + "}\n")
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
