"""Liberty writer: pin-capacitance values from the measured side states, source runs left out
(Icmil specification, [pin_capacitance]), in both orders; fragment contents, and the merge's checks."""
import json

import pytest

from icmil import IcmilError, liberty_io, libwrite


def states(hold, switch):
    return [{"state": "s0", "kind": "holding", "C_fF": hold},
            {"state": "s1", "kind": "switching", "C_fF": switch}]


@pytest.mark.parametrize("rise,fall", [((0.30, 0.45), (0.28, 0.35)), ((0.45, 0.30), (0.35, 0.28)),
                                       ((0.30, 0.45), (0.50, 0.20))])
def test_pin_caps_take_least_and_greatest_in_both_orders(rise, fall):
    c = libwrite.pin_caps({"rise": states(*rise), "fall": states(*fall)})
    assert c["rise_capacitance_range"] == (min(rise), max(rise))
    assert c["fall_capacitance_range"] == (min(fall), max(fall))
    assert c["rise_capacitance"] == max(rise) and c["fall_capacitance"] == max(fall)
    assert c["capacitance"] == max(max(rise), max(fall))


@pytest.mark.parametrize("order", [1, -1])
def test_pin_caps_over_every_side_state_in_both_orders(order):
    """Three side states (two holding, one switching) and a source run larger and smaller than all:
    the range spans the side states only."""
    rise = [{"state": "B=0,C=0", "kind": "holding", "C_fF": 0.30},
            {"state": "B=0,C=1", "kind": "holding", "C_fF": 0.26},
            {"state": "B=1,C=1", "kind": "switching", "C_fF": 0.41},
            {"state": "B=1,C=1", "kind": "source", "C_fF": 0.90}][::order]
    fall = [{"state": "B=0,C=0", "kind": "holding", "C_fF": 0.33},
            {"state": "B=0,C=1", "kind": "holding", "C_fF": 0.35},
            {"state": "B=1,C=1", "kind": "switching", "C_fF": 0.29},
            {"state": "B=1,C=1", "kind": "source", "C_fF": 0.01}][::order]
    c = libwrite.pin_caps({"rise": rise, "fall": fall})
    assert c["rise_capacitance_range"] == (0.26, 0.41) and c["rise_capacitance"] == 0.41
    assert c["fall_capacitance_range"] == (0.29, 0.35) and c["fall_capacitance"] == 0.35
    assert c["capacitance"] == 0.41


@pytest.mark.parametrize("order", [1, -1])
def test_single_state_pin_gets_a_range_of_its_value_without_the_source_run(order):
    """An inverter's input: one side state ("-") and a source run; the range is (v, v)."""
    rise = [{"state": "-", "kind": "switching", "C_fF": 2.70}, {"state": "-", "kind": "source", "C_fF": 1.90}][::order]
    fall = [{"state": "-", "kind": "switching", "C_fF": 2.60}, {"state": "-", "kind": "source", "C_fF": 2.95}][::order]
    c = libwrite.pin_caps({"rise": rise, "fall": fall})
    assert c["rise_capacitance_range"] == (2.70, 2.70) and c["rise_capacitance"] == 2.70
    assert c["fall_capacitance_range"] == (2.60, 2.60) and c["fall_capacitance"] == 2.60
    assert c["capacitance"] == 2.70


def test_no_measured_side_state_is_an_error():
    with pytest.raises(IcmilError, match="no rise capacitance measured"):
        libwrite.pin_caps({"rise": [], "fall": states(0.2, 0.3)})
    with pytest.raises(IcmilError, match="no fall capacitance measured"):
        libwrite.pin_caps({"rise": states(0.2, 0.3), "fall": [{"state": "-", "kind": "source", "C_fF": 0.2}]})
    with pytest.raises(IcmilError, match="unknown kind 'held'"):
        libwrite.pin_caps({"rise": states(0.2, 0.3) + [{"state": "x", "kind": "held", "C_fF": 0.2}],
                           "fall": states(0.2, 0.3)})


def _result(cell="TESTNAND", corner="TT", kind="plain"):
    g = {"index_1": [5.0, 10.0], "index_2": [1.0, 2.0]}
    tab = lambda base: [[base + 1, base + 2], [base + 3, base + 4]]
    return dict(cell=cell, corner=corner, kind=kind, ngspice="ngspice-45", cache_key="k", area=0.05,
                vdd=0.7, inputs=["A", "B"], outputs=["Y"], functions={"Y": "(!A) | (!B)"}, grid=g,
                pincap={"slew_ps": 7.07107, "slew_rule": "sqrt(smallest * largest index_1), geometric middle",
                        "load_fF": 1.0, "load_rule": "smallest index_2", "miller_slews_ps": [5.0, 7.07107, 10.0]},
                header={"time_unit": "1ps", "voltage_unit": "1V", "capacitive_load_unit": [1.0, "ff"],
                        "nom_voltage": 0.7, "nom_temperature": 25.0,
                        **{k: 50.0 for k in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                                             "output_threshold_pct_rise", "output_threshold_pct_fall")},
                        "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 10.0,
                        "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 90.0,
                        "slew_derate_from_library": 1.0},
                shipped_pins={"A": {"max_transition": 320.0}, "B": {"max_transition": 320.0},
                              "Y": {"max_capacitance": 23.04}},
                caps={p: {"rise": states(0.3, 0.4), "fall": states(0.35, 0.25)} for p in "AB"},
                arcs=[{"related_pin": p, "output": "Y", "when": None, "timing_sense": "negative_unate",
                       "timing_type": "combinational", "state": "B=1" if p == "A" else "A=1",
                       "default_from": None,
                       "tables": {"cell_rise": tab(10), "cell_fall": tab(20), "rise_transition": tab(30),
                                  "fall_transition": tab(40)}} for p in "AB"])


