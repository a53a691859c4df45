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


# ---- the fin scaling and V_opt search (vopt.json) --------------------------------------------
NAND2 = "NAND2xp5_ASAP7_75t_R"
V_OPT, S_OPT = 0.669581, 1.0          # the V_opt design of the planted search
V_LIB, S_LIB = 0.679581, 1.5          # the library's design
STATES = ("A=0,B=0", "A=0,B=1", "A=1,B=0", "A=1,B=1")


def ref_edge(pin, t, s, vdd, slew, load):
    """The fake reference's values of one edge (ps, fJ): smooth in every argument."""
    k = (1.0 if t is None else 1.1) * (0.7 / vdd) * (1.0 + 0.01 * s) * (1.0 if pin == "A" else 1.05)
    return {"delay_ps": {"rise": k * (20 + 0.05 * slew + 4 * load), "fall": k * (12 + 0.04 * slew + 3 * load)},
            "transition_ps": {"rise": k * (15 + 0.3 * slew + 6 * load), "fall": k * (10 + 0.3 * slew + 5 * load)},
            "energy_fJ": {"rise": 0.2 * vdd / 0.7 + 0.5 * load * vdd ** 2 + 0.0002 * slew,
                          "fall": 0.05 * vdd / 0.7 + 0.0001 * slew}}


def ref_leak(t, s, vdd):
    return {st: (1 + 0.2 * j) * 3e-11 * (vdd / 0.7) * (1 + 0.5 * (s - 1)) * (1.0 if t is None else 0.8)
            for j, st in enumerate(STATES)}


@pytest.fixture
def fake_vopt(monkeypatch):
    calls = {"edge": [], "leak": []}

    def delay(cell, pin, t, z, slew, load, corner="TT", side=None, vdd=None, nfin_scale=1.0):
        assert cell == NAND2 and side == {("B" if pin == "A" else "A"): pytest.approx(vdd)}
        assert (t is None) == (z is None)
        calls["edge"].append((pin, t, nfin_scale, round(vdd, 6), slew, load))
        v = ref_edge(pin, t, nfin_scale, vdd, slew, load)
        return SimpleNamespace(rise_s=v["delay_ps"]["rise"] * 1e-12, fall_s=v["delay_ps"]["fall"] * 1e-12,
                               rise_transition_s=v["transition_ps"]["rise"] * 1e-12,
                               fall_transition_s=v["transition_ps"]["fall"] * 1e-12,
                               energy_rise_J=v["energy_fJ"]["rise"] * 1e-15,
                               energy_fall_J=v["energy_fJ"]["fall"] * 1e-15,
                               side_energy_rise_J=-0.07e-15, side_energy_fall_J=0.07e-15)

    def leakage(cell, t, z, vdd, nfin_scale=1.0, corner="TT"):
        calls["leak"].append((t, nfin_scale, round(vdd, 6)))
        return ref_leak(t, nfin_scale, vdd)

    monkeypatch.setattr(G.ref, "delay", delay)
    monkeypatch.setattr(G.ref, "leakage", leakage)
    return calls


def _edge_row(pin, t, s, vdd, slew, load):
    v = ref_edge(pin, t, s, vdd, slew, load)
    return dict(what="edge", cell=NAND2, pin=pin, t_nm=t, s=s, vdd_V=vdd, slew_ps=slew, load_fF=load,
                leak_A={"high": 3e-11, "low": 5e-11}, window_s=4e-9, **v)


def _leak_row(t, s, vdd):
    return dict(what="leak", cell=NAND2, t_nm=t, s=s, vdd_V=vdd, leak_A=ref_leak(t, s, vdd), hold_s=6.4e-7)


def vopt_doc(sample="ci"):
    """A planted vopt.json: ci: the plain cell and s = 1, 1.5 at two supplies on the four decision
    points; full: also a middle grid point, a third supply and the library's design."""
    slews, loads = ((5.0, 320.0), (0.36, 23.04)) if sample == "ci" else ((5.0, 40.0, 320.0), (0.36, 1.44, 23.04))
    supplies = (0.659581, V_OPT) if sample == "ci" else (0.659581, V_OPT, V_LIB)
    designs = [(None, 1.0, VDD)] + [(2.0, s, v) for v in supplies for s in (1.0, 1.5)]
    runs = []
    for t, s, v in designs:
        runs += [_edge_row(pin, t, s, v, sl, ld) for pin in ("A", "B") for sl in slews for ld in loads]
        runs.append(_leak_row(t, s, v))
    doc = dict(sample=sample, t_nm=2.0, zeta_ohm_m=1e-3, errors=[], runs=runs,
               cells={NAND2: dict(v_opt_V=V_OPT, s=S_OPT, trace=[])})
    if sample == "full":
        doc["library"] = dict(vdd_V=V_LIB, s={NAND2: S_LIB})
    return doc


def judge_vopt(tmp_path, monkeypatch, doc, sample="ci"):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    p = tmp_path / "fe" / sample / "vopt.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(doc))
    passed, figure, items, summary = G.run(sample, 1, ("vopt",))
    return passed, {i["item"]: i for i in items}


