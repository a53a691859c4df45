"""The independent reference (icmil.reference): its measurement math on analytic waveforms, on
ngspice runs of circuits with a known answer (linear capacitor, RC), its own netlist reader,
its DC truth table, its sensitivity to a transistor change, and its independence from the
product's characteriser and netlist code."""
import math
import re
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from icmil import REPO, IcmilError, kit
from icmil.reference import cell as refcell
from icmil.reference import kitread, measure, sim

NAND2 = "NAND2xp5_ASAP7_75t_R"
OR2 = "OR2x2_ASAP7_75t_R"
INV8 = "INVx8_ASAP7_75t_R"
TH = refcell.Thresholds.from_header(dict(
    input_threshold_pct_rise=50, input_threshold_pct_fall=50, output_threshold_pct_rise=50,
    output_threshold_pct_fall=50, slew_lower_threshold_pct_rise=10, slew_lower_threshold_pct_fall=10,
    slew_upper_threshold_pct_rise=90, slew_upper_threshold_pct_fall=90, slew_derate_from_library=1))


# ---- measurement math on analytic waveforms --------------------------------------------------
def test_crossings_interpolate_linearly_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.2, 0.6, 0.2, 0.0])
    assert measure.crossings(t, v, 0.5, True) == pytest.approx([1.75])
    assert measure.crossings(t, v, 0.5, False) == pytest.approx([2.25])
    with pytest.raises(IcmilError):
        measure.edge_time(t, v, 0.7, True, "never")          # no crossing
    t2 = np.arange(6.0)
    v2 = np.array([0, 1, 0, 1, 0, 1.0])
    with pytest.raises(IcmilError):
        measure.edge_time(t2, v2, 0.5, True, "twice")        # several crossings


def test_transition_time_on_exponential_edges():
    tau = 7e-12
    t = np.linspace(0, 20 * tau, 20001)
    rise = 0.7 * (1 - np.exp(-t / tau))
    fall = 0.7 * np.exp(-t / tau)
    exact = tau * math.log(9)
    assert measure.transition_time(t, rise, 0.07, 0.63, True, "r") == pytest.approx(exact, rel=1e-5)
    assert measure.transition_time(t, fall, 0.07, 0.63, False, "f") == pytest.approx(exact, rel=1e-5)
    with pytest.raises(IcmilError):
        measure.transition_time(t, rise, 0.07, 0.63, False, "wrong direction")


def test_integrate_with_interpolated_bounds():
    t = np.linspace(0.0, 3.0, 7)
    y = 2.0 * t + 1.0                                         # linear: trapezoids are exact
    assert measure.integrate(t, y, 0.3, 2.7) == pytest.approx((2.7 ** 2 + 2.7) - (0.3 ** 2 + 0.3))
    tf = np.linspace(0, math.pi, 100001)
    assert measure.integrate(tf, np.sin(tf), 0.1, 2.9) == pytest.approx(
        math.cos(0.1) - math.cos(2.9), rel=1e-8)
    with pytest.raises(IcmilError):
        measure.integrate(t, y, -1.0, 1.0)                   # window outside the waveform


def test_read_wrdata_rejects_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) i(vin)\n 0 0 0\n 1e-12 0.1 1e-6\n 2e-12 0.2 2e-6\n")
    d = measure.read_wrdata(good, ["v(a)", "i(vin)"])
    assert d["v(a)"] == pytest.approx([0, 0.1, 0.2])
    bad = {
        "header": " time v(b) i(vin)\n 0 0 0\n 1 1 1\n 2 2 2\n",
        "word": " time v(a) i(vin)\n 0 0 0\n 1 x 1\n 2 2 2\n",
        "short_row": " time v(a) i(vin)\n 0 0 0\n 1 1\n 2 2 2\n",
        "nan": " time v(a) i(vin)\n 0 0 0\n 1 nan 1\n 2 2 2\n",
        "too_few": " time v(a) i(vin)\n 0 0 0\n",
        "time_back": " time v(a) i(vin)\n 0 0 0\n 2 1 1\n 1 2 2\n",
        "empty": "",
    }
    for name, text in bad.items():
        p = tmp_path / f"{name}.txt"
        p.write_text(text)
        with pytest.raises(IcmilError):
            measure.read_wrdata(p, ["v(a)", "i(vin)"])
    with pytest.raises(IcmilError):
        measure.read_wrdata(tmp_path / "missing.txt", ["v(a)", "i(vin)"])


