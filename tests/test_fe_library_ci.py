"""The V_opt library's gates in CI, on the committed sample tests/cases/fe_vopt_TT_plain.lib (written
by the full run of icmil.fe.vopt, `make fe-study`; its supply, thickness, damping and n-fin scales
in tests/cases/fe_vopt_TT_plain.json): OpenSTA reads it with no message and Yosys maps onto it
(icmil.gates.fe_library_tools), and NAND2xp5's tables and pin capacitances against the reference
(icmil.gates.fe_library --cells NAND2xp5_ASAP7_75t_R: the existence checks cover every cell). The
sample is placed as B/fe/ci/vopt_library.json (the ci sample of icmil.fe.vopt writes no library)."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

from icmil import build_dir

CASES = Path(__file__).resolve().parent / "cases"
LIB = CASES / "fe_vopt_TT_plain.lib"
SIDE = CASES / "fe_vopt_TT_plain.json"
CI_CELLS = ("NAND2xp5_ASAP7_75t_R",)


@pytest.fixture(scope="module")
def placed():
    assert LIB.is_file() and SIDE.is_file(), "the committed V_opt library sample is missing"
    d = json.loads(SIDE.read_text())
    d["liberty"] = str(LIB)
    out = build_dir() / "fe" / "ci" / "vopt_library.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(d, indent=1))
    return d


def _gate(args):
    r = subprocess.run([sys.executable, "-m"] + args, capture_output=True, text=True)
    print(r.stdout[-3000:])
    return r


def test_sample_names_the_library_it_is_the_json_of(placed):
    text = LIB.read_text()
    assert f"nom_voltage : {placed['vdd_V']:g};" in text
    for c, v in placed["cells"].items():
        assert f"cell ({c})" in text and v["s"] > 0


def test_opensta_and_yosys_on_the_vopt_library(placed):
    r = _gate(["icmil.gates.fe_library_tools", "--sample", "ci"])
    assert r.returncode == 0, f"fe_library_tools failed:\n{r.stdout}\n{r.stderr}"
    doc = json.loads((build_dir() / "gates" / "fe_library_tools_TT_plain.json").read_text())
    assert doc["passed"] is True
    maps = [i for i in doc["items"] if i.get("part") == "map"]
    assert maps and all(i["passed"] for i in maps)


def test_vopt_library_against_the_reference(placed):
    r = _gate(["icmil.gates.fe_library", "--sample", "ci", "--cells", *CI_CELLS])
    assert r.returncode == 0, f"fe_library failed:\n{r.stdout}\n{r.stderr}"
    doc = json.loads((build_dir() / "gates" / "fe_library_TT_plain.json").read_text())
    assert doc["passed"] is True
    judged = [i for i in doc["items"] if "ratio" in i]
    assert judged and {i.get("cell") for i in judged} == set(CI_CELLS)
