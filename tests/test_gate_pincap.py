"""Gate B (icmil.gates.pincap): judge limits on both sides of both terms, the mapping of the two
side-input states onto the Liberty attributes (both orders), the measurement condition, and
whole-gate runs against the small Liberty written from the reference's own runs, intact and
with faults planted in copies of it."""
import json
import re
from pathlib import Path

import pytest

from icmil import IcmilError
from icmil.gates import pincap
from icmil.reference import judge, sim

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "ref_small_TT_plain.lib"
NAND2 = "NAND2xp5_ASAP7_75t_R"
INV8 = "INVx8_ASAP7_75t_R"
LIM = pincap.limits()


def test_limits_come_from_the_specification():
    from icmil import spec
    acc = spec.accuracy()
    assert (LIM["rel"], LIM["abs_fF"]) == (acc["pin_cap_rel"], acc["pin_cap_abs_fF"])


@pytest.mark.parametrize("ref,allowed", [
    (4 * LIM["abs_fF"] / LIM["rel"], 4 * LIM["abs_fF"]),        # relative term the larger
    (0.5 * LIM["abs_fF"] / LIM["rel"], LIM["abs_fF"]),           # absolute floor the larger
])
@pytest.mark.parametrize("sign", [+1, -1])
def test_judge_limits_each_term_each_side(ref, allowed, sign):
    eps = 1e-3 * allowed
    assert judge.judge(ref + sign * (allowed + eps), ref, LIM["rel"], LIM["abs_fF"])["ok"] is False
    assert judge.judge(ref + sign * (allowed - eps), ref, LIM["rel"], LIM["abs_fF"])["ok"] is True


@pytest.mark.parametrize("sw,hold", [(0.50, 0.40), (0.40, 0.50)])
def test_expected_matches_range_ends_by_value_in_both_orders(sw, hold):
    exp = pincap.expected({"rise": {"switching": sw, "holding": hold},
                           "fall": {"switching": 0.3, "holding": 0.2}})
    assert exp["rise_capacitance_range[0]"] == 0.40
    assert exp["rise_capacitance_range[1]"] == 0.50
    assert exp["rise_capacitance"] == 0.50
    assert exp["fall_capacitance"] == 0.3
    assert exp["capacitance"] == 0.50


@pytest.mark.parametrize("rise,fall", [(0.7, 0.9), (0.9, 0.7)])
def test_capacitance_is_larger_of_rise_and_fall_both_orders(rise, fall):
    exp = pincap.expected({"rise": {"switching": rise}, "fall": {"switching": fall}})
    assert exp["capacitance"] == 0.9
    assert "rise_capacitance_range[0]" not in exp          # no holding state: no range


def test_condition_is_index_2_fourth_value():
    t = {"index_1": [1, 2, 3, 4], "index_2": [0.1, 0.2, 0.4, 0.8, 1.6], "values": []}
    cell = {"name": "c", "arcs": [{"tables": {"cell_rise": t, "cell_fall": dict(t)}}]}
    slew, load_f, load = pincap.condition(cell, 1e-15)
    assert pincap.PINCAP_SLEW_PS == 20.0 and pincap.PINCAP_LOAD_INDEX2_POSITION == 3
    assert slew == pytest.approx(20e-12) and load == 0.8 and load_f == pytest.approx(0.8e-15)
    cell["arcs"][0]["tables"]["cell_fall"] = dict(t, index_2=[0.1, 0.2, 0.4, 0.9, 1.6])
    with pytest.raises(IcmilError):
        pincap.condition(cell, 1e-15)
    with pytest.raises(IcmilError):
        pincap.condition({"name": "c", "arcs": [{"tables": {"cell_rise": dict(t, index_2=[1, 2, 3])}}]},
                         1e-15)


# ---- whole gate (ngspice runs) --------------------------------------------------------------
def _pin_block(text, cell, pin):
    c = text.index(f"cell ({cell})")
    a = text.index(f"pin ({pin})", c)
    return a, text.index("}", a)


def _edit_pin(text, cell, pin, fn):
    a, b = _pin_block(text, cell, pin)
    return text[:a] + fn(text[a:b]) + text[b:]


def _run(tmp_path, monkeypatch, lib_text=None, lib_path=None, cells=(NAND2, INV8)):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path / "build"))
    if lib_path is None:
        lib_path = tmp_path / "under_test.lib"
        lib_path.write_text(lib_text if lib_text is not None else SMALL.read_text())
    rc = pincap.main(["--liberty", str(lib_path), "--netlist", "plain", "--corner", "TT",
                      "--cells", *cells])
    doc = json.loads((tmp_path / "build" / "gates" / "pincap_TT_plain.json").read_text())
    assert set(doc) == {"gate", "figure", "limit", "passed", "summary", "items"}
    assert (rc == 0) == doc["passed"]
    return rc, doc