# ---- ngspice runs with a known answer --------------------------------------------------------
def _generic(name, body):
    text = f".subckt {name} A Y VDD VSS\n{body}\n.ends\n"
    return kitread.RefNetlist(name, "test", "", ["A", "Y", "VDD", "VSS"], text)


def _run(tmp_path, net, t_ramp, load, tstop, rising=True):
    env = sim.env_for("TT")
    v0, v1 = (0.0, env.vdd) if rising else (env.vdd, 0.0)
    text, vecs = sim.tran_deck(env, net, "A", v0, v1, t_ramp, {}, {"Y": load}, tstop, "wave.txt")
    out = sim.run_deck(text, tmp_path / "run", "wave.txt", env=env)
    return env, measure.read_wrdata(out, vecs)


@pytest.mark.parametrize("rising", [True, False])
def test_linear_capacitor_charge_gives_its_capacitance(tmp_path, rising):
    c = 1.7e-15
    net = _generic("CAPDUT", f"C1 A VSS {c}\nR1 Y VSS 1k")
    env, w = _run(tmp_path, net, 25e-12, 1e-15, sim.T0_S + 40e-12, rising)
    got = refcell.charge_capacitance(w["time"], w["v(p_a)"], w["i(vin)"], env.vdd, 0.1, 0.9,
                                     rising, "cap")
    assert got == pytest.approx(c, rel=0.01)


def _cap_ref(tmp_path, net):
    """A CellRef over a generic two-port netlist (input A, output Y at 0 V for either input)."""
    ref = refcell.CellRef.__new__(refcell.CellRef)
    ref.cell, ref.kind, ref.env, ref.netlist = net.cell, "test", sim.env_for("TT"), net
    ref.inputs, ref.outputs, ref.run_root = ["A"], ["Y"], tmp_path
    ref._truth = {(0,): {"Y": 0}, (1,): {"Y": 0}}
    return ref


@pytest.mark.parametrize("rising", [True, False])
def test_pin_cap_run_loaded_and_held_output_give_the_analytic_charge(tmp_path, rising):
    """Cg from A to ground and Cc from A to Y. Y held by an ideal source: C = Cg + Cc. Y loaded by
    CL only: Y follows A by Cc/(Cc+CL), so C = Cg + Cc*CL/(Cc+CL) (the Miller charge divides)."""
    cg, cc, cl = 0.4e-15, 0.3e-15, 0.6e-15
    ref = _cap_ref(tmp_path, _generic("MILLERDUT", f"C1 A VSS {cg}\nC2 A Y {cc}"))
    held = ref.pin_cap_run("A", rising, {}, 25e-12, TH, loads={}, held=["Y"], key="held")
    loaded = ref.pin_cap_run("A", rising, {}, 25e-12, TH, loads={"Y": cl}, key="loaded")
    assert held == pytest.approx(cg + cc, rel=0.01)
    assert loaded == pytest.approx(cg + cc * cl / (cc + cl), rel=0.01)
    deck = (tmp_path / "held" / "deck.sp").read_text()
    assert re.search(r"^V_Y p_y 0 0\b", deck, re.M) and "C_Y" not in deck


def test_pin_cap_run_needs_every_output_loaded_or_held_once(tmp_path):
    ref = _cap_ref(tmp_path, _generic("MILLERDUT", "C1 A VSS 1e-15\nC2 A Y 1e-15"))
    for loads, held in (({}, []), ({"Y": 1e-15}, ["Y"])):
        with pytest.raises(IcmilError, match="must each name every output once"):
            ref.pin_cap_run("A", True, {}, 20e-12, TH, loads=loads, held=held)


