"""Characteriser: bad input gets a clear error and leaves no library that looks complete; the
result parser turns each measured point into the right table and fails on any unmeasured,
unsettled or inconsistent point; the cache starts no ngspice when nothing changed."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from icmil import IcmilError, characterise as ch, netlist, spec

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
INV = "INVx8_ASAP7_75t_R"
NAND = "NAND2xp5_ASAP7_75t_R"


def run_char(*args, env=None, cwd=REPO):
    e = dict(os.environ, **(env or {}))
    return subprocess.run([sys.executable, "-m", "icmil.characterise", *args], cwd=cwd,
                          capture_output=True, text=True, env=e)


@pytest.mark.parametrize("cell", ["FOOBARx1_ASAP7_75t_R", "NAND2xp5", "NAND2xp5_ASAP7_75t_Q"])
def test_unknown_cell_is_a_clear_error(cell, tmp_path):
    r = run_char("--cell", cell, env={"ICMIL_BUILD": str(tmp_path)})
    assert r.returncode != 0 and "unknown cell" in r.stderr
    assert not list(tmp_path.rglob("*.json"))


def test_corner_not_in_specification(tmp_path):
    r = run_char("--cell", INV, "--corner", "XX", env={"ICMIL_BUILD": str(tmp_path)})
    assert r.returncode != 0 and "not in the Icmil specification" in r.stderr


def test_wrong_kit_name(tmp_path):
    wrong = spec.load()["kit"]["wrong_kit_name_for_tests"]
    r = run_char("--cell", INV, "--kit", wrong, env={"ICMIL_BUILD": str(tmp_path)})
    assert r.returncode != 0 and f"unknown kit '{wrong}'" in r.stderr


def test_missing_pdk_root(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    env["ICMIL_BUILD"] = str(tmp_path)
    r = subprocess.run([sys.executable, "-m", "icmil.characterise", "--cell", INV], cwd=REPO,
                       capture_output=True, text=True, env=env)
    assert r.returncode != 0 and "$PDK_ROOT is not set" in r.stderr


def test_missing_shipped_liberty(tmp_path):
    r = run_char("--cell", INV, env={"ICMIL_BUILD": str(tmp_path), "FLOW_HOME": str(tmp_path / "noflow")})
    assert r.returncode != 0 and "shipped Liberty folder not found" in r.stderr


def test_netlist_that_does_not_parse():
    with pytest.raises(IcmilError, match="does not parse|has no .ends"):
        netlist.cell_netlist(NAND, "plain", path=CASES / "bad_netlist.cdl")


def _fake_pdk(tmp_path):
    """A $PDK_ROOT whose asap7 has the real models and a garbled R netlist."""
    real = Path(os.environ["PDK_ROOT"]) / "asap7"
    root = tmp_path / "pdk"
    (root / "asap7" / "netlist").mkdir(parents=True)
    (root / "asap7" / "models").symlink_to(real / "models")
    for f in (real / "netlist").iterdir():
        (root / "asap7" / "netlist" / f.name).symlink_to(f)
    bad = root / "asap7" / "netlist" / "asap7sc7p5t_28_R.cdl"
    bad.unlink()
    shutil.copy(CASES / "bad_netlist.cdl", bad)
    return root


def test_garbled_kit_netlist_fails_the_cell(tmp_path):
    r = run_char("--cell", NAND, "--netlist", "plain",
                 env={"ICMIL_BUILD": str(tmp_path / "b"), "PDK_ROOT": str(_fake_pdk(tmp_path))})
    assert r.returncode != 0 and NAND in r.stderr
    assert ("does not parse" in r.stderr) or ("no .ends" in r.stderr)


def test_ngspice_missing(tmp_path):
    r = run_char("--cell", INV, "--netlist", "plain",
                 env={"ICMIL_BUILD": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert r.returncode != 0 and "ngspice not found" in r.stderr


def _fake_ngspice(tmp_path, body):
    d = tmp_path / "bin"
    d.mkdir()
    f = d / "ngspice"
    f.write_text("#!/bin/sh\nif [ \"$1\" = -v ]; then echo '** ngspice-45 : fake'; exit 0; fi\n" + body)
    f.chmod(0o755)
    return str(d) + ":" + os.environ["PATH"]


def test_ngspice_failing_names_cell_deck_and_message(tmp_path):
    path = _fake_ngspice(tmp_path, "echo 'Error: timestep too small; trouble with node y'\nexit 1\n")
    r = run_char("--cell", INV, "--netlist", "plain", "--no-cache",
                 env={"ICMIL_BUILD": str(tmp_path / "b"), "PATH": path})
    assert r.returncode != 0
    assert INV in r.stderr and "deck.sp" in r.stderr and "timestep too small" in r.stderr
    assert not list((tmp_path / "b").rglob("*.json"))


def test_failed_cell_leaves_no_merged_library(tmp_path):
    b = tmp_path / "b"
    (b).mkdir()
    lib = b / "icmil_TT_plain.lib"
    lib.write_text("library (stale) { }\n")
    r = subprocess.run(["make", "-s", "lib", "NETLIST=plain", f"B={b}", f"PY={sys.executable}",
                        f"CELLS={INV} FOOBARx1_ASAP7_75t_R"], cwd=REPO, capture_output=True, text=True)
    assert r.returncode != 0 and "unknown cell" in r.stderr
    assert not lib.exists()


# ---- the result parser, on made-up ngspice output of a one-input cell on a 2x2 grid ----------
META = dict(cell="TESTINV", kind="plain", corner="TT", vdd=0.7, inputs=["A"], output="Y",
            thresholds=dict(input=0.5, output=0.5, lower=0.1, upper=0.9, derate=1.0),
            grid=dict(index_1=[10.0, 20.0], index_2=[1.0, 2.0]))


def _out(points, cap=True, dc=True, end=True):
    L = ["ICMIL_BEGIN"]
    if dc:
        L += ["ICMIL_DC index=0 A=0 Y=0.7", "ICMIL_DC index=1 A=1 Y=1e-7"]
    L.append("ICMIL_SWITCH pin=A state=-")
    L += points
    if cap:
        L.append("ICMIL_CAPSW pin=A state=- sl=20e-12 cl=2e-15 q_r=-5.6e-16 q_f=2.8e-16 "
                 "y0=0.7 y1=0 y2=0.7")
    if end:
        L.append("ICMIL_END")
    return "\n".join(L)


def _pt(sl, cl, d_r, d_f, s_r, s_f, **over):
    """Input rises at 100 ps (output falls), falls at 1000 ps (output rises)."""
    v = dict(q_r="-5.6e-16", q_f="2.8e-16", y0="0.7", y1="0", y2="0.7",
             ti_r=100e-12, to_r=(100 + d_r) * 1e-12,
             tu_r=(100 + d_r - s_r / 2) * 1e-12, tl_r=(100 + d_r + s_r / 2) * 1e-12,
             ti_f=1000e-12, to_f=(1000 + d_f) * 1e-12,
             tl_f=(1000 + d_f - s_f / 2) * 1e-12, tu_f=(1000 + d_f + s_f / 2) * 1e-12)
    v.update(over)
    return f"ICMIL_TR pin=A state=- sl={sl}e-12 cl={cl}e-15 " + " ".join(f"{k}={x}" for k, x in v.items())


def _grid(**over):
    pts = []
    for a, sl in enumerate((10, 20)):
        for b, cl in enumerate((1, 2)):
            pts.append(_pt(sl, cl, 10 + a + 10 * b, 20 + a + 10 * b, 30 + a, 40 + b,
                           **(over if (a, b) == (1, 1) else {})))
    return pts


def test_parser_puts_each_edge_in_its_table():
    fn, tt, caps, arcs = ch.parse_results(_out(_grid()), META, "deck.sp")
    assert fn == "!A" and tt == {0: 1, 1: 0}
    (arc,) = arcs
    assert arc["timing_sense"] == "negative_unate"
    # rising input -> output falls: cell_fall holds d_r, fall_transition s_r
    assert arc["cell_fall"] == [[10, 20], [11, 21]]
    assert arc["cell_rise"] == [[20, 30], [21, 31]]
    assert arc["fall_transition"] == [[30, 30], [31, 31]]
    assert arc["rise_transition"] == [[40, 41], [40, 41]]
    (cr,) = caps["A"]["rise"]
    assert cr["C_fF"] == pytest.approx(5.6e-16 / 0.56 * 1e15)
    assert caps["A"]["fall"][0]["C_fF"] == pytest.approx(2.8e-16 / 0.56 * 1e15)


@pytest.mark.parametrize("over,msg", [
    ({"to_r": ""}, "no value for to_r"),
    ({"y1": "0.2"}, "not settled"),
    ({"y2": "0.3"}, "not settled"),
    ({"q_r": "1e-16"}, "non-positive input charge"),
    ({"tl_r": "1e-10", "tu_r": "2e-10"}, "wrong order"),
])
def test_parser_fails_on_a_bad_point(over, msg):
    with pytest.raises(IcmilError, match=msg):
        ch.parse_results(_out(_grid(**over)), META, "deck.sp")


def test_parser_fails_on_missing_point_truncated_run_or_missing_truth_table():
    with pytest.raises(IcmilError, match="unmeasured points"):
        ch.parse_results(_out(_grid()[:-1]), META, "deck.sp")
    with pytest.raises(IcmilError, match="did not run to its end"):
        ch.parse_results(_out(_grid(), end=False), META, "deck.sp")
    with pytest.raises(IcmilError, match="truth table incomplete"):
        ch.parse_results(_out(_grid(), dc=False), META, "deck.sp")
    with pytest.raises(IcmilError, match="unparsed"):
        ch.parse_results(_out(_grid()) .replace("ICMIL_END", "ICMIL_END junk"), META, "deck.sp")


def test_cache_key_covers_netlist_and_deck():
    k = ch.cache_key("deck", "netlist", "TT")
    assert k != ch.cache_key("deck", "netlist2", "TT")
    assert k != ch.cache_key("deck2", "netlist", "TT")
    assert k == ch.cache_key("deck", "netlist", "TT")


def test_second_run_starts_no_ngspice(tmp_path):
    env = {"ICMIL_BUILD": str(tmp_path)}
    r1 = run_char("--cell", INV, "--netlist", "plain", env=env)
    assert r1.returncode == 0, r1.stderr
    first = json.loads((tmp_path / "TT" / "plain" / f"{INV}.json").read_text())
    # a second run with nothing changed: no ngspice (a PATH without it proves none was started)
    real = shutil.which("ngspice")
    d = tmp_path / "bin2"
    d.mkdir()
    (d / "ngspice").write_text(f"#!/bin/sh\nif [ \"$1\" = -v ]; then exec {real} -v; fi\n"
                               "echo 'fake ngspice started'; exit 3\n")
    (d / "ngspice").chmod(0o755)
    env2 = dict(env, PATH=f"{d}:{os.environ['PATH']}")
    r2 = run_char("--cell", INV, "--netlist", "plain", env=env2)
    assert r2.returncode == 0, r2.stderr
    second = json.loads((tmp_path / "TT" / "plain" / f"{INV}.json").read_text())
    assert first["ran_ngspice"] is True and second["ran_ngspice"] is False
    assert first["arcs"] == second["arcs"] and first["caps"] == second["caps"]


def test_pin_directions_from_the_schematic():
    assert ch.pin_directions(NAND) == (["A", "B"], ["Y"])
    assert ch.pin_directions("OR2x2_ASAP7_75t_R") == (["A", "B"], ["Y"])


def test_extracted_netlist_is_ready_for_ngspice():
    nl = netlist.cell_netlist(NAND, "extracted")
    assert nl.ports == ["VSS", "VDD", "A", "B", "Y"]
    assert "$" not in nl.text and " W=" not in nl.text.upper().replace("$W", "")
    assert all(d[0].startswith("N") for d in nl.devices)
    assert "PM_NAND2xp5_ASAP7_75t_R%A" in nl.text