def test_gate_passes_on_the_reference_liberty(tmp_path, monkeypatch, capsys):
    rc, doc = _run(tmp_path, monkeypatch)
    out = capsys.readouterr().out
    assert rc == 0, out
    assert "pincap TT plain: PASS" in out and "slew 20 ps" in out
    attrs = {(i["cell"], i["pin"], i["attribute"]) for i in doc["items"]}
    assert (NAND2, "A", "rise_capacitance_range[0]") in attrs
    assert (INV8, "A", "rise_capacitance") in attrs
    assert not any(a[0] == INV8 and "range" in a[2] for a in attrs)   # inverter: no range written


def test_one_pin_off_fails_that_pin_only(tmp_path, monkeypatch):
    def bump(seg):   # fall_capacitance_range upper end of NAND2 B up by 20 %
        m = re.search(r"fall_capacitance_range \(([\d.]+), ([\d.]+)\)", seg)
        return seg.replace(m.group(0), f"fall_capacitance_range ({m.group(1)}, "
                                       f"{float(m.group(2)) * 1.2:.6f})")
    rc, doc = _run(tmp_path, monkeypatch, _edit_pin(SMALL.read_text(), NAND2, "B", bump))
    assert rc == 1
    failed = {i["item"] for i in doc["items"] if not i["passed"]}
    assert failed == {f"{NAND2} B fall_capacitance_range[1]"}


def test_swapped_range_ends_fail(tmp_path, monkeypatch):
    def swap(seg):
        return re.sub(r"rise_capacitance_range \(([\d.]+), ([\d.]+)\)",
                      lambda m: f"rise_capacitance_range ({m.group(2)}, {m.group(1)})", seg)
    rc, doc = _run(tmp_path, monkeypatch, _edit_pin(SMALL.read_text(), NAND2, "B", swap),
                   cells=(NAND2,))
    assert rc == 1
    failed = {i["item"] for i in doc["items"] if not i["passed"]}
    assert failed == {f"{NAND2} B rise_capacitance_range[0]", f"{NAND2} B rise_capacitance_range[1]"}


def test_fall_written_as_rise_fails(tmp_path, monkeypatch):
    """NAND2 B: rise and fall capacitance differ by more than the tolerance."""
    def swap(seg):
        r = re.search(r"rise_capacitance : ([\d.]+);", seg).group(1)
        f = re.search(r"fall_capacitance : ([\d.]+);", seg).group(1)
        return seg.replace(f"rise_capacitance : {r};", f"rise_capacitance : {f};")
    rc, doc = _run(tmp_path, monkeypatch, _edit_pin(SMALL.read_text(), NAND2, "B", swap),
                   cells=(NAND2,))
    assert rc == 1
    assert {i["item"] for i in doc["items"] if not i["passed"]} == {f"{NAND2} B rise_capacitance"}


def test_cap_unit_off_by_1000_fails(tmp_path, monkeypatch):
    text = SMALL.read_text().replace("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);")
    rc, doc = _run(tmp_path, monkeypatch, text)
    assert rc == 1


def test_missing_attribute_fails(tmp_path, monkeypatch):
    text = _edit_pin(SMALL.read_text(), INV8, "A",
                     lambda seg: re.sub(r"\s*fall_capacitance : [\d.]+;", "", seg))
    rc, doc = _run(tmp_path, monkeypatch, text, cells=(INV8,))
    assert rc == 1
    assert any("fall_capacitance missing" in i.get("error", "") for i in doc["items"])


def test_removed_liberty_fails(tmp_path, monkeypatch, capsys):
    rc, doc = _run(tmp_path, monkeypatch, lib_path=tmp_path / "missing.lib")
    assert rc == 1 and "could not run" in capsys.readouterr().out


def test_garbled_liberty_fails(tmp_path, monkeypatch):
    text = SMALL.read_text()
    rc, doc = _run(tmp_path, monkeypatch, text[: len(text) // 3])
    assert rc == 1


def test_garbled_reference_output_fails(tmp_path, monkeypatch):
    real = sim.run_deck

    def garbling(deck_text, run_dir, outfile, *a, **k):
        out = real(deck_text, run_dir, outfile, *a, **k)
        if outfile == "wave.txt" and "cap_A_fall_switching" in str(run_dir):
            Path(out).write_text(Path(out).read_text().replace("e-", "x-", 5))
        return out
    monkeypatch.setattr(sim, "run_deck", garbling)
    rc, doc = _run(tmp_path, monkeypatch, cells=(INV8,))
    assert rc == 1
    assert any("does not parse" in i.get("error", "") for i in doc["items"])


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    rc, doc = _run(tmp_path, monkeypatch, cells=(INV8,))
    assert rc == 1
    assert any("ngspice not found" in i.get("error", "") for i in doc["items"])


def test_liberty_of_another_supply_fails(tmp_path, monkeypatch):
    text = SMALL.read_text().replace("nom_voltage : 0.7;", "nom_voltage : 0.63;")
    rc, doc = _run(tmp_path, monkeypatch, text, cells=(INV8,))
    assert rc == 1 and "nom_voltage" in doc["figure"]["error"]