def test_pin_cap_run_output_off_its_dc_level_is_an_error(tmp_path):
    """The truth table says Y starts at VDD; the run's operating point has it at 0 V."""
    ref = _cap_ref(tmp_path, _generic("MILLERDUT", "C1 A VSS 1e-15\nC2 A Y 1e-15"))
    ref._truth = {(0,): {"Y": 1}, (1,): {"Y": 1}}
    with pytest.raises(IcmilError, match="output Y starts at"):
        ref.pin_cap_run("A", True, {}, 20e-12, TH, loads={"Y": 1e-15})


def test_rc_delay_and_transition_match_the_analytic_ramp_response(tmp_path):
    r, c, tr = 10e3, 1e-15, 20e-12
    tau = r * c
    net = _generic("RCDUT", f"R1 A Y {r}")
    env, w = _run(tmp_path, net, tr, c, sim.T0_S + tr + 12 * tau)
    vdd = env.vdd

    def vout(s):            # response of RC to a 0 -> vdd ramp of duration tr starting at s = 0
        if s <= tr:
            return vdd / tr * (s - tau * (1 - math.exp(-s / tau)))
        return vdd * (1 - tau / tr * (math.exp(-(s - tr) / tau) - math.exp(-s / tau)))

    def when(level):
        return brentq(lambda s: vout(s) - level, 0, tr + 20 * tau, xtol=1e-18)

    t = w["time"]
    delay = measure.edge_time(t, w["v(p_y)"], 0.5 * vdd, True, "out") - \
        measure.edge_time(t, w["v(p_a)"], 0.5 * vdd, True, "in")
    trans = measure.transition_time(t, w["v(p_y)"], 0.1 * vdd, 0.9 * vdd, True, "out")
    assert delay == pytest.approx(when(0.5 * vdd) - tr / 2, rel=0.01)
    assert trans == pytest.approx(when(0.9 * vdd) - when(0.1 * vdd), rel=0.01)


def test_ramp_time_follows_thresholds_and_derate():
    th = refcell.Thresholds.from_header(dict(
        input_threshold_pct_rise=50, input_threshold_pct_fall=50, output_threshold_pct_rise=50,
        output_threshold_pct_fall=50, slew_lower_threshold_pct_rise=20,
        slew_lower_threshold_pct_fall=30, slew_upper_threshold_pct_rise=80,
        slew_upper_threshold_pct_fall=70, slew_derate_from_library=0.5))
    assert th.ramp_time(60e-12, True) == pytest.approx(60e-12 * 0.5 / 0.6)
    assert th.ramp_time(60e-12, False) == pytest.approx(60e-12 * 0.5 / 0.4)
    with pytest.raises(IcmilError):
        refcell.Thresholds.from_header({"input_threshold_pct_rise": 50})


def test_ngspice_missing_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(IcmilError, match="ngspice not found"):
        sim.ngspice_exe()
    with pytest.raises(IcmilError, match="ngspice not found"):
        refcell.CellRef(NAND2, "plain", "TT", tmp_path / "runs").truth()


@pytest.mark.parametrize("body,cell", [
    ("R1 A Y", "BROKEN"),                  # resistor without value: ngspice drops the line, goes on
    ("R1 A Y 1k", "OTHERNAME"),            # instance of an undefined subckt
])
def test_failed_ngspice_run_is_an_error(tmp_path, body, cell):
    env = sim.env_for("TT")
    net = _generic("BROKEN", body)
    net.cell = cell
    text, vecs = sim.tran_deck(env, net, "A", 0, env.vdd, 20e-12, {}, {"Y": 1e-15}, 50e-12, "w.txt")
    with pytest.raises(IcmilError, match="ngspice failed"):
        sim.run_deck(text, tmp_path / "run", "w.txt", env=env)


# ---- the reference's own netlist reader ------------------------------------------------------
def test_reader_extracted_nand2():
    n = kitread.read_cell(NAND2, "extracted")
    assert [p.upper() for p in n.ports] == ["VSS", "VDD", "A", "B", "Y"]
    assert len(n.devices) == 4 and all(d[0].startswith("N") for d in n.devices)
    assert "$" not in n.text
    for line in n.text.splitlines():
        if line[:1] in "Nn":
            assert not any(t.lower().startswith("w=") for t in line.split())
            assert "l=" in line.lower() and "nfin=" in line.lower()
    defined = {l.split()[1].upper() for l in n.text.splitlines() if l.lower().startswith(".subckt")}
    called = {l.split()[-1].upper() for l in n.text.splitlines() if l[:1] in "xX"}
    assert called and called <= defined
    assert all(s.startswith(f"PM_{NAND2}%".upper()) for s in called)


