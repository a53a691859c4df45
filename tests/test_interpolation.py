"""Every table look-up a gate uses, at a point in the last interval of both axes with unequal
fractions (0.3 of the way along slew, 0.8 along load) on a table whose four corners there all
differ, against the bilinear value worked out by hand: the calculator (icmil.calc.lookup, and
icmil.calc.table_value through the table's lu_table_template in both variable orders; the dcalc
and multicorner gates), the reference's bilinear interpolation (icmil.reference.judge.bilinear,
after judge.table_axes; the unseen gate) and the ferroelectric library gate's own
(icmil.gates.fe_library.bilinear). For each, a copy with the axes' weights swapped is written
here, and the same expectation rejects it: the test would catch the swap."""
import bisect

import pytest

from icmil import calc
from icmil.gates import fe_library
from icmil.reference import judge

SLEW = [5.0, 10.0, 20.0, 40.0]                 # index along slew (ps)
LOAD = [0.5, 1.0, 3.0, 7.0]                    # index along load (fF)
# values[i][j] at SLEW[i], LOAD[j]; the last cell's corners 23, 31, 47, 61 all differ, and
# v(slew 20, load 7) - v(slew 40, load 3) is not 0, so swapping the weights moves the value
VALUES = [[1.0, 2.0, 4.0, 7.0],
          [3.0, 5.0, 9.0, 13.0],
          [6.0, 11.0, 23.0, 31.0],
          [8.0, 17.0, 47.0, 61.0]]
U, W = 0.3, 0.8                                # fraction along slew, along load
S = SLEW[2] + U * (SLEW[3] - SLEW[2])          # 26 ps
L = LOAD[2] + W * (LOAD[3] - LOAD[2])          # 6.2 fF
# bilinear by hand in the cell (20..40 ps, 3..7 fF): corners v00 = 23 (20, 3), v01 = 31 (20, 7),
# v10 = 47 (40, 3), v11 = 61 (40, 7)
WANT = (1 - U) * (1 - W) * 23.0 + (1 - U) * W * 31.0 + U * (1 - W) * 47.0 + U * W * 61.0
SWAPPED = (1 - W) * (1 - U) * 23.0 + (1 - W) * U * 31.0 + W * (1 - U) * 47.0 + W * U * 61.0


def test_the_point_and_the_hand_value():
    assert (S, L) == pytest.approx((26.0, 6.2))
    assert WANT == pytest.approx(0.7 * 0.2 * 23 + 0.7 * 0.8 * 31 + 0.3 * 0.2 * 47 + 0.3 * 0.8 * 61)
    assert WANT == pytest.approx(38.04) and SWAPPED == pytest.approx(46.04)
    corners = [VALUES[2][2], VALUES[2][3], VALUES[3][2], VALUES[3][3]]
    assert len(set(corners)) == 4


def expect(lookup):
    """The expectation every look-up is held to: the hand value at the unequal-fraction point in
    the last interval, and the four grid corners of that cell."""
    assert lookup(SLEW, LOAD, VALUES, S, L) == pytest.approx(WANT, rel=1e-12)
    for i, j in ((2, 2), (2, 3), (3, 2), (3, 3)):
        assert lookup(SLEW, LOAD, VALUES, SLEW[i], LOAD[j]) == pytest.approx(VALUES[i][j], rel=1e-12)


# ---- the look-ups a gate uses, each as f(slew_axis, load_axis, values_by_slew, slew, load) -----
def calc_lookup(slew, load, values, s, l):
    return calc.lookup({"index_1": slew, "index_2": load, "values": values}, s, l)


HEADER_SLEW_FIRST = {"t_sl": {"variable_1": "input_net_transition",
                              "variable_2": "total_output_net_capacitance"}}
HEADER_LOAD_FIRST = {"t_ls": {"variable_1": "total_output_net_capacitance",
                              "variable_2": "input_net_transition"}}


def calc_table_value_slew_first(slew, load, values, s, l):
    table = {"template": "t_sl", "index_1": slew, "index_2": load, "values": values}
    return calc.table_value(table, s, l, calc.template_variables(HEADER_SLEW_FIRST), HEADER_SLEW_FIRST)


