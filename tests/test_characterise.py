"""Characteriser: bad input gets a clear error and writes no result (a failed `make lib` keeps the
last library: tests/test_make.py); the deck runs each pin-capacitance edge on its own; the
result parser turns each measured point into the right table and each pin-capacitance run into
its value (Icmil specification, [pin_capacitance]), and fails on any missing, unsettled or
inconsistent run; units other than ps and fF are refused; the cache starts no ngspice when
nothing changed."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from icmil import cellmodel, IcmilError, characterise as ch, liberty_io, libwrite, netlist, spec
from icmil import ngspice as ngspice_mod

import fake_tools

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


# The message each fake ngspice (tests/fake_tools.py) leaves on the characterisation's stderr, with
# the hang guard set to 1 s through icmil.ngspice.HANG_GUARD_S (and VERSION_TIMEOUT_S for -v).
FAKE_MESSAGES = {
    "hang": r"ngspice did not finish \S+/deck\.sp within the hang guard of 1 s",
    "crash": r"ngspice failed on \S+/deck\.sp \(exit -11; it was killed by signal 11 \(SIGSEGV\): "
             r"it crashed\): \(no output\)",
    "silent": r"ngspice printed nothing on \S+/deck\.sp and exited 0: the deck's results are read "
              r"from its output, so there is none",
}
FAKE_VERSION_MESSAGES = {
    "hang": r"ngspice -v did not finish within 1 s",
    "crash": r"ngspice -v was killed by signal 11 \(SIGSEGV\): it crashed: \(no output\)",
    "silent": r"ngspice -v gave no version: '' ''",
}


@pytest.fixture
def fresh_version():
    """ngspice's version is read once per process (lru_cache): read afresh here and after."""
    ngspice_mod.version.cache_clear()
    yield
    ngspice_mod.version.cache_clear()


@pytest.mark.parametrize("where", ["deck", "version"])
@pytest.mark.parametrize("mode", fake_tools.MODES)
def test_fake_ngspice_fails_the_cell_with_its_message(tmp_path, monkeypatch, capsys, fresh_version,
                                                      mode, where):
    """A fake ngspice that hangs past the hang guard, crashes or prints nothing, on the deck run
    or on `ngspice -v`: the characterisation of the cell fails (exit 1, no result written), its
    message naming the cell and what ngspice did."""
    monkeypatch.setattr(ngspice_mod, "HANG_GUARD_S", fake_tools.SHORT_TIMEOUT_S)
    monkeypatch.setattr(ngspice_mod, "VERSION_TIMEOUT_S", fake_tools.SHORT_TIMEOUT_S)
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path / "b"))
    fake = (fake_tools.fake_tool(tmp_path, "ngspice", mode) if where == "deck" else
            fake_tools.fake_tool(tmp_path, "ngspice", "silent", version_mode=mode))
    fake_tools.put_first_on_path(monkeypatch, fake)
    out = tmp_path / "b" / "TT" / "plain" / f"{INV}.json"
    assert ch.main(["--cell", INV, "--netlist", "plain", "--no-cache", "--out", str(out)]) == 1
    err = capsys.readouterr().err
    assert err.startswith(f"icmil characterise: {INV} TT plain: ")
    want = FAKE_MESSAGES[mode] if where == "deck" else FAKE_VERSION_MESSAGES[mode]
    assert re.search(want, err), err
    assert not out.exists() and not list((tmp_path / "b").rglob("*.json"))


# ---- the result parser, on made-up ngspice output of a one-input cell on a 2x2 grid ----------
GRID = dict(index_1=[10.0, 20.0], index_2=[1.0, 2.0])
META = dict(cell="TESTINV", kind="plain", corner="TT", vdd=0.7, inputs=["A"], outputs=["Y"],
            thresholds=dict(input=0.5, output=0.5, lower=0.1, upper=0.9, derate=1.0),
            grid=GRID, pincap=ch.pincap_condition(GRID))
SLEWS = META["pincap"]["miller_slews_ps"]          # 10, sqrt(10 * 20), 20 ps
DQ = 0.8 * 0.7                                      # (upper - lower) * VDD


def cap(kind, edge, sl, c_fF, y0, y1, pin="A", state="-", cl=1.0, more=""):
    """One pin-capacitance record; c_fF is turned into the charge ngspice would integrate; y0 and
    y1 are output Y's levels (more: other outputs' levels, " y0_Z=.. y1_Z=..")."""
    q = (-c_fF if edge == "rise" else c_fF) * DQ * 1e-15
    return (f"ICMIL_CAP kind={kind} pin={pin} state={state} edge={edge} sl={sl:.6g}e-12 "
            f"cl={cl:g}e-15 q={q:.6g} y0_Y={y0} y1_Y={y1}{more}")