def _row(doc, pin, t, s, vdd, slew, load):
    return [r for r in doc["runs"] if r["what"] == "edge" and r["pin"] == pin and r["t_nm"] == t
            and r["s"] == s and r["vdd_V"] == vdd and r["slew_ps"] == slew and r["load_fF"] == load][0]


def test_vopt_all_pass(tmp_path, monkeypatch, fake_vopt):
    doc = vopt_doc()
    passed, items = judge_vopt(tmp_path, monkeypatch, doc)
    assert passed and not failing(items)
    n_edge = sum(r["what"] == "edge" for r in doc["runs"])
    n_leak = sum(r["what"] == "leak" for r in doc["runs"])
    by_q = {}
    for i in items.values():
        by_q[i["quantity"]] = by_q.get(i["quantity"], 0) + 1
    assert by_q == {"vopt_delay": 2 * n_edge, "vopt_transition": 2 * n_edge, "vopt_energy": 2 * n_edge,
                    "vopt_leakage": 4 * n_leak}
    assert len(fake_vopt["edge"]) == n_edge and len(fake_vopt["leak"]) == n_leak
    # the plain rows ran at the nominal supply with s = 1 and no layer
    assert (("A", None, 1.0, VDD, 320.0, 23.04)) in fake_vopt["edge"]
    it = items[f"vopt energy {NAND2} A slew 320 ps load 0.36 fF t=2.0 at {V_OPT:.4f} V s=1.5 fall"]
    assert it["reference_side_inputs_fJ"] == pytest.approx(0.07) and it["allowed"] == pytest.approx(0.02)


def test_vopt_delay_just_past_the_relative_bound_too_high(tmp_path, monkeypatch, fake_vopt):
    doc = vopt_doc()
    row = _row(doc, "B", 2.0, 1.5, V_OPT, 320.0, 23.04)
    ref_ps = ref_edge("B", 2.0, 1.5, V_OPT, 320.0, 23.04)["delay_ps"]["rise"]
    assert REL * ref_ps > ABS_PS                       # the relative term decides
    row["delay_ps"]["rise"] = ref_ps * (1 + REL * 1.001)
    passed, items = judge_vopt(tmp_path, monkeypatch, doc)
    assert not passed and failing(items) == [
        f"vopt delay {NAND2} B slew 320 ps load 23.04 fF t=2.0 at {V_OPT:.4f} V s=1.5 rise"]
    row["delay_ps"]["rise"] = ref_ps * (1 + REL * 0.999)
    assert judge_vopt(tmp_path, monkeypatch, doc)[0]


def test_vopt_energy_just_past_its_floor_too_low(tmp_path, monkeypatch, fake_vopt):
    doc = vopt_doc()
    row = _row(doc, "A", None, 1.0, VDD, 5.0, 0.36)
    ref_fj = ref_edge("A", None, 1.0, VDD, 5.0, 0.36)["energy_fJ"]["fall"]
    assert REL * ref_fj < G.ENERGY_ABS_FJ == 0.02      # the floor decides
    row["energy_fJ"]["fall"] = ref_fj - G.ENERGY_ABS_FJ * 1.001
    passed, items = judge_vopt(tmp_path, monkeypatch, doc)
    assert not passed and failing(items) == [
        f"vopt energy {NAND2} A slew 5 ps load 0.36 fF t=None at {VDD:.4f} V s=1 fall"]
    row["energy_fJ"]["fall"] = ref_fj - G.ENERGY_ABS_FJ * 0.999
    assert judge_vopt(tmp_path, monkeypatch, doc)[0]


@pytest.mark.parametrize("side", [+1, -1])
def test_vopt_leak_just_past(tmp_path, monkeypatch, fake_vopt, side):
    doc = vopt_doc()
    row = [r for r in doc["runs"] if r["what"] == "leak" and r["t_nm"] == 2.0 and r["s"] == 1.0
           and r["vdd_V"] == V_OPT][0]
    ref_a = ref_leak(2.0, 1.0, V_OPT)["A=1,B=1"]
    allowed = max(REL * ref_a, G.LEAK_ABS_A)
    row["leak_A"]["A=1,B=1"] = ref_a + side * allowed * 1.001
    passed, items = judge_vopt(tmp_path, monkeypatch, doc)
    assert not passed and failing(items) == [f"vopt leakage {NAND2} t=2.0 at {V_OPT:.4f} V s=1 A=1,B=1"]
    row["leak_A"]["A=1,B=1"] = ref_a + side * allowed * 0.999
    assert judge_vopt(tmp_path, monkeypatch, doc)[0]
    # a state the product did not write fails
    del row["leak_A"]["A=0,B=0"]
    passed, items = judge_vopt(tmp_path, monkeypatch, doc)
    assert not passed and failing(items) == [f"vopt leakage {NAND2} t=2.0 at {V_OPT:.4f} V s=1 A=0,B=0"]


