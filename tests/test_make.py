"""The Makefile as a user meets it: every build folder is a throw-away one under tmp_path, and no
ngspice runs here. The steps are run by a stand-in interpreter (PY=<script>) that logs each call
and fails the steps it is told to, so what make does around a failure is checked without a
characterisation: a failed characterisation or merge keeps the earlier library, another cell list
gets another library name, `make gates` / `make all` run every gate and then fail, `make all`
and `make release-check` build and gate every corner and kind and run the gates over all corners,
`make release-check` writes the release libraries and fails while the unmet list holds a row,
`make check` keeps the tests' status; and the real characteriser's messages for an unknown cell,
an unset $PDK_ROOT and a missing ngspice."""
import hashlib
import os
import shutil
import subprocess
import sys

import pytest

from icmil import REPO, spec
from icmil.unmet import ALL_GATES, DEFAULT_CELLS, GATES

MAKE = shutil.which("make") or "make"
NAND2, INV = "NAND2xp5_ASAP7_75t_R", "INVx8_ASAP7_75t_R"
OLD = "library (old) {\n}\n"

FAKE_PY = r"""#!/bin/sh
# Stand-in for the Makefile's python: logs its arguments, fails where FAKE_FAIL says so.
echo "$*" >> "$FAKE_LOG"
step="$2"
case "$2" in
  icmil.characterise) step="characterise:$4" ;;
  icmil.libwrite) step="$3" ;;
  icmil.gates.*) step="gate:${2#icmil.gates.}" ;;
esac
for f in $FAKE_FAIL; do
  if [ "$f" = "$step" ]; then echo "fake $step failed" >&2; exit 1; fi
done
out=""; prev=""
for a in "$@"; do [ "$prev" = "--out" ] && out="$a"; prev="$a"; done
case "$2" in
  icmil.characterise) echo '{"new": true}' > "$out" ;;
  icmil.libwrite)
    if [ "$3" = fragment ]; then echo "  cell (x) {}" > "$5"; else printf 'library (new) {\n}\n' > "$out"; fi ;;
esac
exit 0
"""