# inverter: rising input from Y=0.7 to 0, falling input from 0 to 0.7; value per slew index
INV_SW = {"rise": [0.80, 1.00, 1.05], "fall": [0.45, 0.50, 0.55]}
INV_SRC = {"rise": [0.50, 0.51, 0.52], "fall": [0.20, 0.21, 0.22]}


def _inv_caps(skip=None, over=None):
    L = []
    for k, sl in enumerate(SLEWS):
        for edge, (y0, y1) in (("rise", ("0.7", "0")), ("fall", ("0", "0.7"))):
            for kind, vals, yend in (("switching", INV_SW, y1), ("source", INV_SRC, y0)):
                key = (kind, edge, k)
                if key == skip:
                    continue
                args = dict(kind=kind, edge=edge, sl=sl, c_fF=vals[edge][k], y0=y0, y1=yend)
                args.update((over or {}).get(key, {}))
                L.append(cap(**args))
    return L


def _out(points, caps=None, dc=True, end=True):
    L = ["ICMIL_BEGIN"]
    if dc:
        L += ["ICMIL_DC index=0 A=0 Y=0.7", "ICMIL_DC index=1 A=1 Y=1e-7"]
    L.append("ICMIL_SWITCH pin=A state=-")
    L += points
    L += _inv_caps() if caps is None else caps
    if end:
        L.append("ICMIL_END")
    return "\n".join(L)


def _pt(sl, cl, d_r, d_f, s_r, s_f, pin="A", state="-", out="Y", **over):
    """Input rises at 100 ps (output falls), falls at 1000 ps (output rises)."""
    v = dict(y0="0.7", y1="0", y2="0.7",
             ti_r=100e-12, to_r=(100 + d_r) * 1e-12,
             tu_r=(100 + d_r - s_r / 2) * 1e-12, tl_r=(100 + d_r + s_r / 2) * 1e-12,
             ti_f=1000e-12, to_f=(1000 + d_f) * 1e-12,
             tl_f=(1000 + d_f - s_f / 2) * 1e-12, tu_f=(1000 + d_f + s_f / 2) * 1e-12)
    v.update(over)
    return (f"ICMIL_TR pin={pin} state={state} out={out} sl={sl}e-12 cl={cl}e-15 "
            + " ".join(f"{k}={x}" for k, x in v.items()))


def _grid(pin="A", state="-", **over):
    pts = []
    for a, sl in enumerate((10, 20)):
        for b, cl in enumerate((1, 2)):
            pts.append(_pt(sl, cl, 10 + a + 10 * b, 20 + a + 10 * b, 30 + a, 40 + b, pin=pin, state=state,
                           **(over if (a, b) == (1, 1) else {})))
    return pts


def test_pincap_condition_is_geometric_middle_and_smallest_load():
    kit_grid = dict(index_1=[5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0],
                    index_2=[0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04])
    c = ch.pincap_condition(kit_grid)
    assert c["slew_ps"] == 40.0 and c["load_fF"] == 0.36 and c["miller_slews_ps"] == [5.0, 40.0, 320.0]
    # not a grid value: used as computed; an unsorted index_2: its smallest entry
    c = ch.pincap_condition(dict(index_1=[8.0, 2.0, 4.5], index_2=[3.0, 0.5, 1.0]))
    assert c["slew_ps"] == 4.0 and c["load_fF"] == 0.5 and c["miller_slews_ps"] == [2.0, 4.0, 8.0]
    assert ch.pincap_condition(dict(index_1=[5.0, 7.0], index_2=[1.0]))["slew_ps"] == pytest.approx(35 ** 0.5, rel=1e-6)
    with pytest.raises(IcmilError, match="positive"):
        ch.pincap_condition(dict(index_1=[0.0, 5.0], index_2=[1.0]))


def test_parser_puts_each_edge_in_its_table():
    model, tts, caps, miller = ch.parse_results(_out(_grid()), META, "deck.sp")
    assert model.functions == {"Y": "!A"} and tts == {"Y": {0: 1, 1: 0}}
    (arc,) = model.arcs
    assert arc.key == cellmodel.ArcKey("Y", "A", None, "negative_unate")
    # rising input -> output falls: cell_fall holds d_r, fall_transition s_r
    assert arc.tables["cell_fall"].as_lists() == [[10, 20], [11, 21]]
    assert arc.tables["cell_rise"].as_lists() == [[20, 30], [21, 31]]
    assert arc.tables["fall_transition"].as_lists() == [[30, 30], [31, 31]]
    assert arc.tables["rise_transition"].as_lists() == [[40, 41], [40, 41]]


