"""Tests of the OpenSTA read gate (icmil/gates/sta_read.py, sta/read_check.tcl): clean input
passes; a Liberty or SDF file that is missing, garbled, truncated or makes OpenSTA warn fails, and
so does a missing `sta`."""
import json
import subprocess
import sys

import pytest

from icmil import REPO, IcmilError, spec
from icmil.gates import dcalc, sta_read, tools

import fake_tools

CASES = REPO / "tests" / "cases"
LIB = CASES / "made_up_three_cells.lib"
PATHS_V = CASES / "path_three_cells.v"
PATHS_TOP = "icmil_paths"


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"


def variant(tmp_path, name, old, new, count=1):
    text = LIB.read_text()
    assert old in text, old
    p = tmp_path / name
    p.write_text(text.replace(old, new, count))
    return p


@pytest.fixture(scope="module")
def sdf(tmp_path_factory):
    """SDF written by OpenSTA for the path netlist with the made-up library."""
    d = tmp_path_factory.mktemp("sdf")
    out = d / "paths.sdf"
    tcl = d / "w.tcl"
    tcl.write_text(f"read_liberty {LIB}\nread_verilog {PATHS_V}\nlink_design {PATHS_TOP}\n"
                   f"write_sdf -no_timestamp -no_version {out}\n")
    subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], check=True,
                   capture_output=True, timeout=120)
    assert out.is_file()
    return out


def failing(items):
    return [i for i in items if not i["passed"]]


def test_clean_library_passes():
    passed, items, run = sta_read.check([LIB])
    assert passed, items
    lib_item = items[0]
    assert lib_item["kind"] == "liberty" and lib_item["cells"] == 3 and lib_item["value"] == 0
    assert items[-1]["kind"] == "run" and items[-1]["passed"]


def test_syntax_error_fails(tmp_path):
    bad = variant(tmp_path, "syntax.lib", "area : 0.1;", "area : 0.1;; {")
    passed, items, _ = sta_read.check([bad])
    assert not passed
    assert not items[0]["passed"] and any("Error" in p for p in items[0]["problems"])


