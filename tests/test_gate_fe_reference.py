"""The fe_reference gate's verdicts on planted study results, without a simulator: the reference's
functions are replaced by fixed values, and one item at a time is set just past its bound (each
side, each term: the relative term and the absolute floor), while every other item passes; a
missing or garbled study result, a quantity with no item and a study run error fail."""
import json
from types import SimpleNamespace

import pytest

from icmil import IcmilError, spec
from icmil.fe import params
from icmil.gates import fe_reference as G

VDD = spec.corner("TT").vdd_V
REL = spec.accuracy()["unseen_rel"]
ABS_PS = spec.accuracy()["unseen_abs_ps"]
GAP_FLOOR = params().hysteresis_limit_V / 10
REF_GAIN = {"n": (1.09, 1.17), "p": (1.11, 1.15)}     # (Vg = VDD/2, VDD), simulated and formula
REF_GAP = {2.0: 0.4e-3, 3.0: 4.0e-3}                   # V: one below the floor's reach, one above
REF_DELAY = {("INVx1_ASAP7_75t_R", None): (18.6e-12, 16.8e-12),
             ("INVx1_ASAP7_75t_R", 2.0): (100e-12, 90e-12)}


class FakeStatic:
    def __init__(self, kind):
        self.kind = kind

    def at(self, vg):
        g = REF_GAIN[self.kind][0 if vg < 0.75 * VDD else 1]
        return {"gain_sim": g, "gain_formula": g}


@pytest.fixture
def fake_ref(monkeypatch):
    monkeypatch.setattr(G.ref, "static_device", lambda kind, t, corner="TT": FakeStatic(kind))
    monkeypatch.setattr(G.ref, "transfer_gap", lambda cell, pin, t, z, ramp, corner="TT":
                        SimpleNamespace(gap_V=REF_GAP[t]))
    monkeypatch.setattr(G.ref, "delay", lambda cell, pin, t, z, s, l, corner="TT", side=None, vdd=None:
                        SimpleNamespace(rise_s=REF_DELAY[(cell, t)][0], fall_s=REF_DELAY[(cell, t)][1]))


def study_doc():
    gain = [dict(device=k, t_nm=2.0, zeta=1e-3, vg_V=f * VDD, gain_simulated=REF_GAIN[k][i],
                 gain_formula=REF_GAIN[k][i]) for k in ("n", "p") for i, f in enumerate((0.5, 1.0))]
    hyst = [dict(level="cell", name="INVx1_ASAP7_75t_R:A", t_nm=t, zeta=1e-3, tunnelling=False,
                 state="free" if t == 2.0 else "hysteresis", gap_V=g, ramp_s=1e-6)
            for t, g in REF_GAP.items()]
    delay = [dict(cell=c, pin="A", t_nm=t, zeta=1e-3, rise_s=r, fall_s=f, mean_s=(r + f) / 2)
             for (c, t), (r, f) in REF_DELAY.items()]
    return dict(plan=dict(thickness_nm=[2.0, 3.0], zeta=[1e-3, 1e-2]), hysteresis=hyst, gain=gain,
                delay=delay, buffer=[], errors=[],
                conditions=dict(delay_slew_s=40e-12, delay_load_f=1.44e-15))


def judge(tmp_path, monkeypatch, doc, quantities=G.PART1):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    p = tmp_path / "fe" / "ci" / "study.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(doc) if isinstance(doc, dict) else doc)
    passed, figure, items, summary = G.run("ci", 1, quantities)
    return passed, {i["item"]: i for i in items}


def failing(items):
    return sorted(k for k, i in items.items() if not i["passed"])


