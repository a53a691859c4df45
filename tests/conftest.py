"""Shared fixtures. `fresh_libs` characterises the specification's CI sample (Icmil specification,
[ci]: fresh_sample_TT, every cell of [cells] first_list, and fresh_sample_FF_SS with INVx8 and
BUFx4, the inverter and buffer Yosys's ABC needs: icmil.unmet.ci_build; both netlist kinds) from
scratch (no cache) once per test session, as CI does; ICMIL_REUSE_BUILD=1 reuses an existing build
of that sample while developing."""
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from icmil import build_dir, spec  # noqa: E402
from icmil.unmet import NETLIST_KINDS, ci_build, library_path  # noqa: E402

CORNERS = spec.corner_names()
WALL_FILE = "characterisation_wall.json"


def usable_cores():
    """Cores this process may run on (a taskset limit included; os.cpu_count() ignores it)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 2


def sample_cells():
    """{corner: [cells]} of the specification's [ci] sample, every corner of [corners] included
    (a corner without a sample fails: CI would build nothing there)."""
    sample = ci_build()
    missing = [c for c in CORNERS if not sample.get(c)]
    assert not missing, f"Icmil specification, [ci]: no fresh sample for corner(s) {', '.join(missing)}"
    return {c: sample[c] for c in CORNERS}


def sample_make_args(sample):
    """The make variables of the sample: CELLS_<CORNER> per corner (the Makefile's per-corner list)."""
    return [f"CELLS_{c}=" + " ".join(cells) for c, cells in sample.items()]


# The order make starts the libraries in (each `lib-<CORNER>-<kind>` characterises its cells one
# after the other; -j<n> runs n libraries at once): the longest first, so that on 2 cores no long
# library is left to run alone at the end. Measured in the 6-core CI run of commit 8e5265d (ngspice
# seconds per library): FF extracted 681, FF plain 426, TT extracted 377, SS extracted 273, TT plain
# 273, SS plain 171 (FAx1's FF decks, 587 and 366 s, make FF the longest). Corners or kinds not
# named here follow, in the specification's order.
LIB_ORDER = (("FF", "extracted"), ("FF", "plain"), ("TT", "extracted"), ("SS", "extracted"),
             ("TT", "plain"), ("SS", "plain"))


def lib_goals():
    """The Makefile's lib-<CORNER>-<kind> goals of every corner and kind, in LIB_ORDER."""
    every = [(c, k) for c in CORNERS for k in NETLIST_KINDS]
    ordered = [ck for ck in LIB_ORDER if ck in every] + [ck for ck in every if ck not in LIB_ORDER]
    return [f"lib-{c}-{k}" for c, k in ordered]


def sample_libraries(b, sample):
    """{(corner, kind): the merged library the Makefile writes for the corner's sample}."""
    return {(c, k): library_path(b, c, k, cells) for c, cells in sample.items() for k in NETLIST_KINDS}


@pytest.fixture(scope="session")
def fresh_libs():
    """{(corner, netlist kind): merged Liberty path} from a fresh characterisation of the [ci]
    sample: one make over every corner and both netlist kinds (the lib-<CORNER>-<kind> goals in
    LIB_ORDER), each corner's cells given as
    CELLS_<CORNER> (so the FF and SS libraries carry the Makefile's list tag), with as many jobs as
    usable cores. Every merged library of the build folder is removed first, so that what the
    build holds afterwards is this run's. The make's wall time and the sample go to
    build/gates/characterisation_wall.json."""
    b = build_dir()
    sample = sample_cells()
    libs = sample_libraries(b, sample)
    if os.environ.get("ICMIL_REUSE_BUILD") == "1" and all(p.is_file() for p in libs.values()):
        return libs
    for c in CORNERS:
        for k in NETLIST_KINDS:
            for p in list(b.glob(f"icmil_{c}_{k}.lib")) + list(b.glob(f"icmil_{c}_{k}_*.lib")):
                p.unlink()
    jobs = usable_cores()
    t0 = time.time()
    r = subprocess.run(["make", "-s", f"-j{jobs}", *lib_goals(), "NOCACHE=1", f"PY={sys.executable}",
                        f"B={b}", "CORNERS=" + " ".join(CORNERS), *sample_make_args(sample)],
                       cwd=REPO, capture_output=True, text=True)
    wall = round(time.time() - t0, 1)
    print(r.stdout)
    assert r.returncode == 0, f"characterisation of the [ci] sample failed:\n{r.stdout}\n{r.stderr}"
    missing = [str(p) for p in libs.values() if not p.is_file()]
    assert not missing, f"make wrote no library {', '.join(missing)}:\n{r.stdout}"
    (b / "gates").mkdir(parents=True, exist_ok=True)
    (b / "gates" / WALL_FILE).write_text(json.dumps(
        {"wall_s": wall, "cores": jobs, "jobs": jobs, "cells": sample,
         "kinds": list(NETLIST_KINDS)}, indent=1) + "\n")
    return libs


@pytest.fixture(scope="session")
def timed_path_runs(fresh_libs):
    """{(corner, kind): (exit code, result document, report text, library, stdout)} of the
    timed-path gate on each library of the fresh build, run once per session (the gate's own CLI,
    as `make gates` runs it) and read by tests/test_gate_timed_path.py and tests/test_signoff.py.
    ICMIL_GATE_WORKERS=n passes --workers n."""
    workers = os.environ.get("ICMIL_GATE_WORKERS")
    extra = ["--workers", workers] if workers else []
    out = {}
    for (corner, kind), lib in sorted(fresh_libs.items()):
        r = subprocess.run([sys.executable, "-m", "icmil.gates.timed_path", "--liberty", str(lib),
                            "--netlist", kind, "--corner", corner, *extra], cwd=REPO,
                           capture_output=True, text=True)
        b = build_dir()
        doc_path = b / "gates" / f"timed_path_{corner}_{kind}.json"
        assert doc_path.is_file(), f"timed_path wrote no result for {corner} {kind}:\n{r.stdout}\n{r.stderr}"
        doc = json.loads(doc_path.read_text())
        text = (b / "reports" / f"timed_path_{corner}_{kind}.txt").read_text()
        out[corner, kind] = (r.returncode, doc, text, lib, r.stdout[-3000:] + r.stderr[-3000:])
    return out