@pytest.fixture
def fake(tmp_path):
    """(env, log path, build folder) for make runs with the stand-in interpreter."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    py = bin_dir / "fakepy"
    py.write_text(FAKE_PY)
    py.chmod(0o755)
    ng = bin_dir / "ngspice"                  # the preflight looks for it on PATH only
    ng.write_text("#!/bin/sh\nexit 0\n")
    ng.chmod(0o755)
    log = tmp_path / "calls.log"
    log.write_text("")
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", FAKE_LOG=str(log), FAKE_FAIL="",
               PDK_ROOT=os.environ.get("PDK_ROOT", str(tmp_path / "no_kit")),
               FLOW_HOME=os.environ.get("FLOW_HOME", str(tmp_path / "no_flow")))
    env.pop("ICMIL_BUILD", None)
    env.pop("MAKEFLAGS", None)
    b = tmp_path / "b"
    return dict(env=env, log=log, b=b, py=str(py))


def make(fake, *args, fail=""):
    env = dict(fake["env"], FAKE_FAIL=fail)
    return subprocess.run([MAKE, "--no-print-directory", f"PY={fake['py']}", f"B={fake['b']}", "JOBS=1", *args],
                          cwd=REPO, env=env, capture_output=True, text=True, timeout=120)


def calls(fake):
    return fake["log"].read_text().splitlines()


def tag(cells):
    return hashlib.md5(("\n".join(sorted(cells)) + "\n").encode()).hexdigest()[:8]


def seed(fake, name="icmil_TT_extracted.lib", cells=(NAND2,)):
    """An earlier library and earlier results, as a last good run leaves them."""
    d = fake["b"] / "TT" / "extracted"
    d.mkdir(parents=True, exist_ok=True)
    for c in cells:
        (d / f"{c}.json").write_text('{"old": true}')
    lib = fake["b"] / name
    lib.write_text(OLD)
    return lib


# ---------------------------------------------------------------------------- a failed run keeps the library

def test_failed_characterisation_keeps_library_and_earlier_result(fake):
    lib = seed(fake, cells=DEFAULT_CELLS)
    r = make(fake, "lib", fail=f"characterise:{NAND2}")
    assert r.returncode != 0
    assert f"characterisation of {NAND2} (TT extracted) failed" in r.stderr
    assert f"{lib} was not rewritten" in r.stderr
    assert lib.read_text() == OLD
    assert (fake["b"] / "TT" / "extracted" / f"{NAND2}.json").read_text() == '{"old": true}'
    assert not list(fake["b"].rglob("*.tmp"))


def test_failed_merge_keeps_library(fake):
    lib = seed(fake)
    r = make(fake, "lib", fail="merge")
    assert r.returncode != 0 and "merge failed" in r.stderr and f"{lib} was not rewritten" in r.stderr
    assert lib.read_text() == OLD
    assert not list(fake["b"].rglob("*.tmp"))


def test_successful_run_replaces_library(fake):
    lib = seed(fake)
    r = make(fake, "lib")
    assert r.returncode == 0, r.stderr
    assert lib.read_text() == "library (new) {\n}\n"
    assert f"wrote {lib} ({len(DEFAULT_CELLS)} cells, the default list)" in r.stdout
    merge = [c for c in calls(fake) if "merge" in c]
    assert len(merge) == 1 and merge[0].endswith(" ".join(str(fake["b"] / "TT" / "extracted" / f"{c}.json")
                                                          for c in DEFAULT_CELLS))


# ---------------------------------------------------------------------------- another cell list, another name

def test_other_cell_list_gets_its_own_name_and_a_header_comment(fake):
    default = seed(fake)
    r = make(fake, "lib", f"CELLS={INV}")
    assert r.returncode == 0, r.stderr
    tagged = fake["b"] / f"icmil_TT_extracted_{tag([INV])}.lib"
    assert tagged.is_file() and default.read_text() == OLD
    lines = tagged.read_text().splitlines()
    assert lines[0] == "library (new) {" and INV in lines[1] and "not the default list" in lines[1]
    assert f"wrote {tagged} (1 cells: {INV})" in r.stdout


def test_default_list_in_another_order_keeps_the_default_name(fake):
    lib = seed(fake)
    r = make(fake, "lib", "CELLS=" + " ".join(reversed(DEFAULT_CELLS)))
    assert r.returncode == 0, r.stderr
    assert lib.read_text() == "library (new) {\n}\n"
    assert not list(fake["b"].glob("icmil_TT_extracted_*.lib"))


# ---------------------------------------------------------------------------- a cell list per corner

SAMPLE_FF_SS = spec.load()["ci"]["fresh_sample_FF_SS"]


def test_a_cell_list_per_corner_builds_the_ci_sample_in_one_make(fake):
    """CELLS_<CORNER> gives one corner its own cell list (the [ci] sample: every default cell at
    TT, the four of fresh_sample_FF_SS at FF and SS): one `make libs-all` characterises exactly
    those, and the FF and SS libraries carry the list's tag."""
    args = [f"CELLS_{c}=" + " ".join(SAMPLE_FF_SS) for c in ("FF", "SS")]
    r = make(fake, "libs-all", *args)
    assert r.returncode == 0, r.stderr
    assert sorted(_characterised(calls(fake))) == sorted(
        [("TT", k, c) for k in ("extracted", "plain") for c in DEFAULT_CELLS]
        + [(x, k, c) for x in ("FF", "SS") for k in ("extracted", "plain") for c in SAMPLE_FF_SS])
    t = tag(SAMPLE_FF_SS)
    assert sorted(p.name for p in fake["b"].glob("icmil_*.lib")) == sorted(
        [f"icmil_TT_{k}.lib" for k in ("extracted", "plain")]
        + [f"icmil_{x}_{k}_{t}.lib" for x in ("FF", "SS") for k in ("extracted", "plain")])
    merge = [c for c in calls(fake) if " merge " in f" {c} " and "--corner FF --netlist plain" in c]
    assert len(merge) == 1 and merge[0].endswith(" ".join(str(fake["b"] / "FF" / "plain" / f"{c}.json")
                                                          for c in SAMPLE_FF_SS))
    assert f"(4 cells: {' '.join(sorted(SAMPLE_FF_SS))})" in r.stdout


