"""The ferroelectric study part 2's first items (icmil.fe.part2): V_match's interpolation, the
asymmetry, the pin-capacitance summary (greatest over side states, in both orders) and bad input.
The CI sample of part 2 runs in tests/test_fe_study.py."""
import numpy as np
import pytest

from icmil import IcmilError
from icmil.fe import part2


def test_v_at_interpolates_off_grid_and_in_the_last_interval():
    v = np.array([0.0, 0.1, 0.2, 0.3])
    i = np.array([0.0, 1.0, 3.0, 7.0])
    assert part2._v_at(v, i, 2.0) == pytest.approx(0.15)
    assert part2._v_at(v, i, 6.0) == pytest.approx(0.275)       # last interval
    assert part2._v_at(v, i, 7.0) == pytest.approx(0.3)
    with pytest.raises(IcmilError):
        part2._v_at(v, i, 7.5)                                    # never reached
    with pytest.raises(IcmilError):
        part2._v_at(v, i, -1.0)                                   # reached at the first sample


def test_asymmetry_reads_each_type_at_the_others_v_match():
    v = [0.0, 0.5, 0.6, 0.7]
    rows = [dict(device="n", t_nm=2.0, v_match_V=0.65, i_on_plain_A=10.0, curve=[v, [0, 4, 8, 12]]),
            dict(device="p", t_nm=2.0, v_match_V=0.55, i_on_plain_A=20.0, curve=[v, [0, 10, 20, 30]])]
    a = {r["device"]: r for r in part2.asymmetry(rows)}
    assert a["n"]["supply_V"] == 0.55 and a["n"]["i_on_A"] == pytest.approx(6.0)
    assert a["n"]["rel_to_plain"] == pytest.approx(0.6)
    assert a["p"]["supply_V"] == 0.65 and a["p"]["i_on_A"] == pytest.approx(25.0)
    assert part2.asymmetry(rows[:1]) == []


@pytest.mark.parametrize("order", [1, -1])
def test_pincap_summary_takes_the_greatest_state_and_edge(order):
    base = dict(cell="X", pin="A", supply="nominal", vdd_V=0.7)
    rows = [dict(base, side={"B": 1}, run="switching", edge="rise", t_nm=2.0, cap_fF=0.50),
            dict(base, side={"B": 0}, run="holding", edge="rise", t_nm=2.0, cap_fF=0.40),
            dict(base, side={"B": 1}, run="switching", edge="fall", t_nm=2.0, cap_fF=0.45),
            dict(base, side={"B": 1}, run="switching", edge="rise", t_nm=None, cap_fF=0.30),
            dict(base, side={"B": 0}, run="holding", edge="fall", t_nm=None, cap_fF=0.35)][::order]
    s, = part2.pincap_summary(rows)
    assert s["cap_fe_fF"] == 0.50 and s["cap_plain_fF"] == 0.35
    assert s["ratio"] == pytest.approx(0.50 / 0.35)


def test_source_runs_count_only_without_a_holding_state():
    base = dict(cell="INV", pin="A", supply="nominal", vdd_V=0.7, side={})
    rows = [dict(base, run="switching", edge="rise", t_nm=2.0, cap_fF=0.40),
            dict(base, run="source", edge="rise", t_nm=2.0, cap_fF=0.90),
            dict(base, run="switching", edge="rise", t_nm=None, cap_fF=0.33)]
    s, = part2.pincap_summary(rows)
    assert s["cap_fe_fF"] == 0.40


def test_bad_input(tmp_path, monkeypatch):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    with pytest.raises(IcmilError):
        part2.part2("nokit")
    with pytest.raises(IcmilError):
        part2.part2("ci", thicknesses=[2.5])
    with pytest.raises(IcmilError):
        part2.part2("ci", thicknesses=[0])
    assert not any(tmp_path.iterdir())
