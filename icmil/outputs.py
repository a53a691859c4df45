"""The Icmil specification's [outputs], each checked present and non-empty in the build folder
(after `make all`, and in CI after the tests of `make check`, which call it through
icmil.ci_summary).

Each key of [outputs] is mapped to the files the Makefile's targets write for it (FILES), over
every corner and netlist kind built (a merged library in the build folder; icmil.unmet.built):
- liberty_fragment: B/<CORNER>/<kind>/<cell>.lib of every cell built there (icmil.libwrite
  fragment) and the merged libraries B/icmil_<CORNER>_<kind>[_<tag>].lib (icmil.libwrite merge);
- charge_split_csv: B/reports/charge_split_<CORNER>_<kind>.csv (icmil.reports);
- dcalc_report: B/reports/dcalc_<CORNER>_<kind>.csv and .txt (icmil.reports, icmil.calc);
- error_histograms: B/reports/error_histograms_<CORNER>.txt and .png, and
  B/reports/error_histograms_<CORNER>_<kind>_<source>.png of each source (icmil.reports);
- run_report: B/fe/<sample>/run_report.txt of each sample of the ferroelectric study run in this
  build (a B/fe/<sample>/ folder holding study.json or run_report.txt; icmil.fe.study,
  icmil.fe.vopt); with no sample run, the CI sample's B/fe/ci/run_report.txt counts as
  missing.
A key of [outputs] that FILES does not map, an [outputs] table that is missing or empty, a build
without a merged library, a file missing, or a file that is empty (no byte but white space; a
CSV with no row under its header; an image of zero bytes) fails.

CLI: python -m icmil.outputs [--build B]; prints one line per file and a verdict, exits 1 on a
failure.
"""
import argparse
import csv
import sys
from pathlib import Path

from . import IcmilError, build_dir, spec, unmet


def _built(root):
    built = unmet.built(root)
    if not built:
        raise IcmilError(f"no merged library in {root}: nothing was built, so no output can be "
                         f"checked")
    return built


def liberty_fragment(root):
    out = []
    for (corner, kind), x in sorted(_built(root).items()):
        out += [root / corner / kind / f"{cell}.lib" for cell in x["cells"]]
        out += list(x["libraries"])
    return out


def charge_split_csv(root):
    return [root / "reports" / f"charge_split_{c}_{k}.csv" for c, k in sorted(_built(root))]


def dcalc_report(root):
    return [root / "reports" / f"dcalc_{c}_{k}.{ext}" for c, k in sorted(_built(root))
            for ext in ("csv", "txt")]


def error_histograms(root):
    from .reports import SOURCE_FILE
    built = _built(root)
    out = []
    for corner in [c for c in spec.corner_names() if any(c == b for b, _ in built)]:
        out += [root / "reports" / f"error_histograms_{corner}.txt",
                root / "reports" / f"error_histograms_{corner}.png"]
        out += [root / "reports" / f"error_histograms_{corner}_{k}_{src}.png"
                for c, k in sorted(built) if c == corner for src in SOURCE_FILE.values()]
    return out


def run_report(root):
    run = [s for s in unmet.FE_SAMPLES
           if (root / "fe" / s / "study.json").is_file() or (root / "fe" / s / "run_report.txt").exists()]
    return [root / "fe" / s / "run_report.txt" for s in (run or unmet.FE_SAMPLES[-1:])]


# [outputs] key -> the files of a build folder that hold it
FILES = {"liberty_fragment": liberty_fragment, "charge_split_csv": charge_split_csv,
         "dcalc_report": dcalc_report, "error_histograms": error_histograms,
         "run_report": run_report}


def empty_reason(path):
    """Why a file present is empty, or None when it holds something."""
    p = Path(path)
    if p.stat().st_size == 0:
        return "empty (0 bytes)"
    if p.suffix == ".png":
        return None
    text = p.read_text(errors="replace")
    if not text.strip():
        return "empty (white space only)"
    if p.suffix == ".csv":
        with open(p, newline="") as f:
            rows = list(csv.reader(f))
        if len([r for r in rows[1:] if any(x.strip() for x in r)]) == 0:
            return "empty (a header and no row)"
    return None


def check(root=None):
    """(passed, rows): rows are dict(key, path, ok, why) of every file of every [outputs] key,
    and one row per key whose files cannot be listed."""
    root = Path(root) if root else build_dir()
    outputs = spec.load().get("outputs")
    rows = []
    if not isinstance(outputs, dict) or not outputs:
        return False, [dict(key="[outputs]", path=None, ok=False,
                            why=f"the Icmil specification's [outputs] is missing or empty ({outputs!r})")]
    for key in outputs:
        fn = FILES.get(key)
        if fn is None:
            rows.append(dict(key=key, path=None, ok=False,
                             why=f"no file of a build is known for [outputs] {key}: it cannot be checked"))
            continue
        try:
            paths = fn(root)
        except IcmilError as e:
            rows.append(dict(key=key, path=None, ok=False, why=str(e)))
            continue
        if not paths:
            rows.append(dict(key=key, path=None, ok=False, why="no file listed for it in this build"))
        for p in paths:
            if not Path(p).is_file():
                rows.append(dict(key=key, path=str(p), ok=False, why="missing"))
                continue
            why = empty_reason(p)
            rows.append(dict(key=key, path=str(p), ok=why is None, why=why or "present"))
    return all(r["ok"] for r in rows), rows


def lines(passed, rows, root=None):
    root = Path(root) if root else build_dir()

    def rel(p):
        try:
            return str(Path(p).relative_to(root))
        except ValueError:
            return str(p)
    keys = list(dict.fromkeys(r["key"] for r in rows))
    bad = [r for r in rows if not r["ok"]]
    out = [f"  outputs: {'PASS' if passed else 'FAIL'}: {len(keys) - len({r['key'] for r in bad})} "
           f"of {len(keys)} outputs of the Icmil specification, [outputs] present and non-empty "
           f"({sum(r['ok'] for r in rows)} of {len(rows)} files)"]
    for k in keys:
        kr = [r for r in rows if r["key"] == k]
        kb = [r for r in kr if not r["ok"]]
        out.append(f"  {k}: {'PASS' if not kb else 'FAIL'}: {len(kr) - len(kb)} of {len(kr)} file(s)"
                   + ("" if not kb else "; " + "; ".join(
                       f"{rel(r['path']) if r['path'] else k}: {r['why']}" for r in kb[:6])
                      + (f"; and {len(kb) - 6} more" if len(kb) > 6 else "")))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", type=Path, help="build folder (default: build_dir())")
    a = ap.parse_args(argv)
    root = a.build or build_dir()
    try:
        passed, rows = check(root)
    except Exception as e:             # a check that cannot run fails
        print(f"  outputs: FAIL: the check could not run: {type(e).__name__}: {e}")
        return 1
    print("\n".join(lines(passed, rows, root)))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
