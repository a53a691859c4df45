"""The ferroelectric study's CI sample (icmil.fe.study and icmil.fe.part2, sample "ci"), run fresh once per session
(its run cache B/fe/runs removed first; ICMIL_REUSE_BUILD=1 keeps it while developing), and its
gate against the independent reference (icmil.gates.fe_reference). The sample: one thickness each
side of the cell-level limit of the full study (docs/fe_study.md), two zeta values, n and p
devices, INVx1."""
import json
import os
import shutil
import subprocess
import sys

import pytest

from icmil import build_dir, spec
from icmil.fe import params, study

CI_OUT = "ci"


@pytest.fixture(scope="session")
def fe_ci():
    b = build_dir()
    runs = b / "fe" / "runs"
    if os.environ.get("ICMIL_REUSE_BUILD") != "1" and runs.exists():
        shutil.rmtree(runs)
    jobs = len(os.sched_getaffinity(0))
    r = subprocess.run([sys.executable, "-m", "icmil.fe.study", "--sample", "ci", "--jobs", str(jobs)],
                       capture_output=True, text=True)
    print(r.stdout[-3000:])
    assert r.returncode == 0, f"icmil.fe.study --sample ci failed ({r.returncode}):\n{r.stdout}\n{r.stderr}"
    doc = json.loads((b / "fe" / CI_OUT / "study.json").read_text())
    r = subprocess.run([sys.executable, "-m", "icmil.fe.part2", "--sample", "ci", "--jobs", str(jobs)],
                       capture_output=True, text=True)
    print(r.stdout[-3000:])
    assert r.returncode == 0, f"icmil.fe.part2 --sample ci failed ({r.returncode}):\n{r.stdout}\n{r.stderr}"
    doc["part2"] = json.loads((b / "fe" / CI_OUT / "part2.json").read_text())
    r = subprocess.run([sys.executable, "-m", "icmil.fe.vopt", "--sample", "ci", "--jobs", str(jobs)],
                       capture_output=True, text=True)
    print(r.stdout[-3000:])
    assert r.returncode == 0, f"icmil.fe.vopt --sample ci failed ({r.returncode}):\n{r.stdout}\n{r.stderr}"
    doc["vopt"] = json.loads((b / "fe" / CI_OUT / "vopt.json").read_text())
    return doc


def _rows(doc, level, name=None, t=None, zeta=None):
    return [r for r in doc["hysteresis"] if "error" not in r and r["level"] == level
            and not r["tunnelling"] and (name is None or r["name"] == name)
            and (t is None or r["t_nm"] == t) and (zeta is None or r["zeta"] == zeta)]


def test_sample_is_what_the_issue_asks():
    s = study.CI_SAMPLE
    assert len(s["zeta"]) >= 2 and len(s["thickness_nm"]) >= 2
    assert set(s["zeta"]) <= set(params().zeta_sweep)
    assert set(s["thickness_nm"]) <= set(params().thickness_plan_nm)


def test_every_point_of_the_sample_ran(fe_ci):
    assert not fe_ci["errors"], fe_ci["errors"]
    pl = fe_ci["plan"]
    for t in pl["thickness_nm"]:
        for z in pl["zeta"]:
            for kind in study.DEVICES:
                assert len(_rows(fe_ci, "device", kind, t, z)) == 1
            assert len(_rows(fe_ci, "cell", "INVx1_ASAP7_75t_R:A", t, z)) == 1


def test_sample_straddles_the_cell_limit(fe_ci):
    """The thinner sample thickness is free at cell level at every zeta run and the thicker one is
    decided as hysteresis at one zeta at least and free at none: one each side of the limit."""
    thin, thick = sorted(fe_ci["plan"]["thickness_nm"])[:2]
    inv = "INVx1_ASAP7_75t_R:A"
    assert all(r["state"] == "free" for r in _rows(fe_ci, "cell", inv, thin)), _rows(fe_ci, "cell", inv, thin)
    thick_rows = _rows(fe_ci, "cell", inv, thick)
    assert any(r["state"] == "hysteresis" for r in thick_rows), thick_rows
    assert not any(r["state"] == "free" for r in thick_rows), thick_rows
    assert fe_ci["kept_thickness_nm"] == [thin]


def test_devices_free_both_verdicts(fe_ci):
    for r in _rows(fe_ci, "device"):
        assert r["state"] == "free", r
    for s in fe_ci["static"]:
        assert s["folds"] is False and s["fold_width_V"] == 0.0, s


