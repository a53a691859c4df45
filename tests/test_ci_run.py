""".ci/run judges a fresh build whatever the environment says: run with ICMIL_REUSE_BUILD=1 and
ICMIL_BUILD pointing at an old build, the build it starts sees neither variable and an empty
build/. The real CI takes most of an hour, so .ci/run is copied into a temporary folder shaped
like the repository (with ../shared/spec and spec/ copies of the specification) and run with
stand-ins for `make`, the EDA tools and the virtual environment's python on PATH, each of which
records its arguments, the two variables and whether build/ exists. A copy of .ci/run without its
`unset` line is run the same way as a control: its make sees both variables."""
import os
import shutil
import subprocess

import pytest

from icmil import REPO

STUB = r"""#!/bin/sh
# Stand-in that records what it was started with, then succeeds.
echo "$(basename "$0") $* | REUSE=${ICMIL_REUSE_BUILD-<unset>} BUILD=${ICMIL_BUILD-<unset>} build=$( [ -e build ] && echo present || echo absent)" >> "$STUB_LOG"
exit 0
"""
OLD_BUILD = "/nonexistent/old/build"


def ci_copy(tmp_path, drop_unset=False):
    """A repository-shaped folder holding a copy of .ci/run; returns (repo, env, log)."""
    repo = tmp_path / "repo"
    (repo / ".ci").mkdir(parents=True)
    text = (REPO / ".ci" / "run").read_text()
    if drop_unset:
        assert "unset ICMIL_REUSE_BUILD ICMIL_BUILD\n" in text
        text = text.replace("unset ICMIL_REUSE_BUILD ICMIL_BUILD\n", "")
    run = repo / ".ci" / "run"
    run.write_text(text)
    run.chmod(0o755)
    (repo / "spec").mkdir()
    shutil.copy2(REPO / "spec" / "icmil-spec.toml", repo / "spec" / "icmil-spec.toml")
    (tmp_path / "shared" / "spec").mkdir(parents=True)
    shutil.copy2(REPO / "spec" / "icmil-spec.toml", tmp_path / "shared" / "spec" / "icmil-spec.toml")
    (repo / "build").mkdir()
    (repo / "build" / "icmil_TT_extracted.lib").write_text("library (old) {\n}\n")
    stubs = tmp_path / "stubs"
    stubs.mkdir()
    for name in ("make", "ngspice", "sta", "yosys", "python3", "gzip", "git", "patch"):
        (stubs / name).write_text(STUB)
        (stubs / name).chmod(0o755)
    (repo / ".venv" / "bin").mkdir(parents=True)
    (repo / ".venv" / "bin" / "python").write_text(STUB)
    (repo / ".venv" / "bin" / "python").chmod(0o755)
    log = tmp_path / "calls.log"
    env = {"PATH": f"{stubs}{os.pathsep}/usr/bin{os.pathsep}/bin", "HOME": str(tmp_path),
           "STUB_LOG": str(log), "PDK_ROOT": str(tmp_path / "pdk"), "FLOW_HOME": str(tmp_path / "flow"),
           "ICMIL_REUSE_BUILD": "1", "ICMIL_BUILD": OLD_BUILD}
    return repo, env, log


def calls(log):
    return log.read_text().splitlines() if log.is_file() else []


def test_ci_run_unsets_the_reuse_variables_and_builds_afresh(tmp_path):
    repo, env, log = ci_copy(tmp_path)
    r = subprocess.run([str(repo / ".ci" / "run")], cwd=tmp_path, env=env, capture_output=True,
                       text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    c = calls(log)
    makes = [x for x in c if x.startswith("make ")]
    assert [m.split(" | ")[0] for m in makes] == ["make setup", "make check"], c
    for m in makes:
        assert "REUSE=<unset> BUILD=<unset>" in m, m
    # the old build was removed before the tests' build started
    assert makes[1].endswith("build=absent") and not (repo / "build").exists()
    (py,) = [x for x in c if x.startswith("python ")]
    assert py.startswith("python -m icmil.ci_summary --time-only --run-seconds ")
    assert "REUSE=<unset> BUILD=<unset>" in py
    # the EDA tools were looked for, not run
    assert not any(x.startswith(("ngspice", "sta", "yosys")) for x in c)


def test_control_without_the_unset_line_the_old_build_would_be_judged(tmp_path):
    """The same run with the `unset` line taken out of the copy: make sees both variables, which
    the test above would reject."""
    repo, env, log = ci_copy(tmp_path, drop_unset=True)
    r = subprocess.run([str(repo / ".ci" / "run")], cwd=tmp_path, env=env, capture_output=True,
                       text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    makes = [x for x in calls(log) if x.startswith("make ")]
    assert makes and all(f"REUSE=1 BUILD={OLD_BUILD}" in m for m in makes), makes


@pytest.mark.parametrize("what, why", [
    ("shared", "CI: shared specification missing"),
    ("pdk", "CI: PDK_ROOT is not set"),
])
def test_ci_run_still_fails_before_building_as_it_did(tmp_path, what, why):
    """The rest of .ci/run is unchanged: a missing shared specification or kit variable still
    stops it before any make."""
    repo, env, log = ci_copy(tmp_path)
    if what == "shared":
        shutil.rmtree(tmp_path / "shared")
    else:
        env.pop("PDK_ROOT")
    r = subprocess.run([str(repo / ".ci" / "run")], cwd=tmp_path, env=env, capture_output=True,
                       text=True, timeout=60)
    assert r.returncode != 0 and why in r.stderr
    assert not [x for x in calls(log) if x.startswith("make ")]