def test_truncated_library_fails(tmp_path):
    p = tmp_path / "truncated.lib"
    p.write_text(LIB.read_text()[: len(LIB.read_text()) // 2])
    passed, items, _ = sta_read.check([p])
    assert not passed and not items[0]["passed"]


@pytest.mark.parametrize("old,new", [
    ('timing_sense : positive_unate;', 'timing_sense : sideways_unate;'),   # unknown value
    ('related_pin : "B";', 'related_pin : "C";'),                          # pin that does not exist
    ('time_unit : "1ps";', 'time_unit : "1fortnight";'),                   # unknown unit
])
def test_warning_construct_fails(tmp_path, old, new):
    bad = variant(tmp_path, "warn.lib", old, new)
    passed, items, _ = sta_read.check([bad])
    assert not passed
    assert items[0]["value"] >= 1 and any("Warning" in p for p in items[0]["problems"])


def test_one_bad_file_among_good_ones_is_the_one_failing(tmp_path):
    good = variant(tmp_path, "good.lib", "library (icmil_made_up_three_cells)",
                   "library (icmil_other_name)")
    bad = variant(tmp_path, "warn.lib", 'timing_sense : positive_unate;',
                  'timing_sense : sideways_unate;')
    passed, items, _ = sta_read.check([LIB, bad, good])
    assert not passed
    verdicts = [i["passed"] for i in items if i["kind"] == "liberty"]
    assert verdicts == [True, False, True]


def test_file_after_an_error_is_not_reached_and_fails(tmp_path):
    bad = variant(tmp_path, "syntax.lib", "area : 0.1;", "area : 0.1;; {")
    passed, items, _ = sta_read.check([bad, LIB])
    assert not passed
    assert "not reached" in items[1]["verdict"]
    assert not items[-1]["passed"]          # the run item: non-zero exit, script not finished


def test_same_library_name_twice_warns_and_fails():
    passed, items, _ = sta_read.check([LIB, LIB])
    assert not passed and items[0]["passed"] and not items[1]["passed"]


def test_empty_library_fails(tmp_path):
    text = LIB.read_text()
    p = tmp_path / "empty.lib"
    p.write_text(text[: text.index("  cell (")] + "}\n")
    passed, items, _ = sta_read.check([p])
    assert not passed and "no cell" in items[0]["verdict"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(IcmilError, match="not found"):
        sta_read.check([tmp_path / "nothing.lib"])


def test_path_holding_the_words_is_not_a_message(tmp_path):
    d = tmp_path / "warning_error_dir"
    d.mkdir()
    p = d / "Error_Warning.lib"
    p.write_text(LIB.read_text())
    passed, items, _ = sta_read.check([p])
    assert passed, items


def test_sdf_read_back_passes(sdf):
    passed, items, _ = sta_read.check([LIB], [sdf], PATHS_V, PATHS_TOP)
    assert passed, items
    kinds = [i["kind"] for i in items]
    assert kinds == ["liberty", "netlist", "sdf", "annotation", "run"]


def test_garbled_sdf_fails(tmp_path, sdf):
    bad = tmp_path / "bad.sdf"
    bad.write_text(sdf.read_text().replace("(INSTANCE ua2)", "(INSTANCE nosuch)"))
    passed, items, _ = sta_read.check([LIB], [bad], PATHS_V, PATHS_TOP)
    assert not passed
    sdf_item = [i for i in items if i["kind"] == "sdf"][0]
    assert not sdf_item["passed"] and sdf_item["problems"]


def test_truncated_sdf_fails(tmp_path, sdf):
    bad = tmp_path / "cut.sdf"
    bad.write_text(sdf.read_text()[:400])
    passed, items, _ = sta_read.check([LIB], [bad], PATHS_V, PATHS_TOP)
    assert not passed


def test_sdf_without_netlist_cannot_run(sdf):
    with pytest.raises(IcmilError, match="netlist"):
        sta_read.check([LIB], [sdf])


def test_missing_sta_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(IcmilError, match="sta not found on PATH"):
        sta_read.check([LIB])


def test_time_out_fails(monkeypatch, tmp_path):
    slow = tmp_path / "bin"
    slow.mkdir()
    (slow / "sta").write_text("#!/bin/sh\nsleep 30\n")
    (slow / "sta").chmod(0o755)
    monkeypatch.setenv("PATH", f"{slow}:/usr/bin:/bin")
    passed, items, run = sta_read.check([LIB], timeout_s=1)
    assert not passed and run.timed_out
    assert "did not finish" in items[-1]["verdict"]


def test_crash_fails(monkeypatch, tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "sta").write_text("#!/bin/sh\nkill -SEGV $$\n")
    (fake / "sta").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    passed, items, run = sta_read.check([LIB])
    assert not passed and run.returncode != 0


# The message each fake OpenSTA leaves in the failed result (tests/fake_tools.py), with the time-out
# set to 1 s through the module's TIMEOUT_S.
FAKE_MESSAGES = {
    "hang": "OpenSTA run: OpenSTA did not finish within 1 s (stopped); the script did not reach its end",
    "crash": "OpenSTA run: OpenSTA was killed by signal 11 (SIGSEGV): it crashed; the script did "
             "not reach its end",
    "silent": "OpenSTA run: the script did not reach its end",
}


@pytest.mark.parametrize("mode", fake_tools.MODES)
def test_fake_sta_fails_the_gate_with_its_message(build, tmp_path, monkeypatch, capsys, mode):
    """A fake `sta` that hangs past the time-out, crashes or prints nothing: the gate writes a
    failed result naming it; the Liberty file is "not reached" (nothing was read)."""
    monkeypatch.setattr(sta_read, "TIMEOUT_S", fake_tools.SHORT_TIMEOUT_S)
    fake_tools.put_first_on_path(monkeypatch, fake_tools.fake_tool(tmp_path, "sta", mode))
    assert sta_read.main(["--liberty", str(LIB), "--netlist", "extracted", "--corner", "TT",
                          "--no-spef"]) == 1
    doc = json.loads((build / "gates" / "sta_read_TT_extracted.json").read_text())
    assert doc["passed"] is False and doc["figure"] == 2 and doc["limit"] == 0
    assert [i["item"] for i in failing(doc["items"])] == [f"liberty {LIB}", "OpenSTA run"]
    assert failing(doc["items"])[0]["verdict"] == "not reached (the run stopped before this file)"
    assert FAKE_MESSAGES[mode] in doc["summary"]
    assert doc["summary"].startswith("2 failing line(s) and item(s) (limit 0) (0 line(s), 2 of ")
    assert "sta_read TT extracted: FAIL: 2 failing line(s) and item(s)" in capsys.readouterr().out


def test_cli_writes_result(build):
    r = subprocess.run([sys.executable, "-m", "icmil.gates.sta_read", "--liberty", str(LIB),
                        "--netlist", "extracted", "--corner", "TT", "--no-spef"],
                       cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.strip().count("\n") == 0 and "PASS" in r.stdout
    doc = json.loads((build / "gates" / "sta_read_TT_extracted.json").read_text())
    assert {"gate", "figure", "limit", "passed", "items"} <= set(doc)
    assert doc["passed"] is True and doc["figure"] == 0 and doc["limit"] == 0
    # the verdict figure first: the count of failing lines and items against its limit 0
    assert doc["summary"].startswith("0 failing line(s) and item(s) (limit 0)")


def test_cli_missing_liberty_fails(build, tmp_path):
    r = subprocess.run([sys.executable, "-m", "icmil.gates.sta_read", "--liberty",
                        str(tmp_path / "none.lib"), "--netlist", "plain", "--corner", "TT"],
                       cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 1 and "FAIL" in r.stdout
    doc = json.loads((build / "gates" / "sta_read_TT_plain.json").read_text())
    assert doc["passed"] is False


def test_cli_unknown_corner_fails(build):
    r = subprocess.run([sys.executable, "-m", "icmil.gates.sta_read", "--liberty", str(LIB),
                        "--corner", "XX"], cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 1 and "corner" in r.stdout


def test_problem_lines_redacts_paths(tmp_path):
    lib = str(tmp_path / "warning" / "x.lib")
    text = f"read {lib}\nWarning 1: {lib} line 3, odd\nok\nERROR: bad"
    assert tools.problem_lines(text, [lib]) == [
        "Warning 1: <path> line 3, odd", "ERROR: bad"]


# ---------------------------------------------------------------------------- the corner of a library

CORNERS = spec.corner_names()


def corner_lib(tmp_path, corner, vdd=None, temp=None, name=None, extra=None):
    """The made-up library declaring a corner's supply and temperature (or the values given),
    under a library name of its own."""
    c = spec.corner(corner)
    vdd = c.vdd_V if vdd is None else vdd
    temp = c.temperature_C if temp is None else temp
    text = LIB.read_text()
    for old, new in (("library (icmil_made_up_three_cells)", f"library (icmil_made_up_{name or corner})"),
                     ("nom_temperature : 25;", f"nom_temperature : {temp:.9g};"),
                     ("nom_voltage : 0.7;", f"nom_voltage : {vdd:.9g};")):
        assert old in text
        text = text.replace(old, new)
    if extra:
        text = text.replace(*extra)
    p = tmp_path / f"{name or corner}.lib"
    p.write_text(text)
    return p


def cli(*args, spef=False):
    """The gate's command line; without spef=True it reads no SPEF (--no-spef): the made-up
    libraries hold none of the cells of the committed SPEFs' netlists."""
    extra = [] if spef or "--spef" in args else ["--no-spef"]
    return subprocess.run([sys.executable, "-m", "icmil.gates.sta_read", *map(str, args), *extra],
                          cwd=REPO, capture_output=True, text=True)


@pytest.mark.parametrize("key,delta", [("vdd", 1e-6), ("vdd", -1e-6), ("temp", 1e-6), ("temp", -1e-6)])
@pytest.mark.parametrize("corner", CORNERS)
def test_library_a_hair_off_its_corner_fails(build, tmp_path, corner, key, delta):
    """Per corner: the library must declare the corner's supply and temperature (Icmil
    specification, [corners]); just above or below either fails, naming the value and corner."""
    c = spec.corner(corner)
    good = corner_lib(tmp_path, corner, name=f"good_{corner}")
    assert cli("--liberty", good, "--netlist", "plain", "--corner", corner).returncode == 0
    vals = {"vdd": c.vdd_V + delta} if key == "vdd" else {"temp": c.temperature_C + delta}
    bad = corner_lib(tmp_path, corner, name="off", **vals)
    r = cli("--liberty", bad, "--netlist", "plain", "--corner", corner)
    assert r.returncode == 1
    doc = json.loads((build / "gates" / f"sta_read_{corner}_plain.json").read_text())
    head = [i for i in doc["items"] if i["kind"] == "header"]
    word = "nom_voltage" if key == "vdd" else "nom_temperature"
    assert len(head) == 1 and not head[0]["passed"] and head[0]["corner"] == corner
    assert f"{word} " in head[0]["verdict"] and f"is not corner {corner}'s" in head[0]["verdict"]
    assert all(i["passed"] for i in doc["items"] if i["kind"] != "header")   # OpenSTA read it fine


def test_library_of_another_corner_fails(build, tmp_path):
    tt = corner_lib(tmp_path, "TT")
    r = cli("--liberty", tt, "--netlist", "extracted", "--corner", "SS")
    assert r.returncode == 1 and "nom_voltage 0.7 is not corner SS's 0.63" in r.stdout
    assert "nom_temperature 25 is not corner SS's 100" in r.stdout


def test_header_without_nom_voltage_fails(build, tmp_path):
    p = corner_lib(tmp_path, "TT", extra=("nom_voltage : 0.7;", ""))
    r = cli("--liberty", p, "--netlist", "extracted", "--corner", "TT")
    assert r.returncode == 1 and "nom_voltage: 0 library-level value(s) found" in r.stdout


# ---------------------------------------------------------------------------- every corner in one session

def test_every_corner_in_one_session_passes(build, tmp_path):
    libs = [corner_lib(tmp_path, c) for c in CORNERS]
    r = cli("--corner", "ALL", "--corners", *CORNERS, "--netlist", "extracted", "--liberty", *libs)
    assert r.returncode == 0, r.stdout + r.stderr
    doc = json.loads((build / "gates" / "sta_read_ALL_extracted.json").read_text())
    assert doc["corner"] == "ALL" and doc["passed"] is True and doc["figure"] == 0
    assert [i["corner"] for i in doc["items"] if i["kind"] == "liberty"] == list(CORNERS)
    assert [i["cells"] for i in doc["items"] if i["kind"] == "liberty"] == [3, 3, 3]
    assert [i for i in doc["items"] if i["kind"] == "corners"][0]["corners"] == len(CORNERS)
    assert "define_corners" in doc["summary"]
    log = (build / "gates" / "sta_read_ALL_extracted" / "sta_read.log").read_text()
    assert "ICMIL END corners 0 corners 3" in log


@pytest.mark.parametrize("bad_corner", CORNERS)
@pytest.mark.parametrize("key,delta", [("vdd", 0.01), ("vdd", -0.01), ("temp", 1.0), ("temp", -1.0)])
def test_one_corner_off_in_one_session_fails_that_corner_only(build, tmp_path, bad_corner, key, delta):
    c = spec.corner(bad_corner)
    libs = []
    for corner in CORNERS:
        if corner == bad_corner:
            vals = {"vdd": c.vdd_V + delta} if key == "vdd" else {"temp": c.temperature_C + delta}
            libs.append(corner_lib(tmp_path, corner, **vals))
        else:
            libs.append(corner_lib(tmp_path, corner))
    r = cli("--corner", "ALL", "--netlist", "plain", "--liberty", *libs)
    assert r.returncode == 1
    doc = json.loads((build / "gates" / "sta_read_ALL_plain.json").read_text())
    bad = [i for i in doc["items"] if not i["passed"]]
    assert [(i["kind"], i["corner"]) for i in bad] == [("header", bad_corner)]
    assert f"is not corner {bad_corner}'s" in bad[0]["verdict"]


def test_one_corner_warning_in_one_session_fails_that_library(build, tmp_path):
    libs = [corner_lib(tmp_path, c, extra=(('timing_sense : positive_unate;', 'timing_sense : sideways_unate;')
                                           if c == "FF" else None)) for c in CORNERS]
    r = cli("--corner", "ALL", "--netlist", "plain", "--liberty", *libs)
    assert r.returncode == 1
    doc = json.loads((build / "gates" / "sta_read_ALL_plain.json").read_text())
    bad = [i for i in doc["items"] if not i["passed"]]
    assert [(i["kind"], i.get("corner")) for i in bad] == [("liberty", "FF")]


def test_every_corner_session_with_a_library_missing_or_too_few_fails(build, tmp_path):
    libs = [corner_lib(tmp_path, c) for c in CORNERS]
    r = cli("--corner", "ALL", "--netlist", "plain", "--liberty", libs[0], tmp_path / "none.lib", libs[2])
    assert r.returncode == 1 and f"Liberty file of corner {CORNERS[1]} not found" in r.stdout
    r = cli("--corner", "ALL", "--netlist", "plain", "--liberty", *libs[:2])
    assert r.returncode == 1 and "2 Liberty file(s) for 3 corner(s)" in r.stdout
    r = cli("--corner", "ALL", "--corners", "TT", "TT", "--netlist", "plain", "--liberty", *libs[:2])
    assert r.returncode == 1 and "a corner named twice" in r.stdout
    r = cli("--corner", "ALL", "--corners", "TT", "XX", "--netlist", "plain", "--liberty", *libs[:2])
    assert r.returncode == 1 and "corner 'XX'" in r.stdout
    r = cli("--corner", "TT", "--corners", "TT", "--netlist", "plain", "--liberty", libs[0])
    assert r.returncode == 1 and "--corners goes with --corner ALL only" in r.stdout


def test_every_corner_session_defaults_to_the_build_libraries(build, tmp_path):
    build.mkdir(parents=True, exist_ok=True)
    for c in CORNERS:
        corner_lib(tmp_path, c).replace(build / f"icmil_{c}_extracted.lib")
    r = cli("--corner", "ALL", "--netlist", "extracted")
    assert r.returncode == 0, r.stdout
    doc = json.loads((build / "gates" / "sta_read_ALL_extracted.json").read_text())
    assert [i["file"] for i in doc["items"] if i["kind"] == "liberty"] == [
        str((build / f"icmil_{c}_extracted.lib").resolve()) for c in CORNERS]
    (build / "icmil_SS_extracted.lib").unlink()
    r = cli("--corner", "ALL", "--netlist", "extracted")
    assert r.returncode == 1 and "Liberty file of corner SS not found" in r.stdout


def test_corner_names_must_be_plain_and_one_per_file():
    with pytest.raises(IcmilError, match="one corner per file"):
        sta_read.check([LIB], corners=["TT", "FF"])
    with pytest.raises(IcmilError, match="plain names"):
        sta_read.check([LIB], corners=["T T"])


# ------------------------------------------------------------------- `when` arcs and a two-output cell
INDEX_1 = "4, 12, 30, 60, 120, 250"
INDEX_2 = "0.5, 1.5, 3, 6, 12, 25"


def _table(name, d0):
    """A made-up table of template icmil_demo_6x6 (invented numbers: d0 + slew/4 + 3*load)."""
    s = [float(x) for x in INDEX_1.split(",")]
    c = [float(x) for x in INDEX_2.split(",")]
    rows = ", \\\n".join('            "' + ", ".join(f"{d0 + a / 4 + 3 * b:.3f}" for b in c) + '"'
                         for a in s)
    return (f"        {name} (icmil_demo_6x6) {{\n          index_1 (\"{INDEX_1}\");\n"
            f"          index_2 (\"{INDEX_2}\");\n          values ( \\\n{rows} \\\n          );\n"
            f"        }}\n")


def _timing(rel, sense, when=None, d0=10.0, ttype="combinational",
            tables=("cell_rise", "rise_transition", "cell_fall", "fall_transition")):
    t = f'      timing () {{\n        related_pin : "{rel}";\n'
    if when:
        cond = " && ".join("~" + x.strip()[1:] if x.strip().startswith("!") else x.strip()
                           for x in when.split("&"))
        t += f'        when : "{when}";\n        sdf_cond : "{cond}";\n'
    else:
        t += "        /* default arc */\n"
    t += f"        timing_sense : {sense};\n        timing_type : {ttype};\n"
    for k, name in enumerate(tables):
        t += _table(name, d0 + k)
    return t + "      }\n"


FA_CON = {"A": (("B & !CI", "!B & CI"), "negative_unate"),
          "B": (("A & !CI", "!A & CI"), "negative_unate"),
          "CI": (("A & !B", "!A & B"), "negative_unate")}
FA_SN = {"A": (("B & !CI", "positive_unate"), ("!B & CI", "positive_unate"),
               ("B & CI", "negative_unate"), ("!B & !CI", "negative_unate")),
         "B": (("A & !CI", "positive_unate"), ("!A & CI", "positive_unate"),
               ("A & CI", "negative_unate"), ("!A & !CI", "negative_unate")),
         "CI": (("A & !B", "positive_unate"), ("!A & B", "positive_unate"),
                ("A & B", "negative_unate"), ("!A & !B", "negative_unate"))}


def fax1_cell(from_output=False):
    """A made-up FAx1_ASAP7_75t_R in the product's form (invented numbers): outputs CON and SN,
    per pin `when` arcs with sdf_cond and a default arc; from_output adds a kit-like arc
    CON->SN (combinational_fall, when A & B & !CI)."""
    pins = "".join(f"    pin ({p}) {{\n      direction : input;\n      capacitance : 0.6;\n"
                   f"      rise_capacitance : 0.6;\n      fall_capacitance : 0.58;\n"
                   f"      rise_capacitance_range (0.55, 0.6);\n      fall_capacitance_range (0.5, 0.58);\n"
                   f"      max_transition : 320;\n    }}\n" for p in ("A", "B", "CI"))
    con = ('    pin (CON) {\n      direction : output;\n'
           '      function : "(!A & !B) | (!A & !CI) | (!B & !CI)";\n      max_capacitance : 40;\n')
    for rel, (whens, sense) in FA_CON.items():
        for w in whens:
            con += _timing(rel, sense, w)
        con += _timing(rel, sense)
    con += "    }\n"
    sn = ('    pin (SN) {\n      direction : output;\n'
          '      function : "(A & B & !CI) | (A & !B & CI) | (!A & B & CI) | (!A & !B & !CI)";\n'
          '      max_capacitance : 40;\n')
    for rel, states in FA_SN.items():
        for w, sense in states:
            sn += _timing(rel, sense, w, d0=20.0)
        sn += _timing(rel, "non_unate", d0=20.0)
    if from_output:
        sn += _timing("CON", "negative_unate", "A & B & !CI", ttype="combinational_fall",
                      tables=("cell_fall", "fall_transition"))
    sn += "    }\n"
    return f"  cell (FAx1_ASAP7_75t_R) {{\n    area : 0.2;\n{pins}{con}{sn}  }}\n"


def with_fax1(tmp_path, name="with_fax1.lib", **kw):
    """The made-up three-cell library with the made-up FAx1 added."""
    text = LIB.read_text()
    k = text.rindex("}")
    p = tmp_path / name
    p.write_text(text[:k] + fax1_cell(**kw) + "}\n")
    return p


def test_when_arcs_sdf_cond_and_two_outputs_read_clean(tmp_path):
    passed, items, _ = sta_read.check([with_fax1(tmp_path)])
    assert passed, items
    assert items[0]["cells"] == 4 and items[0]["value"] == 0


def test_arc_from_an_output_pin_warns_and_fails_naming_it(tmp_path):
    passed, items, _ = sta_read.check([with_fax1(tmp_path, from_output=True)])
    assert not passed
    assert items[0]["problems"] and all("timing group from output port" in p
                                        for p in items[0]["problems"])
    assert "Warning 1212: <path> line" in items[0]["verdict"]


@pytest.mark.parametrize("old,new,msg", [
    ('when : "B & !CI";', 'when : "B & & CI";', "when syntax error"),
    ('when : "B & !CI";', 'when : "B & !CJ";', "when references unknown port CJ"),
    ('timing_sense : non_unate;', 'timing_sense : nonunate;', "unknown timing_sense nonunate"),
])
def test_garbled_when_arc_fails_naming_the_message(tmp_path, old, new, msg):
    text = with_fax1(tmp_path).read_text()
    assert old in text
    p = tmp_path / "garbled.lib"
    p.write_text(text.replace(old, new, 1))
    passed, items, _ = sta_read.check([p])
    assert not passed and any(msg in x for x in items[0]["problems"]), items[0]["problems"]


def test_any_other_line_while_reading_a_liberty_file_fails(monkeypatch, tmp_path):
    """A clean read prints nothing: a line without the words warning or error fails as well."""
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "sta").write_text("#!/bin/sh\necho 'ICMIL BEGIN liberty 0'\necho 'note: odd group'\n"
                              "echo 'ICMIL END liberty 0 cells 3'\necho 'ICMIL DONE'\n")
    (fake / "sta").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    passed, items, _ = sta_read.check([LIB])
    assert not passed
    assert items[0]["problems"] == ["note: odd group"]
    assert "1 other output line(s) (a clean read prints none): note: odd group" in items[0]["verdict"]


@pytest.mark.parametrize("kind", ["extracted", "plain"])
def test_built_libraries_read_with_no_message(fresh_libs, build, kind):
    """The product's TT library (every cell of the default list, `when` and default arcs) per
    corner, and the libraries of every corner in one session."""
    r = cli("--liberty", fresh_libs["TT", kind], "--corner", "TT", "--netlist", kind, spef=True)
    doc = json.loads((build / "gates" / f"sta_read_TT_{kind}.json").read_text())
    assert r.returncode == 0 and doc["passed"] is True and doc["figure"] == 0, doc["summary"]
    assert {i["design"] for i in doc["items"] if i["kind"] == "spef"} == {
        d.name for d in dcalc.spef_designs()}
    r = cli("--corner", "ALL", "--corners", *CORNERS, "--netlist", kind,
            "--liberty", *[fresh_libs[c, kind] for c in CORNERS], spef=True)
    doc = json.loads((build / "gates" / f"sta_read_ALL_{kind}.json").read_text())
    assert r.returncode == 0 and doc["passed"] is True and doc["figure"] == 0, doc["summary"]


# ---------------------------------------------------------------------------- SPEF

from test_calc import FIRST_LIST, synthetic_library  # noqa: E402

SPEF_SMALL = CASES / "spef_small.spef"
SIX = ("NAND2xp5_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_SL", "XOR2xp5_ASAP7_75t_R", "FAx1_ASAP7_75t_R",
       "INVx8_ASAP7_75t_R", "BUFx4_ASAP7_75t_SL")


def synthetic_corner_libs(tmp_path, cells=tuple(FIRST_LIST), comment=False):
    """The made-up libraries of every corner (tests/test_calc.py synthetic_library: the cells of
    the first list, with their real names), one per corner."""
    out = []
    for c in CORNERS:
        p = tmp_path / f"syn_{c}.lib"
        p.write_text(synthetic_library(cells, corner=c, name=f"syn_{c}", cell_list_comment=comment))
        out.append(p)
    return out


def spef_items(doc):
    return [i for i in doc["items"] if i["kind"] in ("spef_netlist", "spef", "spef_annotation")]


def test_every_committed_spef_reads_per_corner_and_in_one_session(build, tmp_path):
    """Every tests/cases/*.spef with its netlist: per corner (read_spef) and in the session over
    every corner (read_spef -corner, once per corner): no line while reading, and
    report_parasitic_annotation's counts read."""
    libs = synthetic_corner_libs(tmp_path)
    names = {d.name for d in dcalc.spef_designs()}
    assert {"spef_small", "block_dp4"} <= names
    for c, lib in zip(CORNERS, libs):
        r = cli("--liberty", lib, "--corner", c, "--netlist", "plain", spef=True)
        doc = json.loads((build / "gates" / f"sta_read_{c}_plain.json").read_text())
        assert r.returncode == 0 and doc["passed"], doc["summary"]
        assert {i["design"] for i in spef_items(doc)} == names and len(spef_items(doc)) == 3 * len(names)
        ann = {i["design"]: i["unannotated"] for i in spef_items(doc) if i["kind"] == "spef_annotation"}
        assert ann["spef_small"] == {"unannotated": 0, "partially unannotated": 0}
        assert ann["block_dp4"] == {"unannotated": 0, "partially unannotated": 0}
        assert doc["listed"] == []
    r = cli("--corner", "ALL", "--corners", *CORNERS, "--netlist", "plain", "--liberty", *libs,
            spef=True)
    doc = json.loads((build / "gates" / "sta_read_ALL_plain.json").read_text())
    assert r.returncode == 0 and doc["passed"], doc["summary"]
    assert "read_spef -corner for each corner" in doc["summary"]
    assert all(i["corners"] == list(CORNERS) for i in spef_items(doc))
    log = (build / "gates" / "sta_read_ALL_plain" / "sta_read.log").read_text()
    assert log.count("ICMIL BEGIN spef ") == len(names)


def _spef_copy(tmp_path, name, old=None, new=None):
    """spef_small.spef (one line replaced) and its netlist, under a stem of their own."""
    text = SPEF_SMALL.read_text()
    if old is not None:
        assert old in text, old
        text = text.replace(old, new, 1)
    (tmp_path / f"{name}.v").write_text((CASES / "spef_small.v").read_text())
    p = tmp_path / f"{name}.spef"
    p.write_text(text)
    return p


@pytest.mark.parametrize("old, new, word", [
    ("*9 n2\n", "*9 n2x\n", "net n2x not found"),                     # a net the netlist lacks
    ("*4 d[0]\n", "*4 d\\[0\\]\n", "not found"),                     # escaped bus bit: measured
    ("*T_UNIT 1 NS", "*T_UNIT 1 MS", "unknown units"),
    ("1 *22:Y *9:1 80.0", "1 *22:Y *10:1 80.0", "not connected to net"),  # a node of another net
])
def test_a_spef_that_makes_opensta_warn_fails(build, tmp_path, old, new, word):
    """A SPEF line OpenSTA warns about fails the SPEF's item, naming the message. An escaped bus
    bit (d\\[0\\], as some extractors write escaped names) is such a line: OpenSTA 3.1.0 finds no net
    d\\[0\\] in a netlist whose port d is a vector (measured)."""
    lib = synthetic_corner_libs(tmp_path)[0]
    sp = _spef_copy(tmp_path, "bad", old, new)
    r = cli("--liberty", lib, "--corner", "TT", "--netlist", "plain", "--spef", sp)
    doc = json.loads((build / "gates" / "sta_read_TT_plain.json").read_text())
    assert r.returncode == 1 and not doc["passed"]
    bad = [i for i in failing(doc["items"]) if i["kind"] == "spef"]
    assert len(bad) == 1 and any(word in p for p in bad[0]["problems"]), bad
    assert "<path>" in bad[0]["verdict"] and str(tmp_path) not in bad[0]["verdict"]


def test_the_clean_copy_passes_and_a_partial_spef_is_recorded_not_failed(build, tmp_path):
    """The same copy unchanged passes; with a net's section taken out it still reads with no
    message, and report_parasitic_annotation's unannotated driver is recorded in its item."""
    lib = synthetic_corner_libs(tmp_path)[0]
    r = cli("--liberty", lib, "--corner", "TT", "--netlist", "plain", "--spef",
            _spef_copy(tmp_path, "clean"))
    assert r.returncode == 0, r.stdout
    text = SPEF_SMALL.read_text()
    start = text.index("*D_NET *14 ")
    end = text.index("*END", start) + len("*END")
    (tmp_path / "partial.v").write_text((CASES / "spef_small.v").read_text())
    (tmp_path / "partial.spef").write_text(text[:start] + text[end:])
    r = cli("--liberty", lib, "--corner", "TT", "--netlist", "plain", "--spef",
            tmp_path / "partial.spef")
    doc = json.loads((build / "gates" / "sta_read_TT_plain.json").read_text())
    assert r.returncode == 0 and doc["passed"], doc["summary"]
    ann = [i for i in doc["items"] if i["kind"] == "spef_annotation"][0]
    assert ann["unannotated"] == {"unannotated": 1, "partially unannotated": 0}
    assert ann["unannotated_drivers"] == ["u6/Y"]
    assert "partial: 1 driver(s) without parasitics" in doc["summary"]


def test_a_spef_whose_cells_the_library_lacks(build, tmp_path):
    """A library of the six CI-sample cells whose header names its list: spef_small (the six)
    is read, block_dp4 (MAJI, NOR3, OR2 too) is listed, not read; the same library without the
    header comment (built for the Makefile's default list) fails block_dp4; given with --spef it
    fails as well."""
    six = tmp_path / "six.lib"
    six.write_text(synthetic_library(SIX, name="six", cell_list_comment=True))
    r = cli("--liberty", six, "--corner", "TT", "--netlist", "plain", spef=True)
    doc = json.loads((build / "gates" / "sta_read_TT_plain.json").read_text())
    assert r.returncode == 0 and doc["passed"], doc["summary"]
    assert "spef_small" in {i["design"] for i in spef_items(doc)}
    assert "block_dp4" not in {i["design"] for i in spef_items(doc)}
    assert [x["name"] for x in doc["listed"]] == ["block_dp4 SPEF not read at this corner"]
    assert "MAJIxp5_ASAP7_75t_L" in doc["listed"][0]["why"]
    plain6 = tmp_path / "plain6.lib"
    plain6.write_text(synthetic_library(SIX, name="plain6"))
    r = cli("--liberty", plain6, "--corner", "TT", "--netlist", "plain", spef=True)
    doc = json.loads((build / "gates" / "sta_read_TT_plain.json").read_text())
    assert r.returncode == 1 and [i["design"] for i in failing(doc["items"])] == ["block_dp4"]
    r = cli("--liberty", six, "--corner", "TT", "--netlist", "plain", "--spef",
            CASES / "block_dp4.spef")
    assert r.returncode == 1


def test_spef_options_conflict(build, tmp_path):
    r = cli("--liberty", LIB, "--corner", "TT", "--netlist", "plain", "--spef", SPEF_SMALL,
            "--no-spef")
    assert r.returncode == 1 and "--no-spef" in r.stdout