def test_gates_reports_and_gates_multi_use_each_corners_library(fake):
    args = [f"CELLS_{c}=" + " ".join(SAMPLE_FF_SS) for c in ("FF", "SS")]
    t = tag(SAMPLE_FF_SS)
    assert make(fake, "gates", "CORNER=FF", *args).returncode == 0
    c = calls(fake)
    libs = [x.split("--liberty ")[1].split()[0] for x in c if x.startswith("-m icmil.gates.")]
    assert libs == [f"{fake['b']}/icmil_FF_{k}_{t}.lib" for k in ("extracted", "plain") for _ in GATES_ORDER]
    split = [x for x in c if "--charge-split-only" in x]
    assert len(split) == 2 and all(x.split("--cells ")[1].split(" --")[0].split() == SAMPLE_FF_SS for x in split)
    fake["log"].write_text("")
    assert make(fake, "gates-multi", *args).returncode == 0
    sta_all = [x for x in calls(fake) if x.startswith("-m icmil.gates.sta_read --corner ALL")]
    assert len(sta_all) == 2
    for k, x in zip(("extracted", "plain"), sta_all):
        assert x.endswith(f"--liberty {fake['b']}/icmil_TT_{k}.lib {fake['b']}/icmil_FF_{k}_{t}.lib "
                          f"{fake['b']}/icmil_SS_{k}_{t}.lib")
    fake["log"].write_text("")
    assert make(fake, "reports", "CORNER=SS", *args).returncode == 0
    (rep,) = calls(fake)
    assert rep == "-m icmil.reports --corner SS --cells " + " ".join(SAMPLE_FF_SS)


# ---------------------------------------------------------------------------- gates and all

def test_gates_run_every_gate_then_fail(fake):
    r = make(fake, "gates", fail="gate:unseen gate:timed_path")
    assert r.returncode != 0
    assert "make gates: failed or could not run: unseen(extracted) timed_path(extracted) " \
           "unseen(plain) timed_path(plain)" in r.stderr
    ran = [c.split()[1] for c in calls(fake) if c.startswith("-m icmil.gates.")]
    assert ran == [f"icmil.gates.{g}" for g in GATES_ORDER] * 2
    # the charge-split CSV is written before the pincap gate, which is given it
    c = calls(fake)
    for kind in ("extracted", "plain"):
        i = next(k for k, x in enumerate(c) if "--charge-split-only" in x and f"--netlist {kind}" in x)
        j = next(k for k, x in enumerate(c) if x.startswith("-m icmil.gates.pincap") and f"_{kind}.lib" in x)
        assert i < j and f"--charge-split {fake['b']}/reports/charge_split_TT_{kind}.csv" in c[j]


GATES_ORDER = ("sta_read", "yosys_map", "kit_median", "unseen", "pincap", "timed_path", "dcalc")


def test_gates_list_covers_every_gate_the_unmet_list_expects():
    assert sorted(GATES_ORDER) == sorted(GATES)


def test_gates_pass_when_every_gate_passes(fake):
    r = make(fake, "gates")
    assert r.returncode == 0, r.stderr


CORNERS = spec.corner_names()


def test_makefile_corners_are_the_specifications():
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "CORNERS")}
    r = subprocess.run([MAKE, "-s", "--no-print-directory", "-f", "Makefile", "-f", "-", "show"],
                       input="show:\n\t@echo $(CORNERS)\n", cwd=REPO, capture_output=True, text=True,
                       env=env)
    assert r.returncode == 0, r.stderr
    assert tuple(r.stdout.split()) == CORNERS


def test_jobs_default_to_the_usable_cores():
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "JOBS")}
    r = subprocess.run([MAKE, "-s", "--no-print-directory", "-f", "Makefile", "-f", "-", "show"],
                       input="show:\n\t@echo $(JOBS)\n", cwd=REPO, capture_output=True, text=True,
                       env=env)
    assert r.returncode == 0, r.stderr
    assert int(r.stdout) == len(os.sched_getaffinity(0))


def _characterised(c):
    """(corner, kind, cell) of every characterisation call."""
    out = []
    for x in c:
        w = x.split()
        if w[:2] == ["-m", "icmil.characterise"]:
            out.append((w[w.index("--corner") + 1], w[w.index("--netlist") + 1], w[w.index("--cell") + 1]))
    return out


def test_libs_builds_both_kinds_of_the_corner_and_libs_all_every_corner(fake):
    r = make(fake, "libs", "CORNER=SS")
    assert r.returncode == 0, r.stderr
    assert sorted(_characterised(calls(fake))) == sorted(
        ("SS", k, c) for k in ("extracted", "plain") for c in DEFAULT_CELLS)
    assert sorted(p.name for p in fake["b"].glob("icmil_*.lib")) == ["icmil_SS_extracted.lib", "icmil_SS_plain.lib"]
    fake["log"].write_text("")
    r = make(fake, "libs-all")
    assert r.returncode == 0, r.stderr
    assert sorted(_characterised(calls(fake))) == sorted(
        (c, k, x) for c in CORNERS for k in ("extracted", "plain") for x in DEFAULT_CELLS)
    assert sorted(p.name for p in fake["b"].glob("icmil_*.lib")) == sorted(
        f"icmil_{c}_{k}.lib" for c in CORNERS for k in ("extracted", "plain"))


