"""Tests of the Yosys gate (icmil/gates/yosys_map.py, yosys/map.tcl): the made-up three-cell
library maps the cases to library cells only and the mapping is proven equal; a library missing
a cell class, truncated or garbled fails; an internal or foreign cell in the mapped netlist fails;
any warning fails except ABC's no-buffer message under its two conditions; a missing `yosys`
fails clearly."""
import json
import subprocess
import sys

import pytest

from icmil import REPO, IcmilError
from icmil.gates import yosys_map

CASES = REPO / "tests" / "cases"
LIB = CASES / "made_up_three_cells.lib"
CMP2 = CASES / "map_cmp2.v"
LIB_CELLS = {"INVx8_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "OR2x2_ASAP7_75t_R"}


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"


def drop_cell(text, cell):
    i = text.index(f"  cell ({cell})")
    nxt = text.find("\n  cell (", i + 5)
    j = nxt + 1 if nxt >= 0 else text.rindex("}")
    return text[:i] + text[j:]


def lib_variant(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return p


def run_one(lib, tmp_path, design=CMP2):
    info = yosys_map.library_info(lib)
    return yosys_map.map_design(lib, design, info, tmp_path / "work")


def test_made_up_library_maps_and_is_proven_equal(tmp_path):
    items, info = yosys_map.check(LIB, yosys_map.default_designs(), tmp_path / "work")
    assert len(items) >= 2
    for it in items:
        assert it["passed"], it
        assert set(it["cells"]) <= LIB_CELLS and sum(it["cells"].values()) > 0
        # the three-cell library has no buffer: ABC says so, and only that line is accepted
        assert it["warnings_failing"] == []
        assert all("buffer gate" in l for l in it["warnings_accepted"])
    assert info["buffers"] == []


@pytest.mark.parametrize("cell", sorted(LIB_CELLS))
def test_library_missing_a_cell_class_fails(tmp_path, cell):
    lib = lib_variant(tmp_path, "missing.lib", drop_cell(LIB.read_text(), cell))
    it = run_one(lib, tmp_path)
    assert not it["passed"], it
    # the reason: ABC cannot map the design without that cell class, and no netlist comes out
    assert "ABC: Error: Mapping has failed." in it["warnings_failing"], it["verdict"]
    assert "no mapped netlist written" in it["verdict"] and it["cells"] == {}


def test_truncated_library_fails(tmp_path):
    text = LIB.read_text()
    it = run_one(lib_variant(tmp_path, "cut.lib", text[: len(text) * 2 // 3]), tmp_path)
    assert not it["passed"]
    assert "Liberty does not parse" in it["verdict"], it["verdict"]
    assert any("Syntax error in liberty file" in l for l in it["warnings_failing"]), it["warnings_failing"]


def test_garbled_library_fails(tmp_path):
    text = LIB.read_text().replace("area : 0.1;", "area : 0.1;; {", 1)
    assert text != LIB.read_text()
    it = run_one(lib_variant(tmp_path, "garbled.lib", text), tmp_path)
    assert not it["passed"]
    # both readers stop at the garbled line (Yosys counts lines from 1, the Python parser from 0)
    line = text[: text.index("area : 0.1;; {")].count("\n") + 1
    assert f"Liberty does not parse: Error on line {line - 1}," in it["verdict"], it["verdict"]
    assert any(f"Syntax error in liberty file on line {line}." in l for l in it["warnings_failing"]), \
        it["warnings_failing"]


def test_unrelated_yosys_warning_fails(tmp_path):
    design = tmp_path / "undriven.v"
    design.write_text("module icmil_undriven (a, b, y, z);\n  input a, b;\n  output y, z;\n"
                      "  wire w;\n  assign y = a & b;\n  assign z = w;\nendmodule\n")
    it = run_one(LIB, tmp_path, design)
    assert not it["passed"]
    assert any("Wire icmil_undriven" in l and "is used but has no driver" in l
               for l in it["warnings_failing"]), it["warnings_failing"]
    assert "warning/error line(s): Warning: Wire icmil_undriven" in it["verdict"]


def test_mapped_netlist_with_internal_cell_fails():
    doc = {"modules": {"top": {"cells": {
        "u1": {"type": "NAND2xp5_ASAP7_75t_R"}, "u2": {"type": "$_AND_"}}}}}
    types, why = yosys_map.check_mapped(doc, "top", LIB_CELLS)
    assert types["$_AND_"] == 1 and any("internal" in w for w in why)


def test_mapped_netlist_with_foreign_cell_fails():
    doc = {"modules": {"top": {"cells": {"u1": {"type": "AND2x2_ASAP7_75t_R"}}}}}
    _, why = yosys_map.check_mapped(doc, "top", LIB_CELLS)
    assert any("not in the library" in w for w in why)


def test_mapped_netlist_empty_or_missing_fails():
    assert yosys_map.check_mapped({"modules": {"top": {"cells": {}}}}, "top", LIB_CELLS)[1]
    assert yosys_map.check_mapped({"modules": {}}, "top", LIB_CELLS)[1]
    assert yosys_map.check_mapped(None, "top", LIB_CELLS)[1]


def test_mapped_netlist_of_library_cells_passes():
    doc = {"modules": {"top": {"cells": {"u1": {"type": "INVx8_ASAP7_75t_R"},
                                         "u2": {"type": "OR2x2_ASAP7_75t_R"}}}}}
    assert yosys_map.check_mapped(doc, "top", LIB_CELLS)[1] == []


NO_BUF = "ABC: Warnings: genlib library reader cannot detect the buffer gate."


def test_no_buffer_line_accepted_only_for_a_library_without_buffer():
    text = f"x\n{NO_BUF}\nABC: Some parts of the supergate-based technology mapper may not work correctly.\n"
    assert yosys_map.classify_log(text, [], []) == ([], [NO_BUF])
    assert yosys_map.classify_log(text, [], ["BUFx2_ASAP7_75t_R"]) == ([NO_BUF], [])
    assert yosys_map.classify_log(text, [], None) == ([NO_BUF], [])      # library unread


def test_every_other_warning_fails():
    text = ("ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\n"
            "Warning: Wire top.w is used but has no driver.\nERROR: something\n"
            "Warnings: 1 unique messages, 1 total\n")
    failing, accepted = yosys_map.classify_log(text, [], [])
    assert accepted == [] and len(failing) == 4


def test_buffer_detected_in_library(tmp_path):
    buf = ('  cell (BUFx2_ASAP7_75t_R) {\n    area : 0.1;\n    pin (A) { direction : input; '
           'capacitance : 0.5; }\n    pin (Y) { direction : output; function : "A"; }\n  }\n')
    text = LIB.read_text()
    k = text.rindex("}")
    lib = lib_variant(tmp_path, "buf.lib", text[:k] + buf + "}\n")
    assert yosys_map.library_info(lib)["buffers"] == ["BUFx2_ASAP7_75t_R"]
    assert yosys_map.library_info(LIB)["buffers"] == []


def test_missing_yosys_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(IcmilError, match="yosys not found on PATH"):
        yosys_map.check(LIB, [CMP2], tmp_path / "work")


def test_missing_design_fails(tmp_path):
    with pytest.raises(IcmilError, match="not found"):
        yosys_map.check(LIB, [tmp_path / "none.v"], tmp_path / "work")


def test_cli_writes_result(build):
    r = subprocess.run([sys.executable, "-m", "icmil.gates.yosys_map", "--liberty", str(LIB),
                        "--netlist", "extracted", "--corner", "TT"],
                       cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    doc = json.loads((build / "gates" / "yosys_map_TT_extracted.json").read_text())
    assert {"gate", "figure", "limit", "passed", "items"} <= set(doc)
    assert doc["passed"] is True and doc["figure"] == 0


def test_cli_missing_cell_class_fails(build, tmp_path):
    lib = lib_variant(tmp_path, "two.lib", drop_cell(LIB.read_text(), "OR2x2_ASAP7_75t_R"))
    r = subprocess.run([sys.executable, "-m", "icmil.gates.yosys_map", "--liberty", str(lib),
                        "--netlist", "plain", "--corner", "TT"],
                       cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 1 and "yosys_map TT plain: FAIL" in r.stdout
    doc = json.loads((build / "gates" / "yosys_map_TT_plain.json").read_text())
    assert doc["passed"] is False
    # every design fails for the missing cell class, and the summary says so per design
    assert doc["items"] and all(not i["passed"] and "ABC: Error: Mapping has failed." in i["warnings_failing"]
                                for i in doc["items"])
    for i in doc["items"]:
        assert f"{i['item']}: " in doc["summary"] and "Mapping has failed" in doc["summary"]
    assert doc["figure"] > 0
