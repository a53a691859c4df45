"""Shared fixtures. `fresh_libs` characterises the Makefile's default cell list (DEFAULT_CELLS)
from scratch (no cache) once per test session at every corner of the specification and on both
netlist kinds, as CI does; ICMIL_REUSE_BUILD=1 reuses an existing build while developing."""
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
from icmil.unmet import DEFAULT_CELLS, NETLIST_KINDS  # noqa: E402

CORNERS = spec.corner_names()
WALL_FILE = "characterisation_wall.json"


def usable_cores():
    """Cores this process may run on (a taskset limit included; os.cpu_count() ignores it)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 2


@pytest.fixture(scope="session")
def fresh_libs():
    """{(corner, netlist kind): merged Liberty path} from a fresh characterisation of the default
    cell list at every corner: one make per corner, both netlist kinds at once, with as many jobs
    as usable cores. The wall time of each corner goes to build/gates/characterisation_wall.json."""
    b = build_dir()
    libs = {(c, k): b / f"icmil_{c}_{k}.lib" for c in CORNERS for k in NETLIST_KINDS}
    if os.environ.get("ICMIL_REUSE_BUILD") == "1" and all(p.is_file() for p in libs.values()):
        return libs
    for p in libs.values():
        p.unlink(missing_ok=True)
    jobs = usable_cores()
    walls = {}
    for corner in CORNERS:
        t0 = time.time()
        r = subprocess.run(["make", "-s", f"-j{jobs}", "libs", f"CORNER={corner}", "NOCACHE=1",
                            f"PY={sys.executable}", f"B={b}", "CELLS=" + " ".join(DEFAULT_CELLS)],
                           cwd=REPO, capture_output=True, text=True)
        walls[corner] = round(time.time() - t0, 1)
        print(r.stdout)
        assert r.returncode == 0, f"characterisation ({corner}) failed:\n{r.stdout}\n{r.stderr}"
    (b / "gates").mkdir(parents=True, exist_ok=True)
    (b / "gates" / WALL_FILE).write_text(json.dumps(
        {"corners": walls, "cores": jobs, "jobs": jobs, "cells": list(DEFAULT_CELLS),
         "kinds": list(NETLIST_KINDS)}, indent=1) + "\n")
    return libs