def test_parser_caps_at_the_condition_slew_with_the_source_run():
    _, _, caps, miller = ch.parse_results(_out(_grid()), META, "deck.sp")
    mid = META["pincap"]["slew_ps"]
    for edge in ("rise", "fall"):
        got = {m["kind"]: m for m in caps["A"][edge]}
        assert set(got) == {"switching", "source"} and len(caps["A"][edge]) == 2
        assert got["switching"]["C_fF"] == pytest.approx(INV_SW[edge][1], rel=1e-5)
        assert got["source"]["C_fF"] == pytest.approx(INV_SRC[edge][1], rel=1e-5)
        assert all(m["slew_ps"] == mid and m["load_fF"] == 1.0 and m["state"] == "-" for m in got.values())
    # Miller part per slew: switching - source (no side state holds an inverter's output)
    assert len(miller) == 6
    for m in miller:
        k = SLEWS.index(m["slew_ps"])
        assert m["C_fF"] == pytest.approx(INV_SW[m["edge"]][k], rel=1e-5)
        assert m["held_fF"] == pytest.approx(INV_SRC[m["edge"]][k], rel=1e-5)
        assert m["miller_fF"] == pytest.approx(INV_SW[m["edge"]][k] - INV_SRC[m["edge"]][k], rel=1e-4)
        assert m["held_by"] == "source (Y held at the starting level by a voltage source through 0.1 ohm)" and m["state"] == "-"


@pytest.mark.parametrize("over,msg", [
    ({"to_r": ""}, "no value for to_r"),
    ({"y1": "0.2"}, "not settled"),
    ({"y2": "0.3"}, "not settled"),
    ({"y1": "0.7"}, "output held where the truth table says it switches"),
    ({"tl_r": "1e-10", "tu_r": "2e-10"}, "wrong order"),
])
def test_parser_fails_on_a_bad_timing_point(over, msg):
    with pytest.raises(IcmilError, match=msg):
        ch.parse_results(_out(_grid(**over)), META, "deck.sp")


@pytest.mark.parametrize("key,over,msg", [
    (("switching", "rise", 1), {"c_fF": -0.1}, "pin-capacitance run \\(switching\\), pin A, side -, input rise.*non-positive input charge"),
    (("source", "fall", 2), {"c_fF": 0.0}, "source.*input fall.*non-positive input charge"),
    (("switching", "fall", 0), {"y1": "0.3"}, "input fall.*output Y not settled at the end"),
    (("switching", "rise", 1), {"y0": "0.35"}, "input rise.*output Y not settled before the input edge"),
    (("switching", "rise", 1), {"y1": "0.7"}, "switching.*input rise.*where the truth table says 0 V"),
    (("source", "rise", 1), {"y1": "0"}, "source.*input rise.*where the truth table says 0.7 V"),
    (("source", "fall", 1), {"y1": "0.00071"}, "source.*input fall.*output Y moved 0.71 mV with the hold source on it \\(at most 0.7 mV\\)"),
    (("switching", "rise", 1), {"kind": "holding"}, "a holding run where the truth table says the outputs switch"),
    (("switching", "rise", 1), {"sl": 30.0}, "slew 30 ps is none of the condition's"),
    (("switching", "rise", 1), {"cl": 2.0}, "load 2 fF is not the condition's 1.0 fF"),
    (("switching", "rise", 1), {"state": "B=1"}, "does not set exactly the other inputs"),
])
def test_parser_fails_on_a_bad_pin_capacitance_run(key, over, msg):
    with pytest.raises(IcmilError, match=msg):
        ch.parse_results(_out(_grid(), caps=_inv_caps(over={key: over})), META, "deck.sp")


def test_source_run_output_moving_just_under_the_hold_tolerance_passes():
    caps = _inv_caps(over={("source", "fall", 1): {"y1": "0.00069"}, ("source", "rise", 1): {"y1": "0.69931"}})
    _, _, got, _ = ch.parse_results(_out(_grid(), caps=caps), META, "deck.sp")
    assert {m["kind"] for m in got["A"]["fall"]} == {"switching", "source"}


def test_parser_fails_on_a_missing_or_repeated_pin_capacitance_run():
    with pytest.raises(IcmilError, match=r"runs missing \[\('A', 'fall', '-', 'source', 20\.0\)\]"):
        ch.parse_results(_out(_grid(), caps=_inv_caps(skip=("source", "fall", 2))), META, "deck.sp")
    with pytest.raises(IcmilError, match=r"runs missing \[\('A', 'rise', '-', 'switching', 14\.142"):
        ch.parse_results(_out(_grid(), caps=_inv_caps(skip=("switching", "rise", 1))), META, "deck.sp")
    caps = _inv_caps()
    failed = [re.sub(r" q=\S+", " q=", caps[3])] + caps[:3] + caps[4:]      # a run whose transient failed
    with pytest.raises(IcmilError, match="pin-capacitance run \\(source\\), pin A, side -, input fall.*no value for q"):
        ch.parse_results(_out(_grid(), caps=failed), META, "deck.sp")
    with pytest.raises(IcmilError, match="measured twice"):
        ch.parse_results(_out(_grid(), caps=caps + caps[:1]), META, "deck.sp")


