"""The list of unmet figures names every unbuilt cell, corner, format, study and fault of the
specification and every gate that was not run or missed."""
import json

from icmil import spec, unmet


def test_lists_unbuilt_cells_corners_and_faults(tmp_path):
    rows = unmet.rows(tmp_path)
    names = {n for _, n, _ in rows}
    s = spec.load()
    for cell in s["cells"]["first_list"]:
        assert (cell in names) != (cell in unmet.BUILT_CELLS)
    assert {"FF", "SS"} <= names and "TT" not in names
    assert "SPEF" in names
    planted = unmet.planted_faults()
    for f in s["faults"]["ci"] + s["faults"]["study"]:
        assert (f in names) != (f in planted)
    assert "Miller charge dropped on XOR2 inputs" in names
    assert "ferroelectric thickness in nm taken as um" in names


def test_gate_not_run_or_missed_is_listed(tmp_path):
    rows = unmet.rows(tmp_path)
    assert sum(1 for k, _, w in rows if k == "figure" and w.startswith("not run")) == \
        len(unmet.GATES) * len(unmet.NETLIST_KINDS) * len(unmet.BUILT_CORNERS)
    for corner in unmet.BUILT_CORNERS:
        for kind in unmet.NETLIST_KINDS:
            for g in unmet.GATES:
                (tmp_path / f"{g}_{corner}_{kind}.json").write_text(json.dumps({"passed": True}))
    assert not [r for r in unmet.rows(tmp_path) if r[0] == "figure"]
    (tmp_path / "unseen_TT_plain.json").write_text(json.dumps({"passed": False, "summary": "worst 9%"}))
    (tmp_path / "pincap_TT_plain.json").write_text("{garbled")
    figs = [r for r in unmet.rows(tmp_path) if r[0] == "figure"]
    assert [r[1] for r in figs] == ["unseen TT plain", "pincap TT plain"]


def test_makefile_default_cells_are_the_built_cells():
    import re
    from icmil import REPO
    m = re.search(r"^CELLS\s*\?=\s*(.+)$", (REPO / "Makefile").read_text(), re.M)
    assert m and tuple(m.group(1).split()) == unmet.BUILT_CELLS
