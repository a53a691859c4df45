"""Kit-median gate: the judge just past its limit on each side, one table failing among passing
ones, the per-cell comparison on made-up tables, and missing or garbled input failing."""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from icmil import IcmilError, spec
from icmil.gates import kit_median as km

REPO = Path(__file__).resolve().parent.parent
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def test_limits_are_the_specifications():
    acc = spec.accuracy()
    assert km.limit_for("extracted") == acc["kit_median_rel_extracted"]
    assert km.limit_for("plain") == acc["kit_median_rel_plain"]


@pytest.mark.parametrize("kind", ["extracted", "plain"])
def test_judge_just_past_and_inside_the_limit(kind):
    lim = km.limit_for(kind)
    _, ok, _ = km.judge({("C", "cell_rise"): lim * 1.001}, lim)
    assert ok is False
    _, ok, _ = km.judge({("C", "cell_rise"): lim * 0.999}, lim)
    assert ok is True


def _cell(scale=None, sense="negative_unate"):
    base = np.arange(1, 10, dtype=float).reshape(3, 3) * 10
    tables = {}
    for n, t in enumerate(TABLES):
        vals = base + n
        if scale and t in scale:
            vals = vals * scale[t]
        tables[t] = {"index_1": [1.0, 2.0, 3.0], "index_2": [0.1, 0.2, 0.3], "values": vals.tolist()}
    return {"name": "C", "arcs": [{"pin": "Y", "related_pin": "A", "timing_sense": sense, "tables": tables}]}


@pytest.mark.parametrize("sign", [+1, -1])
def test_compare_cell_catches_one_table_off_on_each_side(sign):
    lim = km.limit_for("extracted")
    f = 1 + sign * lim * 1.01
    errs = km.compare_cell(_cell({"cell_fall": f}), _cell())
    med = {("C", t): float(np.median(e)) for t, e in errs.items()}
    worst, ok, items = km.judge(med, lim)
    assert ok is False and worst["table"] == "cell_fall"
    assert [i["table"] for i in items if not i["passed"]] == ["cell_fall"]
    f = 1 + sign * lim * 0.99
    med = {("C", t): float(np.median(e)) for t, e in km.compare_cell(_cell({"cell_fall": f}), _cell()).items()}
    assert km.judge(med, lim)[1] is True


def test_worst_is_the_largest_in_both_orders():
    a = {("C", "cell_rise"): 0.02, ("C", "cell_fall"): 0.07}
    b = {("C", "cell_rise"): 0.07, ("C", "cell_fall"): 0.02}
    assert km.judge(a, 0.1)[0]["median_rel"] == 0.07 and km.judge(a, 0.1)[0]["table"] == "cell_fall"
    assert km.judge(b, 0.1)[0]["median_rel"] == 0.07 and km.judge(b, 0.1)[0]["table"] == "cell_rise"


def test_mismatches_are_errors_not_passes():
    with pytest.raises(IcmilError, match="timing_sense"):
        km.compare_cell(_cell(sense="positive_unate"), _cell())
    w = _cell()
    w["arcs"][0]["tables"]["cell_rise"]["index_2"] = [0.1, 0.2, 0.4]
    with pytest.raises(IcmilError, match="grid"):
        km.compare_cell(w, _cell())
    w = _cell()
    del w["arcs"][0]["tables"]["fall_transition"]
    with pytest.raises(IcmilError, match="missing"):
        km.compare_cell(w, _cell())
    with pytest.raises(IcmilError, match="nothing"):
        km.judge({}, 0.1)


def _gate(tmp_path, lib):
    return subprocess.run([sys.executable, "-m", "icmil.gates.kit_median", "--liberty", str(lib),
                           "--netlist", "extracted", "--corner", "TT"], cwd=REPO, capture_output=True,
                          text=True, env={**__import__("os").environ, "ICMIL_BUILD": str(tmp_path)})


def test_missing_or_garbled_liberty_fails(tmp_path):
    r = _gate(tmp_path, tmp_path / "none.lib")
    assert r.returncode == 1 and "cannot run" in r.stdout
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) { cell (NAND2xp5_ASAP7_75t_R) { area : ; \n")
    r = _gate(tmp_path, bad)
    assert r.returncode == 1
    doc = json.loads((tmp_path / "gates" / "kit_median_TT_extracted.json").read_text())
    assert doc["passed"] is False