def test_parser_fails_on_missing_point_truncated_run_or_missing_truth_table():
    with pytest.raises(IcmilError, match="unmeasured points"):
        ch.parse_results(_out(_grid()[:-1]), META, "deck.sp")
    with pytest.raises(IcmilError, match="did not run to its end"):
        ch.parse_results(_out(_grid(), end=False), META, "deck.sp")
    with pytest.raises(IcmilError, match="truth table of Y incomplete"):
        ch.parse_results(_out(_grid(), dc=False), META, "deck.sp")
    with pytest.raises(IcmilError, match="unparsed"):
        ch.parse_results(_out(_grid()) .replace("ICMIL_END", "ICMIL_END junk"), META, "deck.sp")


# ---- a two-input NAND: holding states, no source runs ------------------------------------------
META2 = dict(META, cell="TESTNAND", inputs=["A", "B"])
NAND_TT = {0: 1, 1: 1, 2: 1, 3: 0}        # row = 2 * A + B


def _nand_out(extra=(), values=None):
    """values: {(pin, edge, kind): [C per slew]}"""
    values = values or {}
    L = ["ICMIL_BEGIN"] + [f"ICMIL_DC index={i} A={i >> 1} B={i & 1} Y={0.7 * v}" for i, v in NAND_TT.items()]
    L += _grid("A", "B=1") + _grid("B", "A=1")
    for pin, other in (("A", "B"), ("B", "A")):
        for k, sl in enumerate(SLEWS):
            for edge in ("rise", "fall"):
                sw_y = ("0.7", "0") if edge == "rise" else ("0", "0.7")
                for kind, state, (y0, y1) in (("switching", f"{other}=1", sw_y), ("holding", f"{other}=0", ("0.7", "0.7"))):
                    c = values.get((pin, edge, kind), [0.4 if kind == "switching" else 0.3] * 3)[k]
                    L.append(cap(kind, edge, sl, c, y0, y1, pin=pin, state=state))
    L += list(extra) + ["ICMIL_END"]
    return "\n".join(L)


def test_parser_two_input_cell_uses_holding_states_and_wants_no_source_run():
    vals = {("A", "rise", "switching"): [0.40, 0.45, 0.47], ("A", "rise", "holding"): [0.30, 0.31, 0.32]}
    model, tts, caps, miller = ch.parse_results(_nand_out(values=vals), META2, "deck.sp")
    assert tts == {"Y": NAND_TT} and len(model.arcs) == 2
    # one sensitising state per pin: one arc without `when` each
    assert {a.key for a in model.arcs} == {cellmodel.ArcKey("Y", p, None, "negative_unate") for p in "AB"}
    kinds = {(m["state"], m["kind"]) for m in caps["A"]["rise"]}
    assert kinds == {("B=0", "holding"), ("B=1", "switching")}
    rows = [m for m in miller if (m["pin"], m["edge"]) == ("A", "rise")]
    assert [round(m["miller_fF"], 4) for m in sorted(rows, key=lambda m: m["slew_ps"])] == [0.10, 0.14, 0.15]
    assert all(m["held_by"] == "side state B=0" and m["state"] == "B=1" for m in rows)
    with pytest.raises(IcmilError, match="a source run where the truth table says the outputs hold|unexpected"):
        ch.parse_results(_nand_out(extra=[cap("source", "rise", SLEWS[1], 0.2, "0.7", "0.7", state="B=0")]),
                         META2, "deck.sp")
    with pytest.raises(IcmilError, match="unexpected \\[\\('A', 'rise', 'B=1', 'source'"):
        ch.parse_results(_nand_out(extra=[cap("source", "rise", SLEWS[1], 0.2, "0.7", "0.7", state="B=1")]),
                         META2, "deck.sp")


@pytest.mark.parametrize("order", [1, -1])
def test_held_output_is_the_least_holding_state_in_both_orders(order):
    runs = [{"state": "B=0,C=0", "kind": "holding", "C_fF": 0.31},
            {"state": "B=0,C=1", "kind": "holding", "C_fF": 0.27},
            {"state": "B=1,C=1", "kind": "switching", "C_fF": 0.20},
            {"state": "B=1,C=1", "kind": "source", "C_fF": 0.10}][::order]
    assert ch.held_output(runs, "Y") == (0.27, "side state B=0,C=1")