def test_all_pass(tmp_path, monkeypatch, fake_ref):
    passed, items = judge(tmp_path, monkeypatch, study_doc())
    assert passed and not failing(items)
    assert {i["quantity"] for i in items.values()} == {"gain_simulated", "gain_formula", "cell_gap", "delay"}


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("key", ["gain_simulated", "gain_formula"])
def test_gain_just_past_the_relative_bound(tmp_path, monkeypatch, fake_ref, side, key):
    doc = study_doc()
    row = [r for r in doc["gain"] if r["device"] == "p" and r["vg_V"] == VDD][0]
    ref = row[key]
    row[key] = ref * (1 + side * REL * 1.001)
    passed, items = judge(tmp_path, monkeypatch, doc)
    assert not passed and failing(items) == [f"{key} p t=2 nm Vg={VDD:g} V"]
    row[key] = ref * (1 + side * REL * 0.999)
    passed, items = judge(tmp_path, monkeypatch, doc)
    assert passed


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("t, term", [(3.0, "relative"), (2.0, "floor")])
def test_cell_gap_each_term_and_side(tmp_path, monkeypatch, fake_ref, side, t, term):
    ref = REF_GAP[t]
    allowed = max(REL * ref, GAP_FLOOR)
    assert (allowed == REL * ref) == (term == "relative")
    doc = study_doc()
    row = [r for r in doc["hysteresis"] if r["t_nm"] == t][0]
    row["gap_V"] = ref + side * allowed * 1.001
    passed, items = judge(tmp_path, monkeypatch, doc)
    assert not passed and len(failing(items)) == 1 and failing(items)[0].startswith(f"cell_gap INVx1_ASAP7_75t_R:A t={t:g}")
    row["gap_V"] = ref + side * allowed * 0.999
    passed, _ = judge(tmp_path, monkeypatch, doc)
    assert passed


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("t, term", [(2.0, "relative"), (None, "floor")])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_each_term_side_and_edge(tmp_path, monkeypatch, fake_ref, side, t, term, edge):
    ref_ps = REF_DELAY[("INVx1_ASAP7_75t_R", t)][0 if edge == "rise" else 1] * 1e12
    allowed = max(REL * ref_ps, ABS_PS)
    assert (allowed == REL * ref_ps) == (term == "relative")
    doc = study_doc()
    row = [r for r in doc["delay"] if r["t_nm"] == t][0]
    row[f"{edge}_s"] = (ref_ps + side * allowed * 1.001) * 1e-12
    passed, items = judge(tmp_path, monkeypatch, doc)
    assert not passed and failing(items) == [f"delay INVx1_ASAP7_75t_R A t={t} zeta=0.001 {edge}"]
    row[f"{edge}_s"] = (ref_ps + side * allowed * 0.999) * 1e-12
    passed, _ = judge(tmp_path, monkeypatch, doc)
    assert passed


def test_rise_and_fall_swapped_is_caught(tmp_path, monkeypatch, fake_ref):
    doc = study_doc()
    row = [r for r in doc["delay"] if r["t_nm"] == 2.0][0]
    row["rise_s"], row["fall_s"] = row["fall_s"], row["rise_s"]
    passed, items = judge(tmp_path, monkeypatch, doc)
    assert not passed and len(failing(items)) == 2


def test_undecided_cell_points_are_not_judged_but_a_missing_quantity_fails(tmp_path, monkeypatch, fake_ref):
    doc = study_doc()
    for r in doc["hysteresis"]:
        r["state"] = "undecided"
    passed, items = judge(tmp_path, monkeypatch, doc)
    assert not passed and failing(items) == ["cell_gap: no item"]
    doc = study_doc()
    doc["gain"] = []
    passed, items = judge(tmp_path, monkeypatch, doc)
    assert not passed and failing(items) == ["gain: no item"]
    doc = study_doc()
    doc["delay"] = []
    passed, items = judge(tmp_path, monkeypatch, doc)
    assert not passed and failing(items) == ["delay: no item"]
    # asked for the gain only, the other quantities are not required
    passed, items = judge(tmp_path, monkeypatch, doc, ("gain",))
    assert passed


def test_study_run_error_fails(tmp_path, monkeypatch, fake_ref):
    doc = study_doc()
    doc["errors"] = [dict(job=["cell_point", ["INVx1_ASAP7_75t_R", "A"]], error="ngspice failed")]
    passed, items = judge(tmp_path, monkeypatch, doc)
    assert not passed and len(failing(items)) == 1 and failing(items)[0].startswith("study run error")


