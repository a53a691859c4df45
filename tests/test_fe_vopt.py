"""The fin scaling and V_opt search of the ferroelectric study (icmil.fe.vopt, icmil.fe.layer) on
planted runs, without a simulator: the fin rounding, the best design's choice, the search's stop
rule, the library's supply and the power's mean. The CI sample runs on ngspice in
tests/test_fe_study.py."""
import shutil

import pytest

from icmil import IcmilError
from icmil.fe import layer, params, vopt

NAND2 = "NAND2xp5_ASAP7_75t_R"


@pytest.mark.parametrize("nfin,s,want", [(2, 1.0, 2), (2, 1.5, 3), (1, 2.5, 3), (3, 1.5, 5), (2, 1.25, 3),
                                         (3, 1.1, 3), (1, 0.2, 1), (6, 4.5, 27)])
def test_scaled_nfin_rounds_to_the_nearest_fin_halves_up(nfin, s, want):
    assert layer.scaled_nfin(nfin, s) == want


@pytest.mark.parametrize("bad", [0, -1.0])
def test_scaled_nfin_bad_scale(bad):
    with pytest.raises(IcmilError):
        layer.scaled_nfin(2, bad)


def test_scale_n_fins_touches_only_n_devices():
    text = (".SUBCKT X A VDD VSS Y\n"
            "NMM0 Y A VSS VSS nmos_rvt w=54n l=20n nfin=2\n"
            "NMM1 Y A VDD VDD pmos_rvt w=54n l=20n nfin=2\n.ends\n")
    new, changed = layer.scale_n_fins(text, "X", 2.5)
    lines = new.splitlines()
    assert "nfin=5" in lines[1] and "w=1.350000e-07" in lines[1]
    assert lines[2] == "NMM1 Y A VDD VDD pmos_rvt w=54n l=20n nfin=2"
    assert changed == [("NMM0", 2, 5)]
    same, _ = layer.scale_n_fins(text, "X", 1.0)
    assert same.splitlines() == text.splitlines()


def _row(s, ratio, total, iso_lim=None):
    lim = params().iso_delay_rel if iso_lim is None else iso_lim
    return {"s": s, "worst_ratio": ratio, "iso": ratio <= 1 + lim, "total_W": total}


@pytest.mark.parametrize("order", [1, -1])
def test_best_is_the_iso_design_of_least_power(order):
    rows = [_row(1.0, 1.05, 3e-9), _row(2.0, 1.02, 2e-9), _row(3.0, 1.30, 1e-9)][::order]
    assert vopt.pick_best(rows)["s"] == 2.0          # s=3 has less power but is not iso-delay


@pytest.mark.parametrize("order", [1, -1])
def test_best_without_iso_is_the_smallest_worst_ratio(order):
    rows = [_row(1.0, 1.25, 1e-9), _row(2.0, 1.15, 5e-9), _row(3.0, 1.40, 1e-10)][::order]
    best = vopt.pick_best(rows)
    assert best["s"] == 2.0 and not best["iso"]


def test_best_skips_failed_designs():
    assert vopt.pick_best([{"s": 1.0, "error": "x"}]) is None
    assert vopt.pick_best([{"s": 1.0, "error": "x"}, _row(2.0, 1.0, 1e-9)])["s"] == 2.0


class FakeRuns:
    """Planted runs: the worst delay and power of each (s, supply) from functions of them."""

    def __init__(self, delay, total):
        self.delay, self.total = delay, total
        self.rows, self.errors, self.batches = {}, [], []

    def ensure(self, jobs, label):
        self.batches.append(label)


def plant(monkeypatch, delay, total):
    runs = FakeRuns(delay, total)

    def worst(runs_, cell, t, s, vdd, points):
        return {pt: (100.0 if t is None else delay(s, vdd, pt)) for pt in points}

    def pw(runs_, cell, t, s, vdd):
        return {"total_W": total(s, vdd), "dynamic_W": total(s, vdd), "leakage_W": 0.0, "energy_fJ": 0.0}

    monkeypatch.setattr(vopt, "worst_delays", worst)
    monkeypatch.setattr(vopt, "power", pw)
    return runs


PTS = {NAND2: [(5.0, 0.36), (320.0, 0.36)]}


def test_search_stops_when_the_power_rises(monkeypatch):
    # delay falls with the supply, iso-delay (<= 110 ps) from 0.67 V; power least at 0.69 V
    runs = plant(monkeypatch, lambda s, v, pt: 100.0 * (1 + 10 * (0.675 - v)) + (5 if s == 2.0 else 0),
                 lambda s, v: (v - 0.69) ** 2 + 1e-9 * s)
    res, _ = vopt.search(runs, [NAND2], (1.0, 2.0), 0.65, PTS)
    o = res[NAND2]
    assert o["v_opt_V"] == pytest.approx(0.69) and o["s"] == 1.0
    assert [t["vdd_V"] for t in o["trace"]] == pytest.approx([0.65, 0.66, 0.67, 0.68, 0.69, 0.70])
    assert "rose" in o["stop"]