@pytest.mark.parametrize("order", [1, -1])
def test_held_output_without_holding_state_is_the_least_source_run_in_both_orders(order):
    runs = [{"state": "B=0", "kind": "source", "C_fF": 0.52},
            {"state": "B=1", "kind": "source", "C_fF": 0.48},
            {"state": "B=0", "kind": "switching", "C_fF": 0.40}][::order]
    assert ch.held_output(runs, "Y") == (0.48, "source (Y held at the starting level by a voltage source through 0.1 ohm)")
    with pytest.raises(IcmilError, match="no holding or source run"):
        ch.held_output([r for r in runs if r["kind"] == "switching"], "Y")


def _units_header(lib):
    return liberty_io.read_file(CASES / lib)["header"]


def test_units_other_than_ps_and_ff_are_refused():
    h = _units_header("calc_synthetic_ns_pf.lib")
    with pytest.raises(IcmilError, match="time_unit '1ns' is not '1ps'"):
        ch.check_units(h, "calc_synthetic_ns_pf.lib")
    h["time_unit"] = "1ps"
    with pytest.raises(IcmilError, match="capacitive_load_unit \\(1.0, 'pf'\\) is not"):
        ch.check_units(h, "calc_synthetic_ns_pf.lib")
    h = _units_header("calc_synthetic.lib")
    assert (h["time_unit"], h["capacitive_load_unit"]) == ("1ps", (1.0, "ff"))
    ch.check_units(h, "calc_synthetic.lib")           # ps and ff: accepted
    del h["time_unit"]
    with pytest.raises(IcmilError, match="time_unit None"):
        ch.check_units(h, "no unit")


def test_cache_key_covers_netlist_and_deck():
    tt, ff = spec.corner("TT"), spec.corner("FF")
    k = ch.cache_key("deck", "netlist", tt)
    assert k != ch.cache_key("deck", "netlist2", tt)
    assert k != ch.cache_key("deck2", "netlist", tt)
    assert k != ch.cache_key("deck", "netlist", ff)        # another model card
    assert k == ch.cache_key("deck", "netlist", tt)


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
    assert first["miller_vs_slew"] == second["miller_vs_slew"]
    # an inverter: one side state and a source run per edge at 40 ps and 5.76 fF; Miller rows at 5, 40, 320 ps
    for edge in ("rise", "fall"):
        runs = first["caps"]["A"][edge]
        assert sorted(m["kind"] for m in runs) == ["source", "switching"]
        assert all((m["slew_ps"], m["load_fF"]) == (40.0, 5.76) for m in runs)
    assert sorted((m["edge"], m["slew_ps"]) for m in first["miller_vs_slew"]) == \
        [(e, s) for e in ("fall", "rise") for s in (5.0, 40.0, 320.0)]


def test_deck_runs_each_pin_capacitance_edge_alone_at_the_condition():
    deck, _, meta = ch.build_deck(NAND, spec.corner("TT"), "plain")
    assert meta["pincap"]["slew_ps"] == 40.0 and meta["pincap"]["load_fF"] == 0.36
    assert "RHOLD_Y Y hold_Y 1e+12" in deck and "VHOLD_Y hold_Y 0 0" in deck
    blocks = [b.split("destroy all")[0] for b in deck.split("* pin-capacitance run (")[1:]]
    # the control script picks the branch from the DC truth table: every one of the 2 pins x 2 side
    # states carries switching, source (guarded by nhold) and holding runs, 2 edges each
    assert len(blocks) == 4 * 3 * 2
    for b in blocks:
        assert "alter CLOAD_Y 0.36e-15" in b
        (edge,) = [l for l in b.splitlines() if "alter @V" in l and "@VHOLD" not in l]
        # one edge: a 1 s pulse width and 2 s period, from the DC operating point (no uic)
        assert edge.strip().endswith("$&tr $&tr 1 2 ]") and "uic" not in b
    assert deck.count("foreach sl 40e-12 5e-12 320e-12") == 4 * 3
    assert deck.count("if nhold_0 eq 0") == 2 and deck.count("alter RHOLD_Y 0.1") == 4
    # a source run sets the hold source to the output's level in the run's initial state: for pin A
    # with B=1 (rows A=0,B=1 = 1 and A=1,B=1 = 3), rise starts in row 1 and fall in row 3
    src = [b for b in deck.split("* pin-capacitance run (source)")[1:]]
    assert len(src) == 8 and all("alter @VHOLD_Y[dc] = $tt0_" in b.split("destroy all")[0] for b in src)


def test_pin_directions_from_the_schematic():
    assert ch.pin_directions(NAND) == (["A", "B"], ["Y"])
    assert ch.pin_directions("OR2x2_ASAP7_75t_R") == (["A", "B"], ["Y"])