def test_fragment_and_merge_read_back(tmp_path):
    r = _result()
    (tmp_path / "c.json").write_text(json.dumps(r))
    (tmp_path / "c.lib").write_text(libwrite.fragment(r))
    text = libwrite.merge([tmp_path / "c.json"], [tmp_path / "c.lib"], "TT", "plain")
    lib = liberty_io.parse_text(text)
    cell = lib["cells"]["TESTNAND"]
    assert cell["pins"]["A"]["rise_capacitance_range"] == (0.3, 0.4)
    assert cell["pins"]["A"]["fall_capacitance_range"] == (0.25, 0.35)
    assert cell["pins"]["A"]["capacitance"] == 0.4
    assert cell["pins"]["A"]["rise_capacitance"] == 0.4 and cell["pins"]["A"]["fall_capacitance"] == 0.35
    assert "pin capacitance at input slew 7.07107 (sqrt(smallest * largest index_1), geometric middle), " \
           "load 1 (smallest index_2) on every output" in text
    assert "when" not in text        # one sensitising state per pin: unconditional arcs
    assert cell["pins"]["Y"]["function"] == "(!A) | (!B)"
    arc = cell["arcs"][1]
    assert arc["related_pin"] == "B" and arc["timing_sense"] == "negative_unate"
    assert arc["tables"]["cell_fall"]["values"] == [[21, 22], [23, 24]]
    assert arc["tables"]["rise_transition"]["index_2"] == [1.0, 2.0]
    assert lib["header"]["capacitive_load_unit"] == (1.0, "ff")


def test_merge_refuses_other_corner_or_header(tmp_path):
    a, b = _result("C1"), _result("C2", corner="FF")
    for r in (a, b):
        (tmp_path / f"{r['cell']}.json").write_text(json.dumps(r))
        (tmp_path / f"{r['cell']}.lib").write_text(libwrite.fragment(r))
    with pytest.raises(IcmilError, match="FF"):
        libwrite.merge([tmp_path / "C1.json", tmp_path / "C2.json"],
                       [tmp_path / "C1.lib", tmp_path / "C2.lib"], "TT", "plain")
    b = _result("C2")
    b["header"]["nom_voltage"] = 0.77
    (tmp_path / "C2.json").write_text(json.dumps(b))
    with pytest.raises(IcmilError, match="header differs"):
        libwrite.merge([tmp_path / "C1.json", tmp_path / "C2.json"],
                       [tmp_path / "C1.lib", tmp_path / "C2.lib"], "TT", "plain")


def test_fragment_of_a_two_output_cell_writes_each_output_with_its_own_arcs(tmp_path):
    r = _result()
    r["outputs"], r["functions"] = ["Y", "Z"], {"Y": "(!A) | (!B)", "Z": "A & B"}
    r["shipped_pins"]["Z"] = {"max_capacitance": 11.52}
    z = json.loads(json.dumps(r["arcs"][0]))
    z.update(output="Z", timing_sense="positive_unate")
    z["tables"]["cell_rise"] = [[91, 92], [93, 94]]
    r["arcs"].append(z)
    text = libwrite.fragment(r)
    lib = liberty_io.parse_text("library (x) {\n" + text + "}\n")
    cell = lib["cells"]["TESTNAND"]
    assert cell["pins"]["Z"]["function"] == "A & B" and cell["pins"]["Z"]["max_capacitance"] == 11.52
    (za,) = [a for a in cell["arcs"] if a["pin"] == "Z"]
    assert za["related_pin"] == "A" and za["timing_sense"] == "positive_unate"
    assert za["tables"]["cell_rise"]["values"] == [[91, 92], [93, 94]]
    assert len([a for a in cell["arcs"] if a["pin"] == "Y"]) == 2
    assert "every timing table measured with the same load on Y and Z" in text


def test_sdf_cond_of_a_when():
    assert libwrite.sdf_cond("A2 & B1 & !B2") == "A2 && B1 && ~B2"
    assert libwrite.sdf_cond("!B") == "~B"
    with pytest.raises(IcmilError, match="not a product"):
        libwrite.sdf_cond("A | B")