def test_search_takes_the_deciding_point_as_the_worst(monkeypatch):
    # one point misses, the other passes: the design is not iso-delay at that supply
    runs = plant(monkeypatch, lambda s, v, pt: 115.0 if pt[0] == 320.0 else 90.0, lambda s, v: 1e-9)
    res, _ = vopt.search(runs, [NAND2], (1.0,), 0.65, PTS, steps=1)
    d = res[NAND2]["trace"][0]["designs"][0]
    assert d["deciding_point"] == [320.0, 0.36] and d["worst_ratio"] == pytest.approx(1.15)
    assert not d["iso"] and d["misses"] == [[320.0, 0.36]]
    assert res[NAND2]["v_opt_V"] is None


def test_search_fixed_steps_runs_that_many_supplies(monkeypatch):
    runs = plant(monkeypatch, lambda s, v, pt: 100.0, lambda s, v: v)
    res, _ = vopt.search(runs, [NAND2], (1.0, 1.5), 0.66, PTS, steps=2)
    assert [t["vdd_V"] for t in res[NAND2]["trace"]] == pytest.approx([0.66, 0.67])
    assert res[NAND2]["v_opt_V"] == pytest.approx(0.66)       # power rises at the second step


def test_search_is_bounded_by_count(monkeypatch):
    runs = plant(monkeypatch, lambda s, v, pt: 200.0, lambda s, v: 1e-9)   # never iso-delay
    res, _ = vopt.search(runs, [NAND2], (1.0,), 0.66, PTS)
    top = 0.70 + vopt.V_MAX_ABOVE_NOMINAL_V
    assert res[NAND2]["trace"][-1]["vdd_V"] == pytest.approx(top)
    assert res[NAND2]["v_opt_V"] is None and "top" in res[NAND2]["stop"]


@pytest.mark.parametrize("order", [1, -1])
def test_library_supply_is_the_weighted_mean_on_the_grid(order):
    cells = [("a", 0.70), ("b", 0.66), ("c", 0.90)][::order]
    v_opts = dict(cells)
    mean, v = vopt.library_supply(v_opts, {"a": 1, "b": 3, "c": 0}, 0.6596)
    assert mean == pytest.approx((0.70 + 3 * 0.66) / 4)
    assert v == pytest.approx(0.6696)                 # 0.67 -> nearest 0.6596 + k * 0.01


def test_library_supply_needs_a_weight():
    with pytest.raises(IcmilError):
        vopt.library_supply({"a": 0.7}, {"a": 0}, 0.66)


def test_power_is_the_mean_over_arcs_and_edges_plus_leakage(monkeypatch):
    p = params()

    class R:
        def get(self, fn, args):
            if fn is vopt._leak_job:
                return {"leak_A": {"A=0,B=0": 1e-10, "A=0,B=1": 3e-10, "A=1,B=0": 2e-10, "A=1,B=1": 2e-10}}
            pin = args[1]
            return {"energy_fJ": {"rise": 0.4, "fall": 0.2} if pin == "A" else {"rise": 0.6, "fall": 0.0}}

    monkeypatch.setattr(vopt, "worst_case_point", lambda c: (320.0, 0.36))
    pw = vopt.power(R(), NAND2, 2.0, 1.0, 0.7)
    assert pw["energy_fJ"] == pytest.approx(0.3)
    assert pw["dynamic_W"] == pytest.approx(0.3e-15 * p.power_toggle_rate_per_ns * 1e9)
    assert pw["leakage_W"] == pytest.approx(2e-10 * 0.7)
    assert pw["total_W"] == pytest.approx(pw["dynamic_W"] + pw["leakage_W"])


@pytest.mark.skipif(shutil.which("yosys") is None, reason="never skipped in CI: .ci/run requires yosys")
def test_occurrence_weights_count_the_mapped_gates():
    w = vopt.occurrence_weights()
    assert set(w) == set(vopt.CELLS)
    assert w["NAND2xp5_ASAP7_75t_R"] > 0 and w["INVx1_ASAP7_75t_R"] > 0 and w["OR2x2_ASAP7_75t_R"] > 0


def test_vopt_needs_part2(tmp_path, monkeypatch):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    with pytest.raises(IcmilError, match="part2.json missing"):
        vopt.vopt("ci", workers=1, out=tmp_path)