def test_extracted_netlist_is_ready_for_ngspice():
    nl = netlist.cell_netlist(NAND, "extracted")
    assert nl.ports == ["VSS", "VDD", "A", "B", "Y"]
    assert "$" not in nl.text and " W=" not in nl.text.upper().replace("$W", "")
    assert all(d[0].startswith("N") for d in nl.devices)
    assert "PM_NAND2xp5_ASAP7_75t_R%A" in nl.text


def test_tables_indexed_load_first_are_refused():
    lib = liberty_io.read_file(CASES / "calc_synthetic.lib")
    ch.check_table_axes(lib["header"], lib["cells"]["NAND2xp5_ASAP7_75t_R"], "calc_synthetic.lib")
    with pytest.raises(IcmilError, match="OR2x2_ASAP7_75t_R A->Y cell_rise uses template 'syn_load_slew_4x5' "
                                         "with variables \\('total_output_net_capacitance', 'input_net_transition'\\)"):
        ch.check_table_axes(lib["header"], lib["cells"]["OR2x2_ASAP7_75t_R"], "calc_synthetic.lib")


def test_two_output_deck_loads_and_holds_every_output():
    deck, _, meta = ch.build_deck("FAx1_ASAP7_75t_R", spec.corner("TT"), "plain")
    assert meta["outputs"] == ["CON", "SN"] and meta["inputs"] == ["A", "B", "CI"]
    for out in ("CON", "SN"):
        assert f"CLOAD_{out} {out} 0 1f" in deck and f"RHOLD_{out} {out} hold_{out} 1e+12" in deck
        assert deck.count(f"alter CLOAD_{out} $cl") == 3 * 4       # every timing run, every state
        # pin capacitance: the smallest index_2 entry of FAx1's own grid on both outputs
        assert deck.count(f"alter CLOAD_{out} {meta['pincap']['load_fF']:g}e-15") == 3 * 4 * 3 * 2
        assert deck.count(f"alter RHOLD_{out} 0.1") == 3 * 4
    assert deck.count("ICMIL_TR pin=") == 2 * 3 * 4 and deck.count("ICMIL_TRH pin=") == 2 * 3 * 4


# ---- several sensitising states: an XOR (when arcs, default arc, no holding state) --------------
XOR_TT = {0: 0, 1: 1, 2: 1, 3: 0}        # row = 2 * A + B


def _xor_out(delays=None, dc=None):
    """Made-up output of a 2-input XOR on the 2x2 grid: per pin two states (other input 0: the
    output follows; 1: it inverts); delays: {(pin, state): offset added to every delay}."""
    delays = delays or {}
    L = ["ICMIL_BEGIN"] + [f"ICMIL_DC index={i} A={i >> 1} B={i & 1} Y={0.7 * v}"
                           for i, v in (dc or XOR_TT).items()]
    for pin, other in (("A", "B"), ("B", "A")):
        for bit in (0, 1):
            st = f"{other}={bit}"
            off = delays.get((pin, st), 0)
            for a, sl in enumerate((10, 20)):
                for b, cl in enumerate((1, 2)):
                    d_r, d_f = 10 + a + 10 * b + off, 20 + a + 10 * b + off
                    if bit == 0:     # positive: the output rises with the rising input
                        L.append(_pt(sl, cl, d_r, d_f, 30 + a, 40 + b, pin=pin, state=st,
                                     y0="0", y1="0.7", y2="0",
                                     tl_r=(100 + d_r - 15) * 1e-12, tu_r=(100 + d_r + 15) * 1e-12,
                                     tu_f=(1000 + d_f - 20) * 1e-12, tl_f=(1000 + d_f + 20) * 1e-12))
                    else:
                        L.append(_pt(sl, cl, d_r, d_f, 30 + a, 40 + b, pin=pin, state=st))
            for k, sl in enumerate(SLEWS):
                for edge in ("rise", "fall"):
                    y_start = bit if edge == "rise" else 1 - bit
                    y0 = "0.7" if y_start else "0"
                    y1 = "0" if y_start else "0.7"
                    L.append(cap("switching", edge, sl, 0.4, y0, y1, pin=pin, state=st))
                    L.append(cap("source", edge, sl, 0.3 + 0.1 * bit, y0, y0, pin=pin, state=st))
    return "\n".join(L + ["ICMIL_END"])