def test_vopt_missing_file_no_runs_and_run_errors_fail(tmp_path, monkeypatch, fake_vopt):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    with pytest.raises(IcmilError, match="vopt.json"):
        G.run("ci", 1, ("vopt",))
    rc = G.main(["--sample", "ci", "--jobs", "1", "--quantities", "vopt"])
    assert rc == 1
    out = json.loads((tmp_path / "gates" / "fe_reference_TT_plain.json").read_text())
    assert out["passed"] is False and "vopt.json" in out["figure"]["error"]
    doc = vopt_doc()
    del doc["runs"]
    doc["errors"] = []
    with pytest.raises(IcmilError, match="nothing to judge"):
        judge_vopt(tmp_path, monkeypatch, doc)
    doc = vopt_doc()
    doc["runs"] = [r for r in doc["runs"] if r["what"] == "leak"]
    doc["errors"] = [dict(job="_edge_job(...)", error="ngspice failed")]
    passed, items = judge_vopt(tmp_path, monkeypatch, doc)
    assert not passed and failing(items) == ["vopt run error _edge_job(...)"]


def test_vopt_no_item_is_a_failing_item(tmp_path, monkeypatch, fake_vopt):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    p = tmp_path / "fe" / "ci" / "vopt.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    doc = vopt_doc()
    del doc["runs"]
    p.write_text(json.dumps(doc))
    items = G.vopt_items("ci", 1)
    assert [i["item"] for i in items] == ["vopt: no item"] and not items[0]["passed"]
    assert "no 'runs'" in items[0]["error"]


def test_vopt_reference_that_raises_is_a_failing_item(tmp_path, monkeypatch, fake_vopt):
    good = G.ref.delay

    def sometimes(cell, pin, t, z, slew, load, corner="TT", side=None, vdd=None, nfin_scale=1.0):
        if nfin_scale == 1.5 and vdd == V_OPT and pin == "A" and slew == 5.0 and load == 0.36:
            raise IcmilError("reference ngspice failed")
        return good(cell, pin, t, z, slew, load, corner, side, vdd, nfin_scale)

    monkeypatch.setattr(G.ref, "delay", sometimes)
    passed, items = judge_vopt(tmp_path, monkeypatch, vopt_doc())
    name = f"vopt edge {NAND2} A slew 5 ps load 0.36 fF t=2.0 at {V_OPT:.4f} V s=1.5"
    assert not passed and failing(items) == [name]
    assert "reference could not run" in items[name]["error"]

    def no_leak(*a, **k):
        raise IcmilError("leakage did not settle")

    monkeypatch.setattr(G.ref, "delay", good)
    monkeypatch.setattr(G.ref, "leakage", no_leak)
    passed, items = judge_vopt(tmp_path, monkeypatch, vopt_doc())
    assert not passed and len(failing(items)) == 5 and all(k.startswith("vopt leakage") for k in failing(items))


def test_vopt_full_sample_row_selection(tmp_path, monkeypatch, fake_vopt):
    """full: the V_opt design (V_OPT, s=1), the library's (V_LIB, s=1.5) and the plain rows, at the
    four corners of the grid (5/320 ps x 0.36/23.04 fF), and their leak rows; nothing else."""
    doc = vopt_doc("full")
    edges, leaks = G.vopt_rows(doc, "full")
    want_designs = {(None, 1.0, VDD), (2.0, S_OPT, V_OPT), (2.0, S_LIB, V_LIB)}
    corners = {(sl, ld) for sl in (5.0, 320.0) for ld in (0.36, 23.04)}
    got = {(r["pin"], r["t_nm"], r["s"], r["vdd_V"], r["slew_ps"], r["load_fF"]) for r in edges}
    assert got == {(pin, t, s, v, sl, ld) for pin in ("A", "B") for t, s, v in want_designs
                   for sl, ld in corners}
    assert len(edges) == len(got) == 2 * 3 * 4
    assert {(r["t_nm"], r["s"], r["vdd_V"]) for r in leaks} == want_designs and len(leaks) == 3
    # the whole doc has more: the other s at each supply, the middle grid points
    assert sum(r["what"] == "edge" for r in doc["runs"]) == 7 * 2 * 9
    passed, items = judge_vopt(tmp_path, monkeypatch, doc, "full")
    assert passed and len(fake_vopt["edge"]) == 24 and len(fake_vopt["leak"]) == 3
    assert {(t, s, v) for _, t, s, v, _, _ in fake_vopt["edge"]} == {
        (None, 1.0, VDD), (2.0, S_OPT, round(V_OPT, 6)), (2.0, S_LIB, round(V_LIB, 6))}
    # the ci sample judges every row
    assert G.vopt_rows(doc, "ci") == ([r for r in doc["runs"] if r["what"] == "edge"],
                                      [r for r in doc["runs"] if r["what"] == "leak"])
    # no library: the V_opt design and the plain rows only
    del doc["library"]
    edges, leaks = G.vopt_rows(doc, "full")
    assert {(r["t_nm"], r["s"], r["vdd_V"]) for r in edges} == {(None, 1.0, VDD), (2.0, S_OPT, V_OPT)}
    assert len(edges) == 16 and len(leaks) == 2
