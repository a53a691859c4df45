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

CLI: python3 flow/tie_lib.py --corner TT [--vt R] --out FILE
Reads $FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SIMPLE_<VT>VT_<CORNER>_nldm_*.lib.gz; stdlib
only (the flow may run it with any python3).
"""
import argparse
import glob
import gzip
import os
import re
import sys

TIE_CELLS = ("TIEHIx1_ASAP7_75t_{vt}", "TIELOx1_ASAP7_75t_{vt}")


def shipped_simple(corner, vt):
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise SystemExit("tie_lib: $FLOW_HOME is not set: the shipped Liberty is found through it")
    pat = os.path.join(home, "platforms", "asap7", "lib", "NLDM",
                       f"asap7sc7p5t_SIMPLE_{vt}VT_{corner}_nldm_*.lib*")
    hits = sorted(glob.glob(pat))
    if len(hits) != 1:
        raise SystemExit(f"tie_lib: {len(hits)} files match {pat} (one expected)")
    return hits[0]


def read_text(path):
    opener = gzip.open if path.endswith(".gz") else open
    with opener(path, "rt", errors="replace") as f:
        return f.read()


def group_end(text, start):
    """Index just past the brace that closes the group whose first '{' is at or after start."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        ch = text[j]
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                return j + 1
    raise ValueError("unbalanced braces")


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
    src = shipped_simple(args.corner, args.vt)
    out = tie_library(read_text(src), args.vt, f"icmil_flow_tie_{args.corner}", src)
    tmp = args.out + ".tmp"
    with open(tmp, "w") as f:
        f.write(out)
    os.replace(tmp, args.out)
    print(f"wrote {args.out} (tie cells of {src})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