def test_xor_gets_one_when_arc_per_state_and_a_non_unate_default():
    model, tts, caps, miller = ch.parse_results(_xor_out(), META2, "deck.sp")
    assert model.functions == {"Y": "(A & !B) | (!A & B)"}
    keys = {a.key for a in model.arcs}
    assert keys == {cellmodel.ArcKey("Y", "A", "!B", "positive_unate"),
                    cellmodel.ArcKey("Y", "A", "B", "negative_unate"),
                    cellmodel.ArcKey("Y", "A", None, "non_unate"),
                    cellmodel.ArcKey("Y", "B", "!A", "positive_unate"),
                    cellmodel.ArcKey("Y", "B", "A", "negative_unate"),
                    cellmodel.ArcKey("Y", "B", None, "non_unate")}
    assert [a.key.label() for a in model.default_arcs()] == ["A->Y", "B->Y"]
    # no side state holds an XOR's output: the held part comes from the source runs (least: B=0)
    rows = [m for m in miller if (m["pin"], m["edge"], m["slew_ps"]) == ("A", "rise", SLEWS[1])]
    assert {m["state"] for m in rows} == {"B=0", "B=1"}
    assert all(m["held_fF"] == pytest.approx(0.3, rel=1e-5) and m["held_by"].startswith("source") for m in rows)


@pytest.mark.parametrize("slow", ["B=0", "B=1"])
def test_default_arc_takes_the_state_with_the_largest_delay_at_the_grid_corner(slow):
    """Either state may be the slower one: the default's tables follow it (min for max is caught
    in both orders)."""
    model, _, _, _ = ch.parse_results(_xor_out(delays={("A", slow): 30}), META2, "deck.sp")
    (d,) = [a for a in model.default_arcs() if a.related_pin == "A"]
    src = {a.when: a for a in model.arcs if a.related_pin == "A" and a.when}
    when = "!B" if slow == "B=0" else "B"
    assert d.default_from == {"rise": when, "fall": when}
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert d.tables[t] == src[when].tables[t]


def test_default_arc_rule_per_output_edge_in_both_orders():
    """cell_rise/rise_transition and cell_fall/fall_transition may come from different states;
    the one with the larger delay at the largest slew and load wins, whatever the order."""
    T = lambda v: cellmodel.Table.make([1, 2], [1, 2], [[v, v], [v, v + 1]])
    s1 = cellmodel.Arc(cellmodel.ArcKey("Y", "A", "B", "negative_unate"),
                       {"cell_rise": T(10), "rise_transition": T(1), "cell_fall": T(30), "fall_transition": T(3)})
    s2 = cellmodel.Arc(cellmodel.ArcKey("Y", "A", "!B", "negative_unate"),
                       {"cell_rise": T(20), "rise_transition": T(2), "cell_fall": T(5), "fall_transition": T(4)})
    for arcs in ([s1, s2], [s2, s1]):
        d = cellmodel.default_arc(arcs)
        assert d.key == cellmodel.ArcKey("Y", "A", None, "negative_unate")
        assert d.default_from == {"rise": "!B", "fall": "B"}
        assert d.tables["cell_rise"] == T(20) and d.tables["rise_transition"] == T(2)
        assert d.tables["cell_fall"] == T(30) and d.tables["fall_transition"] == T(3)
    pos = cellmodel.Arc(cellmodel.ArcKey("Y", "A", "!B", "positive_unate"), s2.tables)
    assert cellmodel.default_arc([s1, pos]).timing_sense == "non_unate"
    with pytest.raises(IcmilError, match="two or more"):
        cellmodel.default_arc([s1])


def test_xor_fragment_writes_when_groups_and_a_default_that_read_back():
    model, tts, caps, miller = ch.parse_results(_xor_out(), META2, "deck.sp")
    res = dict(META2, functions=model.functions, arcs=[a.to_json() for a in model.arcs], caps=caps,
               area=0.1, ngspice="ngspice-45", cache_key="k", header={},
               shipped_pins={"A": {"max_transition": 320}, "B": {"max_transition": 320},
                             "Y": {"max_capacitance": 23.04}})
    text = libwrite.fragment(res)
    assert text.count("timing ()") == 6 and text.count('when : "') == 4
    assert 'when : "!B";' in text and 'sdf_cond : "~B";' in text
    lib = liberty_io.parse_text("library (x) {\n" + text + "}\n")
    back = cellmodel.CellModel.from_liberty(lib["cells"]["TESTNAND"])
    assert {a.key for a in back.arcs} == {a.key for a in model.arcs}
    assert {a.key for a in back.default_arcs()} == {a.key for a in model.default_arcs()}


def test_a_dc_output_off_the_rails_fails_naming_cell_output_and_state():
    """A netlist whose output floats in some state: the function cannot be read."""
    bad = dict(XOR_TT)
    out = _xor_out().replace("ICMIL_DC index=2 A=1 B=0 Y=0.7", "ICMIL_DC index=2 A=1 B=0 Y=0.35")
    with pytest.raises(IcmilError, match="TESTNAND .*output Y is 0.35 V in the DC state A=1 B=0, not at a rail"):
        ch.parse_results(out, META2, "deck.sp")


