"""Shared fixtures. `fresh_libs` characterises the Makefile's default cell list (DEFAULT_CELLS)
from scratch (no cache) once per test session, as CI does; ICMIL_REUSE_BUILD=1 reuses an existing
build while developing."""
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from icmil import build_dir  # noqa: E402
from icmil.unmet import DEFAULT_CELLS, NETLIST_KINDS  # noqa: E402


@pytest.fixture(scope="session")
def fresh_libs():
    """{netlist kind: merged Liberty path} from a fresh characterisation of the default cell list."""
    b = build_dir()
    libs = {k: b / f"icmil_TT_{k}.lib" for k in NETLIST_KINDS}
    if os.environ.get("ICMIL_REUSE_BUILD") == "1" and all(p.is_file() for p in libs.values()):
        return libs
    for p in libs.values():
        p.unlink(missing_ok=True)
    t0 = time.time()
    jobs = str(os.cpu_count() or 2)
    for kind in NETLIST_KINDS:
        r = subprocess.run(["make", "-s", f"-j{jobs}", "lib", "CORNER=TT", f"NETLIST={kind}",
                            "NOCACHE=1", f"PY={sys.executable}", f"B={b}",
                            "CELLS=" + " ".join(DEFAULT_CELLS)],
                           cwd=REPO, capture_output=True, text=True)
        print(r.stdout)
        assert r.returncode == 0, f"characterisation ({kind}) failed:\n{r.stdout}\n{r.stderr}"
    (b / "gates").mkdir(parents=True, exist_ok=True)
    (b / "gates" / "characterisation_wall_s.txt").write_text(f"{time.time() - t0:.1f}\n")
    return libs