def test_gain_formula_and_simulation_agree(fe_ci):
    """The formula with C_int from the device's own simulated gate charge against the simulated
    dV(GI)/dV(G): planning measured 0.4 %; every point of the CI sample within 2 %."""
    assert fe_ci["gain"], "no gain row"
    vdd = spec.corner("TT").vdd_V
    at_vdd = [r for r in fe_ci["gain"] if abs(r["vg_V"] - vdd) < 1e-9]
    assert {r["device"] for r in at_vdd} == set(study.DEVICES)
    for r in fe_ci["gain"]:
        assert r["gain_formula"] > 1.0 and r["gain_simulated"] > 1.0, r
        assert abs(r["rel_diff"]) < 0.02, r
    assert len({r["vg_V"] for r in fe_ci["gain"]}) >= 6


def test_damping_and_buffer_rows(fe_ci):
    assert fe_ci["damping"] and all(d.get("zeta_within") is not None for d in fe_ci["damping"]), fe_ci["damping"]
    assert any(r["t_nm"] is None for r in fe_ci["buffer"]) and any(r["t_nm"] is not None for r in fe_ci["buffer"])


def test_run_report_names_run_and_not_run(fe_ci):
    text = (build_dir() / "fe" / CI_OUT / "run_report.txt").read_text()
    for key in ("corners run: TT; not run: FF, SS", "thicknesses run (nm):", "zeta run (Ohm*m):",
                "not run:", "kept thicknesses (nm): ", "gain at VDD", "Table II"):
        assert key in text, key


def test_reference_gate_passes(fe_ci):
    r = subprocess.run([sys.executable, "-m", "icmil.gates.fe_reference", "--sample", "ci"],
                       capture_output=True, text=True)
    print(r.stdout)
    assert r.returncode == 0, f"fe_reference gate failed:\n{r.stdout}\n{r.stderr}"
    doc = json.loads((build_dir() / "gates" / "fe_reference_TT_plain.json").read_text())
    assert doc["passed"] is True and doc["items"]
    kinds = {i["quantity"] for i in doc["items"]}
    assert {"gain_simulated", "gain_formula", "cell_gap", "delay", "v_match", "asymmetry", "pin_cap"} <= kinds, kinds


def test_part2_v_match_and_pin_cap(fe_ci):
    """Part 2's CI sample (icmil.fe.part2): V_match of n and p at 2 nm below VDD, converged over two
    ramp lengths, the layer's device above the plain on-current at VDD, the asymmetry both ways,
    and INVx1's pin capacitance raised by the layer at the nominal supply and at V_match,p."""
    p2 = fe_ci["part2"]
    vdd = spec.corner("TT").vdd_V
    assert not p2["errors"], p2["errors"]
    vm = {r["device"]: r for r in p2["v_match"]}
    assert set(vm) == {"n", "p"}
    for r in vm.values():
        assert 0.3 < r["v_match_V"] < vdd and r["converged"], r
        assert r["i_on_fe_at_vdd_A"] > r["i_on_plain_A"], r
    assert {a["device"] for a in p2["asymmetry"]} == {"n", "p"}
    summ = p2["pin_cap_summary"]
    assert {s["supply"] for s in summ} == {"nominal", "v_match_p"}
    for s in summ:
        assert s["ratio"] > 1.0, s


def test_vopt_sample_runs_every_s_and_supply(fe_ci):
    """The fin scaling and V_opt search's CI sample (icmil.fe.vopt): NAND2xp5 at V_match,p and one
    supply step above it, each s of the sample, judged at the decision points against the plain
    cell at the nominal supply, with its power; the best s per supply."""
    from icmil.fe import vopt
    v = fe_ci["vopt"]
    assert not v["errors"], v["errors"]
    s_ci = vopt.SAMPLES["ci"]["s"]
    assert len(s_ci) >= 1 and set(s_ci) <= set(params().fin_scale_s)
    o = v["cells"]["NAND2xp5_ASAP7_75t_R"]
    vm = v["v_match_p_V"]
    assert [t["vdd_V"] for t in o["trace"]] == pytest.approx([vm, vm + params().vdd_step_V], abs=1e-6)
    for step in o["trace"]:
        assert sorted(d["s"] for d in step["designs"]) == sorted(s_ci)
        for d in step["designs"]:
            assert "error" not in d, d
            assert 0.5 < d["worst_ratio"] < 3 and d["total_W"] > 0 and d["dynamic_W"] > 0 and d["leakage_W"] > 0, d
            assert len(d["deciding_point"]) == 2
        assert step["best_s"] in s_ci
    # a higher supply makes the same design faster
    r = {(t["vdd_V"], d["s"]): d["worst_ratio"] for t in o["trace"] for d in t["designs"]}
    for s in s_ci:
        assert r[(o["trace"][1]["vdd_V"], s)] < r[(o["trace"][0]["vdd_V"], s)]
    assert v["power_table"], "no power rows"
    text = (build_dir() / "fe" / CI_OUT / "run_report.txt").read_text()
    assert vopt.REPORT_MARK in text and "fin scale s run:" in text and "supplies run (V):" in text
