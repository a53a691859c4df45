"""Writes tests/cases/ref_small_TT_plain.lib: a small NLDM Liberty whose every number comes from
the independent reference's own ngspice runs (icmil.reference), for the gate tests.

Grid: 4 x 4 per cell (input slew x output load); side inputs, sense and pin capacitances from
the reference; pin capacitances at the pin-capacitance gate's conditions and side states
(icmil.gates.pincap: slew = geometric middle of the slew axis, load = its least entry).
Header thresholds: 50 % delay, 10/90 % slew, derate 1 (the values of the ASAP7 headers).

Run: .venv/bin/python tests/cases/ref_make_liberty.py [output path]
"""
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from icmil import build_dir                          # noqa: E402
from icmil.gates import pincap                       # noqa: E402
from icmil.reference import cell as refcell          # noqa: E402
from icmil.reference import sim                       # noqa: E402

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("ref_small_TT_plain.lib")
KIND, CORNER = "plain", "TT"
SLEWS_PS = [10.0, 20.0, 40.0, 80.0]
CELLS = {
    "NAND2xp5_ASAP7_75t_R": dict(loads_fF=[0.5, 1.0, 2.0, 4.0], function="!(A&B)"),
    "INVx8_ASAP7_75t_R": dict(loads_fF=[2.0, 4.0, 8.0, 16.0], function="!A"),
}
HEADER = dict(input_threshold_pct_rise=50, input_threshold_pct_fall=50,
              output_threshold_pct_rise=50, output_threshold_pct_fall=50,
              slew_lower_threshold_pct_rise=10, slew_lower_threshold_pct_fall=10,
              slew_upper_threshold_pct_rise=90, slew_upper_threshold_pct_fall=90,
              slew_derate_from_library=1)


def fmt(v):
    return f"{v:.6f}"


def table(name, tmpl, i1, i2, vals):
    rows = ", \\\n            ".join('"' + ", ".join(fmt(v) for v in r) + '"' for r in vals)
    return (f"        {name} ({tmpl}) {{\n"
            f"          index_1 (\"{', '.join(fmt(v) for v in i1)}\");\n"
            f"          index_2 (\"{', '.join(fmt(v) for v in i2)}\");\n"
            f"          values ( \\\n            {rows});\n        }}\n")


def main():
    th = refcell.Thresholds.from_header(HEADER)
    env = sim.env_for(CORNER)
    run_root = build_dir() / "reference_runs" / "make_test_liberty"
    out = [f"library (ref_small_{CORNER}_{KIND}) {{\n",
           "  /* every number below from icmil.reference ngspice runs (tests/cases/ref_make_liberty.py) */\n",
           "  delay_model : table_lookup;\n  time_unit : \"1ps\";\n  voltage_unit : \"1V\";\n",
           "  capacitive_load_unit (1,ff);\n",
           f"  nom_voltage : {env.vdd:g};\n  nom_temperature : {env.temp_c:g};\n"]
    out += [f"  {k} : {v};\n" for k, v in HEADER.items()]
    body = []
    for cname, cfg in CELLS.items():
        tmpl = f"ref_tmpl_{cname}"
        out.append(f"  lu_table_template ({tmpl}) {{\n    variable_1 : input_net_transition;\n"
                   f"    variable_2 : total_output_net_capacitance;\n"
                   f"    index_1 (\"{', '.join(fmt(v) for v in SLEWS_PS)}\");\n"
                   f"    index_2 (\"{', '.join(fmt(v) for v in cfg['loads_fF'])}\");\n  }}\n")
        ref = refcell.CellRef(cname, KIND, CORNER, run_root)
        out_pin = ref.outputs[0]
        timings, pins = [], []
        jobs = []
        for pin in ref.inputs:
            sw, hold = ref.side_states(pin, out_pin)
            for rising in (True, False):
                for s in SLEWS_PS:
                    for c in cfg["loads_fF"]:
                        jobs.append((pin, rising, sw[0], s, c))

        def tp(j):
            pin, rising, side, s, c = j
            return ref.timing_point(pin, rising, side, out_pin, s * 1e-12, c * 1e-15, th,
                                    key=f"mk_{pin}_{rising}_{s}_{c}")
        res = {j[:2] + (j[3], j[4]): r for j, r in sim.run_many(tp, jobs)}
        for j, r in res.items():
            if isinstance(r, Exception):
                raise r
        cond = pincap.condition_from_axes(SLEWS_PS, {out_pin: cfg["loads_fF"]}, 1e-12, 1e-15)
        for pin in ref.inputs:
            sw, hold = ref.side_states(pin, out_pin)
            sense = ref.sense(pin, out_pin, sw[0])
            tabs = {}
            for rising in (True, False):
                out_rising = rising if sense == "positive_unate" else not rising
                e = "rise" if out_rising else "fall"
                tabs[f"cell_{e}"] = [[res[(pin, rising, s, c)]["delay_s"] / 1e-12
                                      for c in cfg["loads_fF"]] for s in SLEWS_PS]
                tabs[f"{e}_transition"] = [[res[(pin, rising, s, c)]["transition_s"] / 1e-12
                                            for c in cfg["loads_fF"]] for s in SLEWS_PS]
            t = [f"      timing () {{\n        related_pin : \"{pin}\";\n"
                 f"        timing_sense : {sense};\n        timing_type : combinational;\n"]
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                t.append(table(name, tmpl, SLEWS_PS, cfg["loads_fF"], tabs[name]))
            t.append("      }\n")
            timings.append("".join(t))
            caps = {}                  # every side state of each edge, in fF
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
            pins.append("".join(p))
        body.append(f"  cell ({cname}) {{\n" + "".join(pins) +
                    f"    pin ({out_pin}) {{\n      direction : output;\n"
                    f"      function : \"{cfg['function']}\";\n" + "".join(timings) +
                    "    }\n  }\n")
    OUT.write_text("".join(out) + "".join(body) + "}\n")
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