def _gate_corners(c, gate):
    out = []
    for x in c:
        w = x.split()
        if w[:2] == ["-m", f"icmil.gates.{gate}"]:
            corner = (w[w.index("--corner") + 1] if "--corner" in w else
                      w[w.index("--tag") + 1].split("_")[0] if "--tag" in w else "ALL")
            out.append((corner, w[w.index("--netlist") + 1] if "--netlist" in w else w[w.index("--tag") + 1].split("_")[1]))
    return out


def test_all_fails_after_a_gate_fails_and_still_reports_and_lists(fake):
    r = make(fake, "all", "CORNER=FF", fail="gate:dcalc")
    assert r.returncode != 0
    c = calls(fake)
    # every corner and kind built, whatever CORNER says
    assert sorted(_characterised(c)) == sorted(
        (x, k, cell) for x in CORNERS for k in ("extracted", "plain") for cell in DEFAULT_CELLS)
    # every gate on every corner and kind, then the gates over all corners per kind
    for g in GATES:
        want = [(x, k) for x in CORNERS for k in ("extracted", "plain")]
        if g == "sta_read":
            want += [("ALL", k) for k in ("extracted", "plain")]
        assert sorted(_gate_corners(c, g)) == sorted(want), g
    assert sorted(_gate_corners(c, "multicorner")) == [("ALL", "extracted"), ("ALL", "plain")]
    for k in ("extracted", "plain"):
        sta_all = next(x for x in c if x.startswith("-m icmil.gates.sta_read --corner ALL") and f"--netlist {k}" in x)
        assert sta_all.endswith(" ".join(str(fake["b"] / f"icmil_{x}_{k}.lib") for x in CORNERS))
        assert f"--corners {' '.join(CORNERS)}" in sta_all
    for x in CORNERS:
        assert any(y.startswith(f"-m icmil.reports --corner {x} --cells") for y in c)
    assert c[-2:] == ["-m icmil.unmet", "-m icmil.outputs"]
    # the study's ci sample (its run report is one of the specification's [outputs])
    assert [x.split()[1] for x in c if x.startswith("-m icmil.fe.")] == ["icmil.fe.study", "icmil.fe.part2", "icmil.fe.vopt"]
    assert all("--sample ci" in x for x in c if x.startswith("-m icmil.fe."))
    assert "make all: a gate, report or output failed or could not run" in r.stderr
    assert make(fake, "all").returncode == 0


def test_all_gates_list_names_both_gates_over_all_corners():
    assert ALL_GATES == ("sta_read", "multicorner")


def test_a_failing_gate_over_all_corners_fails_all_after_the_rest_ran(fake):
    r = make(fake, "all", fail="gate:multicorner")
    assert r.returncode != 0
    assert "make gates-multi: failed or could not run: multicorner(extracted) multicorner(plain)" in r.stderr
    c = calls(fake)
    assert c[-2:] == ["-m icmil.unmet", "-m icmil.outputs"] and any(x.startswith("-m icmil.reports --corner SS") for x in c)


def test_release_check_writes_the_release_then_fails_on_the_unmet_list(fake):
    r = make(fake, "release-check")
    assert r.returncode == 0, r.stderr
    c = calls(fake)
    assert c[-2:] == ["-m icmil.unmet --fail-on-rows", "-m icmil.outputs"] and "-m icmil.release" in c
    assert len(_gate_corners(c, "unseen")) == len(CORNERS) * 2
    fake["log"].write_text("")
    r = make(fake, "release-check", fail="icmil.unmet")
    assert r.returncode != 0 and "make release-check: not released" in r.stderr
    fake["log"].write_text("")
    r = make(fake, "release-check", fail="icmil.release gate:pincap")
    assert r.returncode != 0
    assert calls(fake)[-2:] == ["-m icmil.unmet --fail-on-rows", "-m icmil.outputs"] and "-m icmil.release" in calls(fake)


def test_release_check_stops_when_a_characterisation_fails(fake):
    r = make(fake, "release-check", fail=f"characterise:{NAND2}")
    assert r.returncode != 0
    assert not any(x.startswith(("-m icmil.gates.", "-m icmil.release")) for x in calls(fake))


def test_check_keeps_the_tests_status_and_prints_the_summary(fake):
    r = make(fake, "check", fail="pytest")
    assert r.returncode != 0
    assert calls(fake)[-1] == "-m icmil.ci_summary"          # the summary runs after failed tests
    fake["log"].write_text("")
    assert make(fake, "check").returncode == 0
    assert calls(fake) == ["-m pytest -p no:cacheprovider --durations=30 tests", "-m icmil.ci_summary"]
    assert make(fake, "check", fail="icmil.ci_summary").returncode != 0