def calc_table_value_load_first(slew, load, values, s, l):
    """The same table written load first (index_1 the load axis, values transposed)."""
    table = {"template": "t_ls", "index_1": load, "index_2": slew,
             "values": [list(col) for col in zip(*values)]}
    return calc.table_value(table, s, l, calc.template_variables(HEADER_LOAD_FIRST), HEADER_LOAD_FIRST)


def reference_bilinear(slew, load, values, s, l):
    return judge.bilinear(slew, load, values, s, l)


def reference_bilinear_load_first(slew, load, values, s, l):
    """As the unseen gate reads a table: judge.table_axes (here of a load-first table), then
    judge.bilinear on slew and load."""
    header = {"templates": HEADER_LOAD_FIRST}
    table = {"template": "t_ls", "index_1": load, "index_2": slew,
             "values": [list(col) for col in zip(*values)]}
    s_idx, l_idx, vals = judge.table_axes(header, table)
    return judge.bilinear(s_idx, l_idx, vals, s, l)


def fe_library_bilinear(slew, load, values, s, l):
    return fe_library.bilinear(slew, load, values, s, l)


LOOKUPS = {"calc.lookup": calc_lookup, "calc.table_value (slew first)": calc_table_value_slew_first,
           "calc.table_value (load first)": calc_table_value_load_first,
           "reference judge.bilinear": reference_bilinear,
           "reference judge.table_axes + bilinear (load first)": reference_bilinear_load_first,
           "fe_library.bilinear": fe_library_bilinear}


@pytest.mark.parametrize("name", list(LOOKUPS))
def test_last_interval_unequal_fractions(name):
    expect(LOOKUPS[name])


# ---- copies with the axes' weights swapped: the expectation above rejects each ---------------
def calc_lookup_swapped(slew, load, values, s, l):
    """icmil.calc.lookup's interpolation with dx1 and dx2 exchanged in the weights."""
    k1 = min(max(bisect.bisect_right(slew, s) - 1, 0), len(slew) - 2)
    k2 = min(max(bisect.bisect_right(load, l) - 1, 0), len(load) - 2)
    dx1 = (s - slew[k1]) / (slew[k1 + 1] - slew[k1])
    dx2 = (l - load[k2]) / (load[k2 + 1] - load[k2])
    dx1, dx2 = dx2, dx1
    y00, y10 = values[k1][k2], values[k1 + 1][k2]
    y01, y11 = values[k1][k2 + 1], values[k1 + 1][k2 + 1]
    return ((1 - dx1) * (1 - dx2) * y00 + dx1 * (1 - dx2) * y10
            + dx1 * dx2 * y11 + (1 - dx1) * dx2 * y01)


def reference_bilinear_swapped(slew, load, values, s, l):
    """icmil.reference.judge.bilinear with u and w exchanged."""
    i = max(k for k in range(len(slew) - 1) if slew[k] <= s)
    j = max(k for k in range(len(load) - 1) if load[k] <= l)
    u = (s - slew[i]) / (slew[i + 1] - slew[i])
    w = (l - load[j]) / (load[j + 1] - load[j])
    u, w = w, u
    return ((1 - u) * (1 - w) * values[i][j] + (1 - u) * w * values[i][j + 1]
            + u * (1 - w) * values[i + 1][j] + u * w * values[i + 1][j + 1])


def table_value_swapped(slew, load, values, s, l):
    """calc.table_value's path (table_axes, then the look-up) with the swapped look-up."""
    header = {"templates": HEADER_LOAD_FIRST}
    table = {"template": "t_ls", "index_1": load, "index_2": slew,
             "values": [list(col) for col in zip(*values)]}
    s_idx, l_idx, vals = judge.table_axes(header, table)
    return calc_lookup_swapped(s_idx, l_idx, vals, s, l)


SWAPPED_COPIES = {"calc.lookup": calc_lookup_swapped, "calc.table_value": table_value_swapped,
                  "reference judge.bilinear": reference_bilinear_swapped,
                  "fe_library.bilinear": reference_bilinear_swapped}


@pytest.mark.parametrize("name", list(SWAPPED_COPIES))
def test_a_copy_with_the_weights_swapped_is_rejected(name):
    f = SWAPPED_COPIES[name]
    assert f(SLEW, LOAD, VALUES, S, L) == pytest.approx(SWAPPED, rel=1e-12)
    with pytest.raises(AssertionError):
        expect(f)
