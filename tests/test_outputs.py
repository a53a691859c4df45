"""The check of the Icmil specification's [outputs] (icmil.outputs, called by icmil.ci_summary in
`make check`): on a made-up build folder holding every output of one corner and both netlist
kinds it passes; with any one output's file removed, or emptied, it fails naming that file and no
other; a key of [outputs] it has no files for, an [outputs] table missing, and a build without a
library fail as well. The built outputs themselves are checked after `make check`'s tests by
icmil.ci_summary (test_ci_summary_fails_when_an_output_is_missing shows its exit status)."""
import pytest

from icmil import ci_summary, outputs, spec
from icmil.reports import SOURCE_FILE

CELL = "INVx8_ASAP7_75t_R"
KINDS = ("extracted", "plain")
KEYS = list(spec.load()["outputs"])


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder holding every output the Makefile writes for TT, both kinds, one cell, and
    the ferroelectric study's CI sample."""
    b = tmp_path / "build"
    monkeypatch.setenv("ICMIL_BUILD", str(b))
    (b / "reports").mkdir(parents=True)
    for k in KINDS:
        (b / f"icmil_TT_{k}.lib").write_text(f"library (icmil_TT_{k}) {{\n  cell ({CELL}) {{\n  }}\n}}\n")
        (b / "TT" / k).mkdir(parents=True)
        (b / "TT" / k / f"{CELL}.json").write_text("{}\n")
        (b / "TT" / k / f"{CELL}.lib").write_text(f"  cell ({CELL}) {{\n  }}\n")
        (b / "reports" / f"charge_split_TT_{k}.csv").write_text("corner,cell\nTT,INV\n")
        (b / "reports" / f"dcalc_TT_{k}.csv").write_text("instance,arc\nu1,A->Y\n")
        (b / "reports" / f"dcalc_TT_{k}.txt").write_text("calculator report\n")
        for src in SOURCE_FILE.values():
            (b / "reports" / f"error_histograms_TT_{k}_{src}.png").write_bytes(b"\x89PNG fake")
    (b / "reports" / "error_histograms_TT.txt").write_text("TT corner\n")
    (b / "reports" / "error_histograms_TT.png").write_bytes(b"\x89PNG fake")
    (b / "fe" / "ci").mkdir(parents=True)
    (b / "fe" / "ci" / "study.json").write_text("{}\n")
    (b / "fe" / "ci" / "run_report.txt").write_text("run: TT\n")
    return b


def failing(rows):
    return [(r["key"], r["path"], r["why"]) for r in rows if not r["ok"]]


def test_every_key_of_the_specification_is_mapped():
    assert KEYS == ["liberty_fragment", "charge_split_csv", "dcalc_report", "error_histograms",
                    "run_report"]
    assert set(KEYS) <= set(outputs.FILES)


def test_a_complete_build_passes(build, capsys):
    passed, rows = outputs.check(build)
    assert passed, failing(rows)
    assert {r["key"] for r in rows} == set(KEYS)
    n = {k: sum(r["key"] == k for r in rows) for k in KEYS}
    assert n == {"liberty_fragment": 4, "charge_split_csv": 2, "dcalc_report": 4,
                 "error_histograms": 2 + 2 * len(SOURCE_FILE), "run_report": 1}
    assert outputs.main(["--build", str(build)]) == 0
    assert capsys.readouterr().out.startswith(
        f"  outputs: PASS: 5 of 5 outputs of the Icmil specification, [outputs] present and "
        f"non-empty ({len(rows)} of {len(rows)} files)")


@pytest.mark.parametrize("key", KEYS)
@pytest.mark.parametrize("how", ["removed", "emptied"])
def test_each_output_removed_or_emptied_fails(build, capsys, key, how):
    first = outputs.FILES[key](build)[0]
    if how == "removed":
        first.unlink()
    else:
        first.write_bytes(b"" if first.suffix == ".png" else b"\n  \n")
    passed, rows = outputs.check(build)
    assert passed is False
    why = "missing" if how == "removed" else (
        "empty (0 bytes)" if first.suffix == ".png" else "empty (white space only)")
    assert failing(rows) == [(key, str(first), why)]
    assert outputs.main(["--build", str(build)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("  outputs: FAIL: 4 of 5 outputs")
    assert f"  {key}: FAIL: " in out and f"{first.relative_to(build)}: {why}" in out


def test_a_csv_with_a_header_and_no_row_is_empty(build):
    p = build / "reports" / "charge_split_TT_plain.csv"
    p.write_text("corner,cell\n")
    passed, rows = outputs.check(build)
    assert not passed and failing(rows) == [("charge_split_csv", str(p), "empty (a header and no row)")]


def test_run_report_of_no_study_is_missing(build):
    import shutil
    shutil.rmtree(build / "fe")
    passed, rows = outputs.check(build)
    assert not passed
    assert failing(rows) == [("run_report", str(build / "fe" / "ci" / "run_report.txt"), "missing")]


def test_a_key_without_files_and_a_missing_table_fail(build, monkeypatch):
    real = spec.load()
    monkeypatch.setattr(spec, "load", lambda: dict(real, outputs=dict(real["outputs"], new_output="x")))
    passed, rows = outputs.check(build)
    assert not passed and failing(rows) == [
        ("new_output", None, "no file of a build is known for [outputs] new_output: it cannot be checked")]
    monkeypatch.setattr(spec, "load", lambda: {k: v for k, v in real.items() if k != "outputs"})
    passed, rows = outputs.check(build)
    assert not passed and failing(rows)[0][0] == "[outputs]"


def test_a_build_without_a_library_fails_every_output_of_the_corners(tmp_path):
    passed, rows = outputs.check(tmp_path)
    assert not passed
    assert {k for k, _, _ in failing(rows)} == set(KEYS)
    assert all("nothing was built" in why for k, _, why in failing(rows) if k != "run_report")


def test_ci_summary_fails_when_an_output_is_missing(build, capsys):
    """make check runs icmil.ci_summary after the tests and fails when it exits non-zero."""
    assert ci_summary.main([]) == 0, capsys.readouterr().out
    (build / "reports" / "dcalc_TT_plain.txt").unlink()
    assert ci_summary.main([]) == 1
    out = capsys.readouterr().out
    assert "OUTPUTS (Icmil specification, [outputs])" in out
    assert "dcalc_report: FAIL: 3 of 4 file(s); reports/dcalc_TT_plain.txt: missing" in out