def test_a_state_the_truth_table_sensitises_but_never_measured_fails():
    out = "\n".join(l for l in _xor_out().splitlines() if not l.startswith("ICMIL_TR pin=A state=B=1"))
    with pytest.raises(IcmilError, match="A->Y measured in side states \\['B=0'\\], the truth table sensitises \\['B=0', 'B=1'\\]"):
        ch.parse_results(out, META2, "deck.sp")


# ---- two outputs: the other output's levels are checked, source runs hold both -----------------
META_2OUT = dict(META, cell="TESTTWO", outputs=["Y", "Z"])


def _two_out(z_moves=False):
    """Y = !A, Z = A (a made-up two-output cell)."""
    L = ["ICMIL_BEGIN", "ICMIL_DC index=0 A=0 Y=0.7 Z=0", "ICMIL_DC index=1 A=1 Y=1e-7 Z=0.7"]
    L += _grid()
    for a, sl in enumerate((10, 20)):
        for b, cl in enumerate((1, 2)):
            d_r, d_f = 5 + a + b, 6 + a + b
            L.append(_pt(sl, cl, d_r, d_f, 7, 8, out="Z", y0="0", y1="0.7", y2="0",
                         tl_r=(100 + d_r - 3.5) * 1e-12, tu_r=(100 + d_r + 3.5) * 1e-12,
                         tu_f=(1000 + d_f - 4) * 1e-12, tl_f=(1000 + d_f + 4) * 1e-12))
    for k, sl in enumerate(SLEWS):
        for edge in ("rise", "fall"):
            y, z = (("0.7", "0"), ("0", "0.7")) if edge == "rise" else (("0", "0.7"), ("0.7", "0"))
            L.append(cap("switching", edge, sl, 0.5, y[0], y[1], more=f" y0_Z={z[0]} y1_Z={z[1]}"))
            zend = z[1] if z_moves else z[0]
            L.append(cap("source", edge, sl, 0.4, y[0], y[0], more=f" y0_Z={z[0]} y1_Z={zend}"))
    return "\n".join(L + ["ICMIL_END"])


def test_two_output_cell_gets_arcs_to_both_outputs_and_holds_both_in_source_runs():
    model, tts, caps, miller = ch.parse_results(_two_out(), META_2OUT, "deck.sp")
    assert model.functions == {"Y": "!A", "Z": "A"}
    assert {a.key for a in model.arcs} == {cellmodel.ArcKey("Y", "A", None, "negative_unate"),
                                           cellmodel.ArcKey("Z", "A", None, "positive_unate")}
    z = [a for a in model.arcs if a.output == "Z"][0]
    assert z.tables["cell_rise"].as_lists() == [[5, 6], [6, 7]]
    assert all(m["held_by"] == "source (Y, Z held at the starting level by a voltage source through 0.1 ohm)" for m in miller)
    with pytest.raises(IcmilError, match="source.*output Z .*where the truth table says"):
        ch.parse_results(_two_out(z_moves=True), META_2OUT, "deck.sp")


def test_resistors_below_the_floor_are_raised_and_named():
    nl = netlist.cell_netlist("FAx1_ASAP7_75t_R", "extracted")
    assert sorted((sub, r, v) for sub, r, v in nl.raised) == [
        ("PM_FAx1_ASAP7_75t_R%7", "r16", "1e-05"), ("PM_FAx1_ASAP7_75t_R%8", "r19", "1e-05")]
    for line in nl.text.splitlines():
        if line[:1] in "Rr":
            assert netlist._spice_number(line.split()[3]) >= netlist.R_FLOOR_OHM
    assert netlist.cell_netlist(NAND, "extracted").raised == []
    assert [netlist._spice_number(t) for t in ("1e-05", "2.5k", "10meg", "3m", "0.0308642")] == \
        pytest.approx([1e-5, 2500.0, 1e7, 3e-3, 0.0308642])
    assert netlist._spice_number("abc") is None


def test_a_floating_output_fails_the_cell_naming_the_state(tmp_path, monkeypatch):
    """ngspice on tests/cases/floating_output.cdl (INVx8's ports, no pull-down): with A=1 nothing
    drives Y; the deck's leak resistor to VDD/2 leaves it off the rails and the cell fails, naming
    the output and the input state (never a truth-table row read as 0)."""
    orig = netlist.cell_netlist
    monkeypatch.setattr(ch.netlist, "cell_netlist",
                        lambda cell, kind, path=None: orig(cell, kind, CASES / "floating_output.cdl"))
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    with pytest.raises(IcmilError, match=r"INVx8_ASAP7_75t_R \(plain, TT\).*output Y is 0\.3\d* V in the "
                                         r"DC state A=1, not at a rail"):
        ch.characterise(INV, spec.corner("TT"), "plain", use_cache=False, work=tmp_path / "run")
