"""Writes tests/cases/calc_synthetic.lib: a made-up NLDM Liberty for the delay-calculator tests.

The numbers come from the smooth made-up formulas below (not from any shipped library and not from
ngspice); they only need to be monotone, non-bilinear (so interpolation is really exercised) and to
differ at every table corner. Grids are chosen so that the dcalc_small.v netlist with the
Icmil specification [sta] values lands off the grid in both directions:
  - INVx8 slew axis starts at 40 ps (primary inputs have 30 ps -> extrapolation below),
  - NAND2 load axis ends at 2.4 fF (a primary output carries 3 fF -> extrapolation above),
  - OR2 uses a template with the variables in reversed order (index_1 = load, index_2 = slew).
Run: .venv/bin/python tests/cases/calc_synthetic_gen.py > tests/cases/calc_synthetic.lib
     .venv/bin/python tests/cases/calc_synthetic_gen.py --ns-pf > tests/cases/calc_synthetic_ns_pf.lib
(--ns-pf: the same library written in ns and pF, for the unit-handling test.)
"""
import math
import sys

SCALE = 1.0   # 1e-3 writes times in ns and capacitances in pF

HEADER = """\
/* Made-up library for the Icmil delay-calculator tests (tests/cases/calc_synthetic_gen.py). */
library (calc_synthetic) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_SYN) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_SYN;
  lu_table_template (syn_slew_load_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
  }
  lu_table_template (syn_load_slew_4x5) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 3, 4");
    index_2 ("1, 2, 3, 4, 5");
  }
"""

# name: (slew axis, load axis, reversed template?, pins {pin: (rise_range, fall_range)},
#        output pin, function, arcs {related: (sense, coefficients)})
# coefficients: (d0, k_slew, r_load, bend) for rise delay; fall and transitions are derived with
# distinct multipliers so every table differs.
CELLS = {
    "INVx8_ASAP7_75t_R": dict(
        slew=[40.0, 75.0, 130.0, 220.0, 360.0], load=[0.8, 2.1, 4.4, 8.7, 15.5], rev=False,
        pins={"A": ((2.31, 2.78), (2.05, 2.49))}, out="Y", function="(!A)",
        arcs={"A": ("negative_unate", (3.1, 0.21, 1.37, 0.9))}),
    "NAND2xp5_ASAP7_75t_R": dict(
        slew=[6.0, 14.0, 33.0, 71.0, 150.0], load=[0.35, 0.62, 1.07, 1.66, 2.4], rev=False,
        pins={"A": ((0.412, 0.533), (0.391, 0.478)), "B": ((0.447, 0.571), (0.463, 0.602))},
        out="Y", function="(!A) + (!B)",
        arcs={"A": ("negative_unate", (6.2, 0.29, 9.8, 2.3)),
              "B": ("negative_unate", (7.9, 0.33, 10.9, 2.8))}),
    "OR2x2_ASAP7_75t_R": dict(
        slew=[7.0, 19.0, 44.0, 96.0, 205.0], load=[0.5, 1.9, 5.3, 12.7], rev=True,
        pins={"A": ((0.512, 0.604), (0.538, 0.655)), "B": ((0.489, 0.561), (0.466, 0.588))},
        out="Y", function="(A + B)",
        arcs={"A": ("positive_unate", (15.3, 0.17, 3.6, 1.4)),
              "B": ("positive_unate", (13.8, 0.19, 3.2, 1.7))}),
}

# (table, multiplier on d0, on k_slew, on r_load, offset): distinct per table kind
KINDS = {
    "cell_rise": (1.00, 1.00, 1.00, 0.0),
    "cell_fall": (0.83, 0.74, 0.81, 0.6),
    "rise_transition": (0.55, 0.62, 1.93, 2.1),
    "fall_transition": (0.47, 0.51, 1.58, 1.7),
}


def value(coef, kind, arc_no, s, c):
    d0, ks, rl, bend = coef
    m0, m1, m2, off = KINDS[kind]
    # non-bilinear on purpose: sqrt in slew, saturating cross term, a small cap curvature
    v = (m0 * d0 + off + 0.37 * arc_no
         + m1 * ks * s ** 0.93 + m2 * rl * c ** 1.07
         + bend * math.sqrt(s * c) / (1.0 + 0.013 * s))
    return v


def fmt(xs):
    return ", ".join(f"{x * SCALE:.5g}" for x in xs)


def table(kind, d, coef, arc_no):
    tmpl = "syn_load_slew_4x5" if d["rev"] else "syn_slew_load_5x5"
    ax1, ax2 = (d["load"], d["slew"]) if d["rev"] else (d["slew"], d["load"])
    rows = []
    for x1 in ax1:
        row = []
        for x2 in ax2:
            s, c = (x2, x1) if d["rev"] else (x1, x2)
            row.append(value(coef, kind, arc_no, s, c))
        rows.append('"' + ", ".join(f"{v * SCALE:.7g}" for v in row) + '"')
    body = ", \\\n            ".join(rows)
    return (f"        {kind} ({tmpl}) {{\n"
            f"          index_1 (\"{fmt(ax1)}\");\n"
            f"          index_2 (\"{fmt(ax2)}\");\n"
            f"          values ( \\\n            {body} \\\n          );\n"
            f"        }}\n")


def cell(name, d):
    out = [f"  cell ({name}) {{\n    area : 0.1;\n"]
    for pin, (rr, fr) in d["pins"].items():
        rr = [round(x * SCALE, 9) for x in rr]
        fr = [round(x * SCALE, 9) for x in fr]
        cap = max(rr[1], fr[1])
        out.append(f"    pin ({pin}) {{\n      direction : input;\n"
                   f"      capacitance : {cap};\n"
                   f"      rise_capacitance : {rr[1]};\n"
                   f"      rise_capacitance_range ({rr[0]}, {rr[1]});\n"
                   f"      fall_capacitance : {fr[1]};\n"
                   f"      fall_capacitance_range ({fr[0]}, {fr[1]});\n"
                   f"      max_transition : {320 * SCALE:g};\n    }}\n")
    out.append(f"    pin ({d['out']}) {{\n      direction : output;\n"
               f"      function : \"{d['function']}\";\n      max_capacitance : {20 * SCALE:g};\n")
    for arc_no, (rel, (sense, coef)) in enumerate(d["arcs"].items()):
        out.append(f"      timing () {{\n        related_pin : \"{rel}\";\n"
                   f"        timing_sense : {sense};\n        timing_type : combinational;\n")
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            out.append(table(kind, d, coef, arc_no))
        out.append("      }\n")
    out.append("    }\n  }\n")
    return "".join(out)


if __name__ == "__main__":
    header = HEADER
    if "--ns-pf" in sys.argv[1:]:
        SCALE = 1e-3
        header = (header.replace('time_unit : "1ps"', 'time_unit : "1ns"')
                  .replace("capacitive_load_unit (1,ff)", "capacitive_load_unit (1,pf)")
                  .replace("library (calc_synthetic)", "library (calc_synthetic_ns_pf)"))
    print(header + "".join(cell(n, d) for n, d in CELLS.items()) + "}")
