"""The flow's tie cells as a Liberty of their own, for routing the Icmil block (flow/config.mk).

The flow (OpenROAD-flow-scripts) is given Icmil's library as its Liberty, and Icmil's library
holds only the characterised cells. Of the flow's own cells, the tap cell and the filler/decap
cells are physical only (LEF, no Liberty group in the shipped files), but the tie cells are
logical: synthesis maps constants onto them (hilomap) and the floorplan step looks them up in the
Liberty (`get_lib_cell` before `repair_tie_fanout`), so they need a Liberty group. This script
copies the shipped TT Liberty's header (units, operating conditions, templates, the voltage
groups the tie pins name) and its two tie cells, TIEHIx1_ASAP7_75t_<VT> and TIELOx1_ASAP7_75t_<VT>,
into one small library, so that no other shipped cell comes along (the shipped file also defines
NAND2xp5_ASAP7_75t_R, OR2x2_ASAP7_75t_R, XOR2xp5_ASAP7_75t_R, FAx1_ASAP7_75t_R..., which would
stand beside Icmil's cells of the same names).

CLI: python flow/tie_lib.py --corner TT [--vt R] --out FILE   (the project's python: `make block`)
Reads the shipped Liberty that holds the tie cells, found as the characteriser finds any shipped
cell (icmil.kit.shipped_liberty_path, through the specification's [kit]).
"""
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from icmil import IcmilError, kit  # noqa: E402
from icmil.liberty_io import _group_end as group_end  # noqa: E402

TIE_CELLS = ("TIEHIx1_ASAP7_75t_{vt}", "TIELOx1_ASAP7_75t_{vt}")


def tie_library(text, vt, name, source):
    first_cell = re.search(r"^\s*cell\s*\(", text, flags=re.M)
    lib_start = re.search(r"^\s*library\s*\(([^)]*)\)\s*\{", text, flags=re.M)
    if not first_cell or not lib_start:
        raise ValueError("no library or cell group found")
    header = text[lib_start.end():first_cell.start()]
    cells = []
    for tmpl in TIE_CELLS:
        cell = tmpl.format(vt=vt)
        m = re.search(r"^\s*cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)", text, flags=re.M)
        if not m:
            raise ValueError(f"no cell {cell} in the shipped Liberty")
        cells.append(text[m.start():group_end(text, m.start())].strip("\n"))
    return (f"library ({name}) {{\n"
            f"  /* Icmil flow: the tie cells of {os.path.basename(source)} (header and the cells "
            f"{', '.join(t.format(vt=vt) for t in TIE_CELLS)} copied unchanged) */"
            + header.rstrip() + "\n" + "\n".join(cells) + "\n}\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="TT", help="shipped corner: TT, FF or SS")
    ap.add_argument("--vt", default="R", help="cell suffix of the tie cells: R, L or SL")
    ap.add_argument("--out", required=True)
    args = ap.parse_args(argv)
    try:
        src = str(kit.shipped_liberty_path(TIE_CELLS[0].format(vt=args.vt), args.corner))
        out = tie_library(kit._read_text(Path(src)), args.vt, f"icmil_flow_tie_{args.corner}", src)
    except (IcmilError, ValueError) as e:
        raise SystemExit(f"tie_lib: {e}")
    tmp = args.out + ".tmp"
    with open(tmp, "w") as f:
        f.write(out)
    os.replace(tmp, args.out)
    print(f"wrote {args.out} (tie cells of {src})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