def test_missing_and_garbled_study_result_fail(tmp_path, monkeypatch, fake_ref):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    with pytest.raises(IcmilError):
        G.run("ci", 1)
    with pytest.raises(IcmilError):
        G.run("ci", 1, G.PART1)
    with pytest.raises(Exception):
        judge(tmp_path, monkeypatch, "{not json")
    rc = G.main(["--sample", "full", "--jobs", "1"])
    assert rc == 1
    doc = json.loads((tmp_path / "gates" / "fe_reference_TT_plain.json").read_text())
    assert doc["passed"] is False and "error" in doc["figure"]


def test_reference_failure_is_a_failing_item(tmp_path, monkeypatch, fake_ref):
    def broken(*a, **k):
        raise IcmilError("reference ngspice failed")
    monkeypatch.setattr(G.ref, "transfer_gap", broken)
    passed, items = judge(tmp_path, monkeypatch, study_doc())
    assert not passed and all(k.startswith("cell_gap") for k in failing(items)) and len(failing(items)) == 2


# ---- part 2: V_match, the asymmetry and the pin capacitance ----------------------------------
STEP = params().vdd_step_V
PC_REL = spec.accuracy()["pin_cap_rel"]
PC_ABS = spec.accuracy()["pin_cap_abs_fF"]
REF_VM = {"n": 0.6593, "p": 0.6596}
REF_PC = {("INVx1_ASAP7_75t_R", None): 0.30, ("INVx1_ASAP7_75t_R", 2.0): 1.00}   # one under the floor's reach


class FakeVM:
    def __init__(self, kind):
        self.v_match = REF_VM[kind]
        self.i_on_plain = 30e-6
        self.supplies = [0.3, 0.6, 0.7]
        self.i_on = [1e-6, 20e-6, 40e-6]


@pytest.fixture
def fake_ref2(monkeypatch, fake_ref):
    monkeypatch.setattr(G.ref, "v_match", lambda kind, t, corner="TT": FakeVM(kind))
    monkeypatch.setattr(G.ref, "pin_cap", lambda cell, pin, side, edge, t, z, vdd, slew, load, held=False,
                        corner="TT": REF_PC[(cell, t)])


def part2_doc():
    import numpy as np
    vm = [dict(device=k, t_nm=2.0, v_match_V=v, converged=True) for k, v in REF_VM.items()]
    asym = []
    for a, b in (("n", "p"), ("p", "n")):
        i = float(np.interp(REF_VM[b], [0.3, 0.6, 0.7], [1e-6, 20e-6, 40e-6]))
        asym.append(dict(t_nm=2.0, device=a, at_v_match_of=b, supply_V=REF_VM[b], i_on_A=i, rel_to_plain=i / 30e-6))
    pc = [dict(cell="INVx1_ASAP7_75t_R", pin="A", side={}, run="switching", edge="rise", t_nm=t,
               supply="nominal", vdd_V=VDD, cap_fF=c, slew_ps=40.0, load_fF=0.72)
          for (_, t), c in REF_PC.items()]
    imb = [dict(cell="INVx1_ASAP7_75t_R", pin="A", side={}, t_nm=t, supply=sup, vdd_V=v, slew_ps=320.0,
                load_fF=0.36, point="worst", rise_ps=REF_DELAY[("INVx1_ASAP7_75t_R", t)][0] * 1e12,
                fall_ps=REF_DELAY[("INVx1_ASAP7_75t_R", t)][1] * 1e12)
           for t, sup, v in ((None, "nominal", VDD), (2.0, "v_match_p", REF_VM["p"]))]
    return dict(zeta=1e-3, v_match=vm, asymmetry=asym, pin_cap=pc, errors=[],
                imbalance=dict(t_nm=2.0, delays=imb))


