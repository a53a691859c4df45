"""Charge-split rows: held-output part = smallest holding-state value, switching part = largest
switching-state value, Miller = switching - held; tested on unequal states in both orders."""
import pytest

from icmil import IcmilError
from icmil.reports import charge_split_rows, histogram_line


def _res(states_rise, states_fall):
    return dict(corner="TT", kind="plain", cell="C", inputs=["A"], pincap={"slew_ps": 20.0, "load_fF": 2.88},
                caps={"A": {"rise": states_rise, "fall": states_fall}})


def st(kind, c, name="s"):
    return {"state": name, "kind": kind, "C_fF": c}


@pytest.mark.parametrize("order", [1, -1])
def test_held_is_least_switching_is_greatest_in_both_orders(order):
    rise = [st("holding", 0.30, "h1"), st("holding", 0.25, "h2"),
            st("switching", 0.40, "s1"), st("switching", 0.45, "s2")][::order]
    fall = [st("holding", 0.20), st("switching", 0.35)][::order]
    rows = {r["edge"]: r for r in charge_split_rows([_res(rise, fall)])}
    assert rows["rise"]["held_output_fF"] == 0.25 and rows["rise"]["switching_fF"] == 0.45
    assert rows["rise"]["miller_fF"] == pytest.approx(0.20)
    assert rows["fall"]["miller_fF"] == pytest.approx(0.15)


def test_pin_without_holding_state_has_no_miller_split():
    rows = charge_split_rows([_res([st("switching", 3.4)], [st("switching", 3.3)])])
    assert rows[0]["held_output_fF"] == "" and rows[0]["miller_fF"] == ""
    assert rows[0]["holding_states"].startswith("none")


def test_missing_switching_state_is_an_error():
    with pytest.raises(IcmilError):
        charge_split_rows([_res([st("holding", 0.3)], [st("switching", 0.3)])])


def test_histogram_counts_every_error_once():
    line = histogram_line([0.0, 0.004, 0.006, 0.2, 0.3, 0.3])
    assert sum(int(x) for x in line.split()) == 6
