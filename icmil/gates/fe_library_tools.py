"""Gate: OpenSTA and Yosys on the ferroelectric V_opt library (icmil.fe.vopt): OpenSTA reads it
with no warning, no error and no other line (icmil.gates.sta_read.check), and Yosys maps the
small designs tests/cases/map_*.v onto it with no warning and proves each mapped netlist equal to
its design (icmil.gates.yosys_map.check; no adder: the library has no full adder). The library
must hold NAND2xp5_ASAP7_75t_R and OR2x2_ASAP7_75t_R (the paper's cells) and an inverter and a
buffer (ABC's mapper needs an inverter and warns without a buffer); its nom_voltage must be the
supply its vopt_library.json names (the study's supply, not the corner's nominal one).

  python -m icmil.gates.fe_library_tools [--sample ci|full] [--liberty L]
reads B/fe/<sample>/vopt_library.json (or the library given), writes
B/gates/fe_library_tools_TT_plain.json.
"""
import argparse
import json
import re
import sys
from pathlib import Path

from .. import IcmilError, build_dir
from . import sta_read, tools, yosys_map

GATE = "fe_library_tools"
CORNER, KIND = "TT", "plain"
REQUIRED = ("NAND2xp5_ASAP7_75t_R", "OR2x2_ASAP7_75t_R")


def side_file(sample):
    return build_dir() / "fe" / sample / "vopt_library.json"


def resolve(sample, liberty=None):
    """(library path, expected supply or None)."""
    side = side_file(sample)
    if liberty:
        lib = Path(liberty)
        vdd = None
        if side.is_file():
            d = json.loads(side.read_text())
            if Path(d.get("liberty", "")).resolve() == lib.resolve():
                vdd = d.get("vdd_V")
    else:
        if not side.is_file():
            raise IcmilError(f"{side} missing: no V_opt library was written (python -m icmil.fe.vopt "
                             f"--sample full writes it)")
        try:
            d = json.loads(side.read_text())
            lib, vdd = Path(d["liberty"]), float(d["vdd_V"])
        except (ValueError, KeyError, TypeError) as e:
            raise IcmilError(f"{side} does not read ({e!r})") from None
    if not lib.is_file():
        raise IcmilError(f"V_opt library not found: {lib}")
    return lib, vdd


def library_items(lib, vdd):
    """Items on what the library must hold: the required cells, an inverter and a buffer, and the
    supply."""
    info = yosys_map.library_info(lib)
    items = []
    for c in REQUIRED:
        ok = c in info["cells"]
        items.append({"item": f"cell {c}", "kind": "cell", "value": int(not ok), "passed": ok,
                      "verdict": "pass" if ok else "missing from the library"})
    has_inv = bool(info.get("inverters"))
    has_buf = bool(info.get("buffers"))
    items.append({"item": "an inverter cell", "kind": "cell", "value": int(not has_inv), "passed": has_inv,
                  "verdict": "pass" if has_inv else "no cell whose function is an inverter"})
    items.append({"item": "a buffer cell", "kind": "cell", "value": int(not has_buf), "passed": has_buf,
                  "verdict": "pass" if has_buf else "no cell whose function is a buffer"})
    text = Path(lib).read_text()
    m = re.search(r"^\s*nom_voltage\s*:\s*([-+0-9.eE]+)\s*;", text, re.M)
    if vdd is not None:
        ok = m is not None and abs(float(m.group(1)) - vdd) < 1e-6
        items.append({"item": "nom_voltage", "kind": "header", "value": int(not ok), "passed": ok,
                      "verdict": "pass" if ok else f"nom_voltage {m.group(1) if m else 'missing'}, "
                                                   f"the study's supply is {vdd:g} V"})
    return items


def run(args):
    lib, vdd = resolve(args.sample, args.liberty)
    work = tools.gates_dir() / f"{GATE}_{CORNER}_{KIND}"
    work.mkdir(parents=True, exist_ok=True)
    items = library_items(lib, vdd)
    _passed, sta_items, _r = sta_read.check([lib], work_dir=work)
    for i in sta_items:
        i["part"] = "sta_read"
    designs = yosys_map.default_designs()
    if not designs:
        raise IcmilError("no design to map (tests/cases/map_*.v)")
    y_items, _info = yosys_map.check(lib, designs, work)
    items += sta_items + y_items
    passed = all(i["passed"] for i in items)
    figure = sum(int(not i["passed"]) for i in items)
    bad = [i for i in items if not i["passed"]]
    maps = [i for i in y_items if i.get("part") == "map"]
    summary = (f"{figure} failing item(s) of {len(items)}: OpenSTA read {lib.name} "
               f"{'with no message' if all(i['passed'] for i in sta_items) else 'with messages'}; "
               f"{sum(i['passed'] for i in maps)}/{len(maps)} design(s) mapped and proven equal"
               + ("" if passed else "; failing: " + "; ".join(f"{i['item']}: {i['verdict']}" for i in bad)))
    return figure, 0, passed, items, summary, {"liberty": str(lib), "vdd_V": vdd}


def parser():
    ap = argparse.ArgumentParser(prog=f"python -m icmil.gates.{GATE}", description=__doc__.splitlines()[0])
    ap.add_argument("--sample", default="full", choices=("full", "ci"))
    ap.add_argument("--liberty", type=Path, help="the library (default: the one vopt_library.json names)")
    ap.add_argument("--corner", default=CORNER, choices=(CORNER,))
    ap.add_argument("--netlist", default=KIND, choices=(KIND,))
    return ap


def main(argv=None):
    return tools.gate_main(GATE, parser(), run, argv, limit_for_failure=0)


if __name__ == "__main__":
    sys.exit(main())