# ---------------------------------------------------------------------------- a fresh clone

def test_fresh_clone_sets_up_before_the_first_python_step(tmp_path):
    for f in ("Makefile", "requirements.txt"):
        shutil.copy2(REPO / f, tmp_path / f)
    env = dict(os.environ)
    env.pop("MAKEFLAGS", None)
    env.pop("ICMIL_BUILD", None)
    for target in ("lib", "reports", "gates", "check"):
        r = subprocess.run([MAKE, "-n", target, "B=b"], cwd=tmp_path, env=env, capture_output=True,
                           text=True, timeout=60)
        assert r.returncode == 0, r.stderr
        lines = r.stdout.splitlines()
        venv = next(i for i, l in enumerate(lines) if "python3 -m venv .venv" in l)
        first_py = next(i for i, l in enumerate(lines) if ".venv/bin/python" in l)
        assert venv < first_py, (target, lines[:5])
    # a caller that brings its own interpreter gets no virtual environment
    r = subprocess.run([MAKE, "-n", "lib", "B=b", f"PY={sys.executable}"], cwd=tmp_path, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0 and "-m venv" not in r.stdout and "pip install" not in r.stdout


# ---------------------------------------------------------------------------- clear messages, real characteriser

def _real(tmp_path, env_changes, *args):
    env = dict(os.environ, **{k: v for k, v in env_changes.items() if v is not None})
    for k, v in env_changes.items():
        if v is None:
            env.pop(k, None)
    env.pop("MAKEFLAGS", None)
    env.pop("ICMIL_BUILD", None)
    return subprocess.run([MAKE, "--no-print-directory", "lib", f"PY={sys.executable}",
                           f"B={tmp_path / 'b'}", *args], cwd=REPO, env=env, capture_output=True,
                          text=True, timeout=300)


def _seed_real(tmp_path, name):
    lib = tmp_path / "b" / name
    lib.parent.mkdir(parents=True, exist_ok=True)
    lib.write_text(OLD)
    return lib


def test_unknown_cell_is_named_and_the_library_kept(tmp_path):
    lib = _seed_real(tmp_path, f"icmil_TT_extracted_{tag(['nokit_cell'])}.lib")
    default = _seed_real(tmp_path, "icmil_TT_extracted.lib")
    r = _real(tmp_path, {}, "CELLS=nokit_cell")
    assert r.returncode != 0
    assert "unknown cell 'nokit_cell'" in r.stderr
    assert f"characterisation of nokit_cell (TT extracted) failed; {lib} was not rewritten" in r.stderr
    assert lib.read_text() == OLD and default.read_text() == OLD


def test_unset_pdk_root_is_named_and_the_library_kept(tmp_path):
    lib = _seed_real(tmp_path, "icmil_TT_extracted.lib")
    r = _real(tmp_path, {"PDK_ROOT": None})
    assert r.returncode != 0
    assert "$PDK_ROOT is not set" in r.stderr and f"{lib} was not rewritten" in r.stderr
    assert lib.read_text() == OLD


def test_missing_ngspice_is_named_and_the_library_kept(tmp_path):
    # PATH with the tools make's recipes use, and no ngspice
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in ("sh", "nproc", "md5sum", "cut", "mkdir", "mv", "rm", "sed"):
        src = shutil.which(tool)
        assert src, f"{tool} not on PATH"
        (bin_dir / tool).symlink_to(src)
    assert shutil.which("ngspice", path=str(bin_dir)) is None
    lib = _seed_real(tmp_path, "icmil_TT_plain.lib")
    r = _real(tmp_path, {"PATH": str(bin_dir)}, "NETLIST=plain")
    assert r.returncode != 0
    assert "ngspice not found on PATH" in r.stderr and f"{lib} was not rewritten" in r.stderr
    assert lib.read_text() == OLD


def test_fresh_build_starts_every_corner_and_kind_once_longest_first():
    """The fixture's make goals (tests/conftest.py lib_goals): every lib-<CORNER>-<kind> of the
    specification's corners and both kinds exactly once (none dropped by the ordering), FF
    extracted first (its FAx1 deck is the longest measured)."""
    from conftest import CORNERS as corners, lib_goals
    goals = lib_goals()
    assert sorted(goals) == sorted(f"lib-{c}-{k}" for c in corners for k in ("extracted", "plain"))
    assert len(goals) == len(set(goals)) and goals[0] == "lib-FF-extracted"