def judge2(tmp_path, monkeypatch, doc, quantities=G.PART2):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    p = tmp_path / "fe" / "ci" / "part2.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(doc))
    passed, figure, items, summary = G.run("ci", 1, quantities)
    return passed, {i["item"]: i for i in items}


def test_part2_all_pass(tmp_path, monkeypatch, fake_ref2):
    passed, items = judge2(tmp_path, monkeypatch, part2_doc())
    assert passed and {i["quantity"] for i in items.values()} == {"v_match", "asymmetry", "pin_cap", "imbalance"}


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("t, term", [(2.0, "relative"), (None, "floor")])
def test_imbalance_delay_each_term_and_side(tmp_path, monkeypatch, fake_ref2, side, t, term):
    ref_ps = REF_DELAY[("INVx1_ASAP7_75t_R", t)][1] * 1e12
    allowed = max(REL * ref_ps, ABS_PS)
    assert (allowed == REL * ref_ps) == (term == "relative")
    doc = part2_doc()
    row = [r for r in doc["imbalance"]["delays"] if r["t_nm"] == t][0]
    row["fall_ps"] = ref_ps + side * allowed * 1.001
    passed, items = judge2(tmp_path, monkeypatch, doc)
    assert not passed and len(failing(items)) == 1 and failing(items)[0].endswith(" fall")
    assert failing(items)[0].startswith("imbalance INVx1_ASAP7_75t_R A worst")
    row["fall_ps"] = ref_ps + side * allowed * 0.999
    assert judge2(tmp_path, monkeypatch, doc)[0]


@pytest.mark.parametrize("side", [+1, -1])
def test_v_match_just_past_the_supply_step(tmp_path, monkeypatch, fake_ref2, side):
    doc = part2_doc()
    doc["v_match"][1]["v_match_V"] = REF_VM["p"] + side * STEP * 1.001
    passed, items = judge2(tmp_path, monkeypatch, doc)
    assert not passed and failing(items) == ["v_match p t=2 nm"]
    doc["v_match"][1]["v_match_V"] = REF_VM["p"] + side * STEP * 0.999
    assert judge2(tmp_path, monkeypatch, doc)[0]


@pytest.mark.parametrize("side", [+1, -1])
def test_asymmetry_just_past_the_relative_bound(tmp_path, monkeypatch, fake_ref2, side):
    doc = part2_doc()
    a = doc["asymmetry"][0]
    ref = a["rel_to_plain"]
    a["rel_to_plain"] = ref * (1 + side * REL * 1.001)
    passed, items = judge2(tmp_path, monkeypatch, doc)
    assert not passed and failing(items) == ["i_on n at V_match,p t=2 nm"]
    a["rel_to_plain"] = ref * (1 + side * REL * 0.999)
    assert judge2(tmp_path, monkeypatch, doc)[0]


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("t, term", [(2.0, "relative"), (None, "floor")])
def test_pin_cap_each_term_and_side(tmp_path, monkeypatch, fake_ref2, side, t, term):
    ref = REF_PC[("INVx1_ASAP7_75t_R", t)]
    allowed = max(PC_REL * ref, PC_ABS)
    assert (allowed == PC_REL * ref) == (term == "relative")
    doc = part2_doc()
    row = [r for r in doc["pin_cap"] if r["t_nm"] == t][0]
    row["cap_fF"] = ref + side * allowed * 1.001
    passed, items = judge2(tmp_path, monkeypatch, doc)
    assert not passed and len(failing(items)) == 1 and failing(items)[0].startswith("pin_cap INVx1_ASAP7_75t_R A rise")
    row["cap_fF"] = ref + side * allowed * 0.999
    assert judge2(tmp_path, monkeypatch, doc)[0]


def test_part2_missing_rows_and_file(tmp_path, monkeypatch, fake_ref2):
    doc = part2_doc()
    doc["pin_cap"] = []
    passed, items = judge2(tmp_path, monkeypatch, doc)
    assert not passed and failing(items) == ["pin_cap: no item"]
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path / "empty"))
    with pytest.raises(IcmilError):
        G.run("ci", 1, G.PART2)
