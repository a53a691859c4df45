"""Tests of the Yosys gate (icmil/gates/yosys_map.py, yosys/map.tcl, yosys/map_fa.tcl,
yosys/fa_to_fax1.v): the made-up three-cell library maps the cases to library cells only and the
mapping is proven equal; a library missing a cell class, truncated or garbled fails; an internal
or foreign cell in the mapped netlist fails; any warning fails except ABC's no-buffer message
under its two conditions; a missing `yosys` fails clearly. Adders map onto FAx1_ASAP7_75t_R and
are proven equal; a planted wrong techmap (CON and SN swapped, or no inverters; a copy in a
temporary folder), a FAx1 whose Liberty function is not the inverted sum, a library without FAx1
and a techmap that maps nothing fail."""
import json
import subprocess
import sys

import pytest

from icmil import REPO, IcmilError
from icmil.gates import yosys_map

import fake_tools
from test_gate_sta_read import with_fax1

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


def test_cli_writes_result(build, tmp_path):
    lib = with_fax1(tmp_path)
    r = subprocess.run([sys.executable, "-m", "icmil.gates.yosys_map", "--liberty", str(lib),
                        "--netlist", "extracted", "--corner", "TT"],
                       cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    doc = json.loads((build / "gates" / "yosys_map_TT_extracted.json").read_text())
    assert {"gate", "figure", "limit", "passed", "items"} <= set(doc)
    assert doc["passed"] is True and doc["figure"] == 0
    assert doc["summary"].startswith("0 failing line(s) and item(s) (limit 0)")
    parts = [i["part"] for i in doc["items"]]
    assert parts.count("map") == len(yosys_map.default_designs()) >= 2
    assert parts.count("adder") == len(yosys_map.default_adders()) >= 2
    assert doc["abc_dont_use"] == [yosys_map.FA_CELL]
    assert f"2/2 adder(s) mapped onto {yosys_map.FA_CELL} and proven equal" in doc["summary"]


# The first reasons each fake Yosys (tests/fake_tools.py) leaves in every item's verdict, with the
# time-out set to 1 s through the module's TIMEOUT_S.
FAKE_MESSAGES = {
    "hang": "Yosys did not finish within 1 s (stopped); Yosys wrote no log",
    "crash": "Yosys was killed by signal 11 (SIGSEGV): it crashed; Yosys wrote no log",
    "silent": "Yosys wrote no log",
}


@pytest.mark.parametrize("mode", fake_tools.MODES)
def test_fake_yosys_fails_the_gate_with_its_message(build, tmp_path, monkeypatch, capsys, mode):
    """A fake `yosys` that hangs past the time-out, crashes or prints nothing: every design and
    adder item fails naming it, and the gate's result is failed with the count first."""
    lib = with_fax1(tmp_path)
    monkeypatch.setattr(yosys_map, "TIMEOUT_S", fake_tools.SHORT_TIMEOUT_S)
    fake_tools.put_first_on_path(monkeypatch, fake_tools.fake_tool(tmp_path, "yosys", mode))
    adder = sorted(CASES.glob("adder_*.v"))[0]
    rc = yosys_map.main(["--liberty", str(lib), "--netlist", "extracted", "--corner", "TT",
                         "--design", str(CMP2), "--adder", str(adder)])
    doc = json.loads((build / "gates" / "yosys_map_TT_extracted.json").read_text())
    assert rc == 1 and doc["passed"] is False and doc["figure"] == 2 and doc["limit"] == 0
    assert [i["part"] for i in doc["items"]] == ["map", "adder"]
    for i in doc["items"]:
        assert not i["passed"] and FAKE_MESSAGES[mode] in i["verdict"], i["verdict"]
        assert "no mapped netlist written" in i["verdict"]
    assert doc["summary"].startswith("2 failing line(s) and item(s) (limit 0) (0 warning/error "
                                     "line(s), 2 of 2 item(s) failing); ")
    assert "yosys_map TT extracted: FAIL: 2 failing line(s) and item(s)" in capsys.readouterr().out


def test_cli_missing_cell_class_fails(build, tmp_path):
    lib = lib_variant(tmp_path, "two.lib", drop_cell(with_fax1(tmp_path).read_text(), "OR2x2_ASAP7_75t_R"))
    r = subprocess.run([sys.executable, "-m", "icmil.gates.yosys_map", "--liberty", str(lib),
                        "--netlist", "plain", "--corner", "TT"],
                       cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 1 and "yosys_map TT plain: FAIL" in r.stdout
    doc = json.loads((build / "gates" / "yosys_map_TT_plain.json").read_text())
    assert doc["passed"] is False
    # every mapped design fails for the missing cell class, and the summary says so per design
    maps = [i for i in doc["items"] if i["part"] == "map"]
    assert maps and all(not i["passed"] and "ABC: Error: Mapping has failed." in i["warnings_failing"]
                        for i in maps)
    for i in maps:
        assert f"{i['item']}: " in doc["summary"] and "Mapping has failed" in doc["summary"]
    assert doc["figure"] > 0


def test_cli_library_without_fax1_fails(build):
    r = subprocess.run([sys.executable, "-m", "icmil.gates.yosys_map", "--liberty", str(LIB),
                        "--netlist", "plain", "--corner", "TT"],
                       cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 1
    doc = json.loads((build / "gates" / "yosys_map_TT_plain.json").read_text())
    adds = [i for i in doc["items"] if i["part"] == "adder"]
    assert adds and all(not i["passed"] for i in adds)
    assert all(i["verdict"].startswith(f"the library has no {yosys_map.FA_CELL}") for i in adds)
    assert all(i["passed"] for i in doc["items"] if i["part"] == "map")


# ---------------------------------------------------------------------------- adders onto FAx1
RCA4 = CASES / "adder_rca4.v"
ADD3 = CASES / "adder_add3.v"


def run_adder(lib, tmp_path, design=RCA4, techmap=yosys_map.FA_TECHMAP, info=None):
    info = info or yosys_map.library_info(lib)
    return yosys_map.map_adder(lib, design, info, tmp_path / "work", techmap=techmap)


@pytest.mark.parametrize("design,n_fa", [(RCA4, 4), (ADD3, None)])
def test_adder_maps_onto_fax1_and_is_proven_equal(tmp_path, design, n_fa):
    lib = with_fax1(tmp_path)
    it = run_adder(lib, tmp_path, design)
    assert it["passed"], it["verdict"]
    assert it["fa_cells"] >= 1 and it["cells"][yosys_map.FA_CELL] == it["fa_cells"]
    if n_fa is not None:         # the ripple adder: one full adder per bit, an inverter per output
        assert it["fa_cells"] == n_fa and it["cells"]["INVx8_ASAP7_75t_R"] == 2 * n_fa
    assert set(it["cells"]) <= LIB_CELLS | {yosys_map.FA_CELL}
    assert it["warnings_failing"] == [] and it["dont_use"] == [yosys_map.FA_CELL]
    log = open(it["log"]).read()
    assert "SAT proof finished - no model found: SUCCESS!" in log and "ICMIL PROVEN" in log


def _techmap_copy(tmp_path, old, new):
    text = yosys_map.FA_TECHMAP.read_text()
    assert old in text
    p = tmp_path / "planted_techmap.v"
    p.write_text(text.replace(old, new))
    return p


@pytest.mark.parametrize("old,new", [
    (".CON(con[i]), .SN(sn[i])", ".CON(sn[i]), .SN(con[i])"),        # CON and SN swapped
    ("assign X = ~con;\n  assign Y = ~sn;", "assign X = con;\n  assign Y = sn;"),  # no inverters
    ("assign Y = ~sn;", "assign Y = sn;"),                            # sum not inverted
])
def test_planted_wrong_techmap_fails_the_proof(tmp_path, old, new):
    lib = with_fax1(tmp_path)
    it = run_adder(lib, tmp_path, techmap=_techmap_copy(tmp_path, old, new))
    assert not it["passed"] and it["fa_cells"] == 4
    assert "the equivalence proof of the mapped netlist did not pass" in it["verdict"]
    assert "ERROR: Called with -verify and proof did fail!" in it["warnings_failing"]


def test_fax1_whose_liberty_function_is_the_plain_sum_fails_the_proof(tmp_path):
    """The proof's FAx1 model is the library's own function: SN written as the sum (not its
    inverse) makes the mapped adder differ from the design."""
    text = with_fax1(tmp_path).read_text()
    old = 'function : "(A & B & !CI) | (A & !B & CI) | (!A & B & CI) | (!A & !B & !CI)";'
    assert old in text
    lib = lib_variant(tmp_path, "sum.lib", text.replace(old, 'function : "A ^ B ^ CI";'))
    it = run_adder(lib, tmp_path)
    assert not it["passed"] and "did not pass" in it["verdict"]


def test_techmap_that_maps_no_full_adder_fails(tmp_path):
    lib = with_fax1(tmp_path)
    it = run_adder(lib, tmp_path, techmap=_techmap_copy(
        tmp_path, '(* techmap_celltype = "$fa" *)', '(* techmap_celltype = "$icmil_none" *)'))
    assert not it["passed"] and it["fa_cells"] == 0
    assert f"no {yosys_map.FA_CELL} in the mapped netlist" in it["verdict"]


def test_library_without_fax1_fails_the_adder(tmp_path):
    it = run_adder(LIB, tmp_path)
    assert not it["passed"]
    assert it["verdict"].startswith(f"the library has no {yosys_map.FA_CELL}")


def test_missing_adder_design_or_techmap_fails(tmp_path):
    lib = with_fax1(tmp_path)
    with pytest.raises(IcmilError, match="not found"):
        run_adder(lib, tmp_path, design=tmp_path / "none.v")
    with pytest.raises(IcmilError, match="techmap file missing"):
        run_adder(lib, tmp_path, techmap=tmp_path / "none_techmap.v")


def test_garbled_adder_design_fails(tmp_path):
    bad = tmp_path / "adder_bad.v"
    bad.write_text(RCA4.read_text().replace("assign co = c[4];", "assign co = c[4]"))
    it = run_adder(with_fax1(tmp_path), tmp_path, design=bad)
    assert not it["passed"] and any("syntax error" in l for l in it["warnings_failing"])


def test_multi_output_cells_are_kept_from_abc(tmp_path):
    """ABC warns for a library with a multi-output cell; the gate gives it such cells as
    dont_use (read from the Liberty), and without that the same run fails on the warning."""
    lib = with_fax1(tmp_path)
    info = yosys_map.library_info(lib)
    assert info["multi_output"] == [yosys_map.FA_CELL] and yosys_map.library_info(LIB)["multi_output"] == []
    assert run_one(lib, tmp_path)["passed"]
    it = yosys_map.map_design(lib, CMP2, dict(info, multi_output=[]), tmp_path / "work2")
    assert not it["passed"]
    assert any("multi-output cells" in l and yosys_map.FA_CELL in l for l in it["warnings_failing"])


@pytest.mark.parametrize("kind", ["extracted", "plain"])
def test_built_library_maps_and_maps_the_adders_with_no_warning(fresh_libs, build, kind):
    """The product's TT library (every cell of the default list, `when` and default arcs)."""
    r = subprocess.run([sys.executable, "-m", "icmil.gates.yosys_map", "--liberty",
                        str(fresh_libs["TT", kind]), "--netlist", kind, "--corner", "TT"],
                       cwd=REPO, capture_output=True, text=True)
    doc = json.loads((build / "gates" / f"yosys_map_TT_{kind}.json").read_text())
    assert r.returncode == 0 and doc["passed"] is True, doc["summary"]
    assert doc["figure"] == 0
    assert all(i["warnings_failing"] == [] and i["warnings_accepted"] == [] for i in doc["items"])
    assert all(i["fa_cells"] >= 1 for i in doc["items"] if i["part"] == "adder")


def test_library_without_inverter_fails_naming_it(tmp_path):
    """The [ci] FF/SS sample (NAND2, AOI22, XOR2, FAx1) has no inverter: ABC cannot map with it."""
    lib = lib_variant(tmp_path, "no_inv.lib", drop_cell(with_fax1(tmp_path).read_text(), "INVx8_ASAP7_75t_R"))
    info = yosys_map.library_info(lib)
    assert info["inverters"] == [] and yosys_map.library_info(LIB)["inverters"] == ["INVx8_ASAP7_75t_R"]
    for it in (run_one(lib, tmp_path), run_adder(lib, tmp_path)):
        assert not it["passed"]
        assert "the library has no inverter cell" in it["verdict"]
        # ABC's lines differed between two such libraries here ("cannot detect the invertor gate",
        # or a failed library conversion and "Mapping has failed"): some ABC line fails it
        assert any(l.startswith(("ABC: ", "Warning: ABC: ")) for l in it["warnings_failing"])