def test_reader_plain_inverter_and_roles():
    n = kitread.read_cell(INV8, "plain")
    assert sorted(d[6]["nfin"] for d in n.devices) == ["24", "24"]
    assert kitread.port_roles(NAND2) == (["A", "B"], ["Y"])
    assert kitread.port_roles(INV8) == (["A"], ["Y"])
    with pytest.raises(IcmilError):
        kitread.read_cell("NOSUCHCELLx1_ASAP7_75t_R", "plain")


@pytest.mark.parametrize("kind", ["plain", "extracted"])
def test_truth_tables_and_side_states(tmp_path, kind):
    nand = refcell.CellRef(NAND2, kind, "TT", tmp_path)
    assert {k: v["Y"] for k, v in nand.truth().items()} == {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}
    assert nand.side_states("A", "Y") == ([{"B": 1}], [{"B": 0}])
    assert nand.sense("A", "Y", {"B": 1}) == "negative_unate"
    orr = refcell.CellRef(OR2, kind, "TT", tmp_path)
    assert {k: v["Y"] for k, v in orr.truth().items()} == {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}
    assert orr.side_states("B", "Y") == ([{"A": 0}], [{"A": 1}])
    assert orr.sense("B", "Y", {"A": 0}) == "positive_unate"
    assert nand.pin_states("B") == ([{"A": 1}], [{"A": 0}])
    assert nand.state_label("B", {"A": 1}) == "A=1"
    with pytest.raises(IcmilError):
        nand.state_label("B", {})


def test_pin_states_every_state_over_all_outputs(tmp_path):
    """A stand-in two-output truth table (Y = A&B, Z = A^B): a state that switches either output
    sensitises the pin; a state holding both holds it; labels list the side pins in input order."""
    ref = refcell.CellRef.__new__(refcell.CellRef)
    ref.cell, ref.inputs, ref.outputs = "T", ["A", "B", "C"], ["Y", "Z"]
    ref._truth = {(a, b, c): {"Y": a & b, "Z": a ^ b} for a in (0, 1) for b in (0, 1) for c in (0, 1)}
    sw, hold = ref.pin_states("A")
    assert sw == [{"B": b, "C": c} for b in (0, 1) for c in (0, 1)] and hold == []
    sw, hold = ref.pin_states("C")
    assert sw == [] and len(hold) == 4
    assert ref.state_label("A", {"C": 1, "B": 0}) == "B=0,C=1"
    inv = refcell.CellRef.__new__(refcell.CellRef)
    inv.cell, inv.inputs, inv.outputs = "I", ["A"], ["Y"]
    assert inv.state_label("A", {}) == "-"


def test_doubled_transistor_length_in_the_netlist_shows_in_the_reference(tmp_path):
    """The reference reads the kit netlist itself: a transistor changed there changes its answer."""
    src = kit.netlist_path(NAND2, "plain")
    text = src.read_text()
    start = text.index(f".SUBCKT {NAND2} ")
    line_end = text.index("\n", text.index("MM3 ", start))
    line = text[text.index("MM3 ", start):line_end]
    assert "l=20n" in line
    faulty = tmp_path / "faulty.cdl"
    faulty.write_text(text[:start] + text[start:].replace(line, line.replace("l=20n", "l=40n"), 1))
    base = refcell.CellRef(NAND2, "plain", "TT", tmp_path / "a")
    bad = refcell.CellRef(NAND2, "plain", "TT", tmp_path / "b", netlist_path=faulty)
    args = ("A", True, {"B": 1}, "Y", 20e-12, 2e-15, TH)
    d0 = base.timing_point(*args)["delay_s"]
    d1 = bad.timing_point(*args)["delay_s"]
    assert abs(d1 - d0) > 0.05 * d0


def test_reference_is_independent_of_the_product_code():
    """Importing the reference and both gates loads no icmil module besides icmil, spec, kit,
    liberty_io, cellmodel (the arc keys of a Liberty cell), the gates' common helpers
    (icmil.gates.tools: result files and tool runs) and the reference/gates packages; the gates'
    own sources name no netlist, ngspice or calculator module of the product. (The reference's own
    imports: tests/test_reference_independence.py.)"""
    code = ("import sys, icmil.reference.cell, icmil.reference.judge, icmil.gates.unseen, "
            "icmil.gates.pincap\n"
            "allowed = {'icmil', 'icmil.spec', 'icmil.kit', 'icmil.liberty_io', 'icmil.cellmodel',\n"
            "           'icmil.gates', 'icmil.gates.tools'}\n"
            "bad = [m for m in sys.modules if m.startswith('icmil') and m not in allowed\n"
            "       and not m.startswith('icmil.reference') and m not in "
            "('icmil.gates.unseen', 'icmil.gates.pincap')]\n"
            "print(','.join(sorted(bad)))\n")
    p = subprocess.run([sys.executable, "-c", code], cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert p.stdout.strip() == ""
    for f in list((REPO / "icmil" / "reference").glob("*.py")) + \
            [REPO / "icmil" / "gates" / "unseen.py", REPO / "icmil" / "gates" / "pincap.py"]:
        src = f.read_text()
        for name in ("icmil.netlist", "from .. import netlist", "from ..netlist", "icmil.ngspice",
                     "from ..ngspice", "from .. import ngspice", "icmil.calc", "from ..calc"):
            assert name not in src, f"{f} mentions {name}"


# ---- cells with several outputs, floating outputs, the deck's settings -----------------------
FAX1 = "FAx1_ASAP7_75t_R"


def _nand2_plain_text():
    text = kit.netlist_path(NAND2, "plain").read_text()
    start = text.index(f".SUBCKT {NAND2} ")
    return text, start, text.index(".ENDS", start)


def test_floating_output_fails_naming_the_cell_and_the_state(tmp_path):
    """NAND2 without the pMOS of B: at A=1,B=0 nothing drives Y. The DC runs pull every output
    down in one copy and up in another; Y follows the pull there, and the reference says so."""
    text, start, end = _nand2_plain_text()
    body = text[start:end]
    line = next(l for l in body.splitlines() if l.startswith("MM1 "))
    assert "pmos" in line and " B " in line
    bad = tmp_path / "floating.cdl"
    bad.write_text(text[:start] + body.replace(line + "\n", "") + text[end:])
    ref = refcell.CellRef(NAND2, "plain", "TT", tmp_path / "runs", netlist_path=bad)
    with pytest.raises(IcmilError) as e:
        ref.truth()
    msg = str(e.value)
    assert NAND2 in msg and "inputs A=1,B=0" in msg and "floats" in msg and "output Y" in msg


def test_output_off_both_rails_fails_naming_the_cell_and_the_state(tmp_path):
    """A 5 kOhm resistor from Y to VSS: Y = 1 reads between the rails in the first state."""
    text, start, end = _nand2_plain_text()
    bad = tmp_path / "contention.cdl"
    bad.write_text(text[:end] + "RBAD Y VSS 5k\n" + text[end:])
    ref = refcell.CellRef(NAND2, "plain", "TT", tmp_path / "runs", netlist_path=bad)
    with pytest.raises(IcmilError) as e:
        ref.truth()
    msg = str(e.value)
    assert NAND2 in msg and "inputs A=0,B=0" in msg and "not a logic level" in msg


def test_driven_outputs_hold_their_level_under_the_pull(tmp_path):
    """The intact NOR3 (three-high pMOS stack) and FAx1 read the same in both copies."""
    nor3 = refcell.CellRef("NOR3xp33_ASAP7_75t_L", "plain", "TT", tmp_path)
    assert [v["Y"] for v in nor3.truth().values()] == [1, 0, 0, 0, 0, 0, 0, 0]
    fa = refcell.CellRef(FAX1, "extracted", "TT", tmp_path)
    for (a, b, ci), row in fa.truth().items():
        assert row == {"CON": int(a + b + ci < 2), "SN": 1 - (a ^ b ^ ci)}


def test_every_output_carries_the_load_and_an_unloaded_con_would_be_far_off(tmp_path):
    """FAx1 A -> SN at B=1, CI=0: every output carries the load in the reference's run (CON too);
    the same run with CON unloaded gives an SN delay off by far more than the unseen limit."""
    from icmil import spec
    ref = refcell.CellRef(FAX1, "plain", "TT", tmp_path)
    load, slew = 23.04e-15, 20e-12
    r = ref.timing_point("A", True, {"B": 1, "CI": 0}, "SN", slew, load, TH, key="both")
    deck = (tmp_path / FAX1 / "plain" / "both" / "deck.sp").read_text()
    assert re.search(rf"^C_CON p_con 0 {load:.9g}$", deck, re.M)
    assert re.search(rf"^C_SN p_sn 0 {load:.9g}$", deck, re.M)
    w, _ = ref._tran("sn_only", "A", True, {"B": 1, "CI": 0}, {"SN": load},
                     TH.ramp_time(slew, True), 2e-9, tmax=refcell.TIMING_TMAX_S)
    t_in = measure.edge_time(w["time"], w["v(p_a)"], 0.35, True, "in")
    t_out = measure.edge_time(w["time"], w["v(p_sn)"], 0.35, True, "out")
    unloaded = t_out - t_in
    rel = float(spec.accuracy()["unseen_rel"])
    assert r["out_rising"] is True and abs(r["delay_s"] - unloaded) > 3 * rel * r["delay_s"]
    with pytest.raises(IcmilError, match="not an output"):
        ref.timing_point("A", True, {"B": 1, "CI": 0}, "Y", slew, load, TH)


def test_held_run_holds_every_output(tmp_path):
    ref = refcell.CellRef.__new__(refcell.CellRef)
    ref.cell, ref.inputs, ref.outputs = "T", ["A"], ["Y", "Z"]
    ref._truth = {(0,): {"Y": 0, "Z": 1}, (1,): {"Y": 1, "Z": 0}}
    with pytest.raises(IcmilError, match="holds every output"):
        ref.pin_cap_run("A", True, {}, 20e-12, TH, loads={"Z": 1e-15}, held=["Y"])


def test_tiny_resistors_are_written_as_shorts():
    net = kitread.RefNetlist("X", "extracted", "", ["A", "VDD", "VSS"],
                             ".subckt P a b c\nr1 a b 1e-05\nr2 b c 0.0308642\nR3 a c 2k\n"
                             "r4 a c 0\n.ends\n")
    out = refcell.short_tiny_resistors(net).text.splitlines()
    assert out[1:5] == ["VSHORT_r1 a b 0", "r2 b c 0.0308642", "R3 a c 2k", "VSHORT_r4 a c 0"]
    fa = refcell.CellRef(FAX1, "extracted", "TT", "/nonexistent").netlist.text
    assert len(re.findall(r"^VSHORT_", fa, re.M)) == 2
    nand = kitread.read_cell(NAND2, "extracted")
    assert refcell.short_tiny_resistors(nand) is nand          # nothing below 1 mOhm there


def test_failed_operating_point_is_run_again_with_other_options(tmp_path, monkeypatch):
    """The retry of sim.run_deck: each attempt's .options line, the logs kept, and a failure of
    every attempt named with the options tried (no ngspice: the run itself is replaced)."""
    seen = []

    def fake(text, run_dir, outfile, timeout, env, stop_expected):
        seen.append(re.search(r"^\.options .*$", text, re.M).group(0))
        (tmp_path / "ngspice.log").write_text(f"attempt {len(seen)}\n")
        if len(seen) < 3:
            raise sim._OpFailed("ngspice failed: transient op failed")
        return tmp_path / outfile
    monkeypatch.setattr(sim, "_run_once", fake)
    deck = "* x\n.options reltol=1e-4 rshunt=1e12\n.end\n"
    assert sim.run_deck(deck, tmp_path, "w.txt") == tmp_path / "w.txt"
    assert seen == [".options reltol=1e-4 rshunt=1e12", ".options reltol=1e-4 rshunt=1e12 klu",
                    ".options reltol=1e-4 rshunt=1e12 vntol=1e-5"]
    assert (tmp_path / "solver.txt").read_text().strip() == ".options reltol=1e-4 rshunt=1e12 vntol=1e-5"
    assert (tmp_path / "ngspice_1.log").read_text().startswith("attempt 2\n")
    seen.clear()

    def never(text, *a, **k):
        seen.append(text)
        (tmp_path / "ngspice.log").write_text("x\n")
        raise sim._OpFailed("ngspice failed: transient op failed")
    monkeypatch.setattr(sim, "_run_once", never)
    with pytest.raises(IcmilError, match="options tried: as written; klu; vntol=1e-5; klu vntol=1e-5; "
                                         "vntol=3e-5; klu vntol=3e-5; vntol=1e-4; klu vntol=1e-4"):
        sim.run_deck(deck, tmp_path, "w.txt")
    assert len(seen) == 8
    assert all("rshunt=1e12" in re.search(r"^\.options .*$", t, re.M).group(0) for t in seen)


def test_timing_run_stops_once_the_output_has_settled(tmp_path):
    """An RC (10 kOhm, 1 fF): with the stop the run ends after the ramp, once Y is within 2 % of
    VDD, long before its time bound; ngspice's "interrupted" line is an error only where no stop
    was set."""
    env = sim.env_for("TT")
    net = _generic("RCDUT", "R1 A Y 10k")
    t_ramp, tstop = 20e-12, 2e-9
    level = 0.98 * env.vdd
    text, vecs = sim.tran_deck(env, net, "A", 0, env.vdd, t_ramp, {}, {"Y": 1e-15}, tstop,
                               "wave.txt", tmax=1e-12, stop=(sim.T0_S + t_ramp, "Y", True, level))
    assert "stop when time > 3e-11 when v(p_y) > " in text
    w = measure.read_wrdata(sim.run_deck(text, tmp_path / "a", "wave.txt", env=env,
                                         stop_expected=True), vecs)
    assert w["v(p_y)"][-1] > level and w["v(p_y)"][-2] <= level
    assert sim.T0_S + t_ramp < w["time"][-1] < 0.2 * tstop
    with pytest.raises(IcmilError, match="simulation interrupted"):
        sim.run_deck(text, tmp_path / "b", "wave.txt", env=env)


def test_an_operating_point_that_is_none_counts_as_failed(tmp_path, monkeypatch):
    """check_start: node voltages within [-0.1, 1.1] x VDD and a leakage-sized supply current at
    the start (the FF NAND2 case: an internal node at -5305 V, 1.1e7 A); run_deck runs a deck whose
    start fails it again with the next options."""
    ok = {"v(p_y)": np.array([0.77]), "i(vvdd)": np.array([-7.7e-8])}
    sim.check_start(ok, 0.77, ["v(p_y)"])
    for bad, why in (({"v(p_y)": np.array([0.435]), "i(vvdd)": np.array([-1.05e7])}, "i(vvdd) = -1.05e+07 A"),
                     ({"v(p_y)": np.array([-5305.0]), "i(vvdd)": np.array([1e-9])}, "v(p_y) = -5305 V"),
                     ({"v(p_y)": np.array([0.86]), "i(vvdd)": np.array([1e-9])}, "v(p_y) = 0.86 V")):
        with pytest.raises(IcmilError, match=re.escape(why)):
            sim.check_start(bad, 0.77, ["v(p_y)"])
    seen = []

    def fake(text, run_dir, outfile, timeout, env, stop_expected):
        seen.append(re.search(r"^\.options .*$", text, re.M).group(0))
        (tmp_path / "ngspice.log").write_text("ok\n")
        return tmp_path / outfile

    def validate(path):
        if len(seen) == 1:
            sim.check_start({"v(p_y)": np.array([0.435]), "i(vvdd)": np.array([-1e7])}, 0.77, ["v(p_y)"])
    monkeypatch.setattr(sim, "_run_once", fake)
    sim.run_deck("* x\n.options rshunt=1e12\n.end\n", tmp_path, "w.txt", validate=validate)
    assert seen == [".options rshunt=1e12", ".options rshunt=1e12 klu"]
    assert "no solution of a static cell" in (tmp_path / "ngspice_0.log").read_text()
