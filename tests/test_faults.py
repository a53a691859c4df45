"""Planted faults (Icmil specification, [faults]).

Each patch in tests/faults/ is applied to a copy of the project (never to this tree). The copy
rebuilds only what the fault touches, into its own ICMIL_BUILD:
- a fault in icmil/libwrite.py: the fresh build's characterisation result (JSON) of the cell is
  copied and the copy's `libwrite fragment` and `merge` are run;
- a fault in icmil/netlist.py: the copy's Makefile builds the library of the default cell list
  (extracted netlist, TT) with the fresh build's characterisation cache copied in; the cache key
  covers the netlist text, so only the patched cell is characterised again, with the patched
  netlist preparation;
- a fault in icmil/calc.py: the unpatched fresh library;
- a fault in the ferroelectric study (icmil/fe/): the copy's study runs its gain part at the CI
  sample's thinner thickness and smallest zeta (FE_STUDY_ARGS) into the copy's build, and the
  fe_reference gate judges its gain items against the independent reference.
Then each named gate runs in the copy: on that cell, or (timed_path) on the path designs named
below. It must exit 1, and its result must hold a failing item on the named arc, pin or path
with a numeric error above the allowed one (not a run error). The same gate, run on the
unpatched library of the fresh build, must pass, that item included. The list of faults is
fixed; every patch in tests/faults/ is in it.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from icmil import build_dir, spec
from icmil.unmet import planted_faults

REPO = Path(__file__).resolve().parent.parent
FAULT_DIR = REPO / "tests" / "faults"
LIMITS = {"dcalc": spec.accuracy()["dcalc_vs_opensta_rel"],
          "timed_path": spec.accuracy()["timed_path_rel"]}
CORNER, KIND = "TT", "extracted"
NAND2 = "NAND2xp5_ASAP7_75t_R"
XOR2 = "XOR2xp5_ASAP7_75t_R"
TIMEOUT_S = 900
BUG_STATEMENT = "# DELIBERATE TEST BUG"

# (gate, cell, selector of the item that must fail). Selectors match the gates' result items:
# unseen items carry cell, arc, table; pincap items carry cell, pin, attribute; timed_path items
# carry path, input_edge and the cells of their stages.
UNSEEN_A_RISE = ("unseen", NAND2, dict(arc="A->Y", table="cell_rise"))
UNSEEN_A_FALL = ("unseen", NAND2, dict(arc="A->Y", table="cell_fall"))
PINCAP_A = ("pincap", NAND2, dict(pin="A", attribute="capacitance"))
# Path nand_a of tests/cases/path_fanout.v with a falling input: its NAND2xp5 stage's output
# rises through the pMOS on A (M2, the device of 04_length_doubled), with two INVx8 inputs as load.
TIMED_NAND_A_FALL = ("timed_path", NAND2, dict(path="nand_a", input_edge="fall"))
TIMED_PATH_DESIGNS = [REPO / "tests" / "cases" / "path_fanout.v"]

# The ferroelectric fault's study run: the gain part only, one thickness and one zeta of the CI
# sample (icmil.fe.study CI_SAMPLE), a few seconds.
FE_STUDY_ARGS = ["--sample", "ci", "--thickness", "2", "--zeta", "0.001", "--parts", "gain", "--jobs", "2"]
FE_GAIN_N_VDD = ("fe_reference", "n", dict(quantity="gain_simulated", t_nm=2.0, vg_V=0.7))

FAULTS = [
    dict(patch="01_rise_fall_swapped.patch", stage="libwrite", cell=NAND2,
         expect=[UNSEEN_A_RISE]),
    dict(patch="02_unit_off_by_1000.patch", stage="libwrite", cell=NAND2,
         expect=[PINCAP_A]),
    dict(patch="03_wrong_timing_sense.patch", stage="libwrite", cell=NAND2,
         expect=[UNSEEN_A_RISE]),
    dict(patch="04_length_doubled.patch", stage="characterise", cell=NAND2,
         expect=[UNSEEN_A_RISE, PINCAP_A, TIMED_NAND_A_FALL]),
    dict(patch="05_nfin_doubled_nand2_nmos.patch", stage="characterise", cell=NAND2,
         expect=[PINCAP_A, UNSEEN_A_FALL]),
    # NAND2xp5 A is a built pin whose rise and fall capacitance differ by more than the
    # pin-capacitance tolerance (extracted); u2 drives u4/A in tests/cases/dcalc_small.v.
    dict(patch="06_receiver_edge_fall_for_rise.patch", stage="calc", cell=NAND2,
         expect=[("dcalc", NAND2, dict(instance="u2", from_pin="A", out_edge="rise", analysis="max"))]),
    # Study fault (Icmil specification, [faults] study): XOR2xp5 has no side state that holds its
    # output, so its held-output part comes from the source runs; writing that in place of the
    # measured values drops the Miller part (B: about -20 % on its rise value, plain, TT).
    dict(patch="07_xor2_miller_dropped.patch", stage="libwrite", cell=XOR2,
         expect=[("pincap", XOR2, dict(pin="B", attribute="capacitance"))]),
    # Study fault: the study's one nm -> m conversion written as um (icmil/fe/__init__.py).
    dict(patch="08_fe_thickness_nm_as_um.patch", stage="fe", cell="n", expect=[FE_GAIN_N_VDD]),
]
DCALC_NETLIST = REPO / "tests" / "cases" / "dcalc_small.v"


# ---- helpers -------------------------------------------------------------------------------
def _env(build):
    env = dict(os.environ)
    env.pop("PYTHONPATH", None)
    env.pop("ICMIL_REUSE_BUILD", None)
    env["ICMIL_BUILD"] = str(build)
    env["PYTHONDONTWRITEBYTECODE"] = "1"
    env.setdefault("TMPDIR", "/tmp")
    return env


def _run(cmd, cwd, build, what):
    try:
        r = subprocess.run(cmd, cwd=cwd, env=_env(build), capture_output=True, text=True,
                           timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{what}: timed out after {TIMEOUT_S} s: {' '.join(map(str, cmd))}")
    return r


def _must(cmd, cwd, build, what):
    r = _run(cmd, cwd, build, what)
    assert r.returncode == 0, f"{what} failed ({r.returncode}):\n{r.stdout}\n{r.stderr}"
    return r


def copy_project(dest):
    """Copy the files git lists (tracked and untracked, not ignored) into dest."""
    r = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=REPO,
                       capture_output=True, text=True, check=True)
    n = 0
    for rel in filter(None, r.stdout.split("\0")):
        src = REPO / rel
        if not src.is_file():          # listed but deleted in the work tree
            continue
        (dest / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, dest / rel)
        n += 1
    assert n and (dest / "icmil" / "__init__.py").is_file(), "copy of the project is empty"
    return dest


def apply_patch(copy, patch):
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(copy.parent))
    r = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=copy, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 0, f"{patch.name} does not apply to the copy:\n{r.stdout}\n{r.stderr}"


def run_gate(gate, liberty, cell, cwd, build):
    """Run one gate on one cell (dcalc: on the small netlist; timed_path: on TIMED_PATH_DESIGNS,
    whatever the cell; fe_reference: the ferroelectric study's gain part, FE_STUDY_ARGS, then the
    gate on its gain items); (exit code, result, summary)."""
    if gate == "fe_reference":
        r = _run([sys.executable, "-m", "icmil.fe.study", *FE_STUDY_ARGS], cwd, build, "fe study")
        assert r.returncode == 0, f"the ferroelectric study could not run:\n{r.stdout}\n{r.stderr}"
        r = _run([sys.executable, "-m", "icmil.gates.fe_reference", "--sample", "ci", "--quantities",
                  "gain", "--jobs", "2"], cwd, build, "gate fe_reference")
        out = Path(build) / "gates" / "fe_reference_TT_plain.json"
        assert out.is_file(), f"gate fe_reference wrote no result:\n{r.stdout}\n{r.stderr}"
        return r.returncode, json.loads(out.read_text()), r.stdout.strip()
    if gate == "dcalc":
        args = ["--liberty", str(liberty), "--verilog", str(DCALC_NETLIST), "--top", "dcalc_small",
                "--tag", f"{CORNER}_{KIND}"]
    elif gate == "timed_path":
        args = ["--liberty", str(liberty), "--netlist", KIND, "--corner", CORNER,
                "--design", *map(str, TIMED_PATH_DESIGNS)]
    else:
        args = ["--liberty", str(liberty), "--netlist", KIND, "--corner", CORNER, "--cells", cell]
    r = _run([sys.executable, "-m", f"icmil.gates.{gate}", *args], cwd, build, f"gate {gate}")
    out = Path(build) / "gates" / f"{gate}_{CORNER}_{KIND}.json"
    assert out.is_file(), f"gate {gate} wrote no result:\n{r.stdout}\n{r.stderr}"
    return r.returncode, json.loads(out.read_text()), r.stdout.strip()


def find_item(doc, cell, sel):
    hits = [i for i in doc["items"]
            if (i.get("cell") == cell or i.get("name") == cell or cell in i.get("cells", ()))
            and all(i.get(k) == v for k, v in sel.items())]
    assert hits, f"{doc['gate']}: no item for {cell} {sel}; items: {[i.get('item') for i in doc['items']]}"
    return hits


def excess(gate, item):
    """[(error, allowed, where)] of every value of the item (None where a run gave no value)."""
    if gate == "unseen":
        return [(p.get("error_ps"), p.get("allowed_ps"),
                 f"slew {_g(p['slew_ps'])} ps, load {_g(p['load_fF'])} fF: lib {_g(p.get('lib_ps'))} ps, "
                 f"ref {_g(p.get('ref_ps'))} ps") for p in item["points"]]
    if gate == "timed_path":
        assert item.get("in_scope") is True, f"{item['item']} is not in scope: {item.get('outside')}"
        sta, ref = item.get("sta_ps"), item.get("spice_ps")
        if not (_numeric(sta) and _numeric(ref)):
            return [(None, None, f"STA {sta!r}, SPICE {ref!r}")]
        return [(abs(sta - ref), LIMITS["timed_path"] * ref,
                 f"path delay: STA {_g(sta)} ps, SPICE {_g(ref)} ps")]
    if gate == "fe_reference":
        return [(item.get("error"), item.get("allowed"),
                 f"product {_g(item.get('product'))}, reference {_g(item.get('reference'))}")]
    if gate == "dcalc":
        d = item["delay_ps"]
        return [(abs(d["calc"] - d["sta"]), LIMITS["dcalc"] * abs(d["sta"]),
                 f"delay: calc {_g(d['calc'])} ps, OpenSTA {_g(d['sta'])} ps")]
    return [(item.get("error_fF"), item.get("allowed_fF"),
             f"lib {_g(item.get('lib_fF'))} fF, ref {_g(item.get('ref_fF'))} fF")]


def _g(v):
    return f"{v:.4g}" if _numeric(v) else repr(v)


def _numeric(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool)


# ---- fixtures ------------------------------------------------------------------------------
@pytest.fixture(scope="session")
def baseline(fresh_libs, tmp_path_factory):
    """Gate results on the unpatched library of the fresh build, one run per (gate, cell)."""
    done = {}

    def get(gate, cell):
        if (gate, cell) not in done:
            b = tmp_path_factory.mktemp(f"base_{gate}")
            done[(gate, cell)] = run_gate(gate, fresh_libs["TT", KIND], cell, REPO, b)
        return done[(gate, cell)]
    return get


# ---- tests ---------------------------------------------------------------------------------
def test_fault_list_is_fixed_and_complete():
    on_disk = sorted(p.name for p in FAULT_DIR.glob("*.patch"))
    assert on_disk == sorted(f["patch"] for f in FAULTS), \
        "every patch in tests/faults/ runs in every run, and every listed patch exists"
    planted = planted_faults()
    for fault in spec.load()["faults"]["ci"]:
        assert fault in planted, f"fault of the specification's [faults] ci list not planted: {fault}"


@pytest.mark.parametrize("patch", sorted(FAULT_DIR.glob("*.patch")), ids=lambda p: p.stem)
def test_patch_header(patch):
    s = spec.load()["faults"]
    known = set(s["ci"]) | set(s["study"])
    lines = patch.read_text().splitlines()
    assert lines and lines[0].startswith(BUG_STATEMENT), \
        f"{patch.name}: first line must say it is a deliberate test bug"
    head = []
    for line in lines:
        if line.startswith(("--- ", "diff ")):
            break
        assert line.startswith("#"), f"{patch.name}: non-comment line before the diff: {line!r}"
        head.append(line)
    assert any(l.startswith("+++ b/") for l in lines), f"{patch.name}: no diff with b/ paths"
    faults = [m.group(1).strip() for l in head[:12] if (m := re.match(r"#\s*Fault:\s*(.+)$", l))]
    assert len(faults) == 1, f"{patch.name}: needs exactly one '# Fault:' line in its first 12 lines"
    assert faults[0] in known, f"{patch.name}: {faults[0]!r} is not in the specification's [faults]"


@pytest.mark.parametrize("fault", FAULTS, ids=lambda f: Path(f["patch"]).stem)
def test_fault_is_caught(fault, fresh_libs, baseline, tmp_path):
    t0 = time.time()
    patch = FAULT_DIR / fault["patch"]
    cell = fault["cell"]
    copy = copy_project(tmp_path / "copy")
    apply_patch(copy, patch)
    build = tmp_path / "build"
    d = build / CORNER / KIND
    d.mkdir(parents=True)
    lib = build / f"icmil_{CORNER}_{KIND}.lib"
    py = sys.executable

    r = _must([py, "-c", "import icmil; print(icmil.REPO)"], copy, build, "import in the copy")
    assert Path(r.stdout.strip()).resolve() == copy.resolve(), "the copy's package is not the one run"

    res = d / f"{cell}.json"
    if fault["stage"] == "fe":
        pass        # the ferroelectric study runs inside run_gate, in the copy, into its build
    elif fault["stage"] == "calc":
        # the fault is in the calculator: the library is the unpatched fresh one
        shutil.copy2(fresh_libs["TT", KIND], lib)
    elif fault["stage"] == "libwrite":
        src = build_dir() / CORNER / KIND / f"{cell}.json"
        assert src.is_file(), f"fresh build has no characterisation result {src}"
        shutil.copy2(src, res)
        _must([py, "-m", "icmil.libwrite", "fragment", str(res), str(res.with_suffix(".lib"))],
              copy, build, "libwrite fragment (patched copy)")
        _must([py, "-m", "icmil.libwrite", "merge", "--corner", CORNER, "--netlist", KIND,
               "--out", str(lib), str(res)], copy, build, "libwrite merge (patched copy)")
    else:
        # the default cell list, from the fresh build's cache: only the patched cell's netlist
        # text (part of the cache key) differs, so only that cell is characterised again
        cache = build_dir() / "cache"
        assert cache.is_dir() and any(cache.iterdir()), f"fresh build has no cache folder {cache}"
        shutil.copytree(cache, build / "cache")
        r = _must(["make", "-s", "lib", f"CORNER={CORNER}", f"NETLIST={KIND}", f"PY={py}",
                   f"B={build}"], copy, build, "characterisation of the patched copy")
        ran = sorted(re.findall(r"^(\S+) \S+ \S+: .*ngspice ran", r.stdout, re.M))
        assert ran == [cell], f"cells characterised again in the copy: {ran} (only {cell} expected)"
    assert lib.is_file() or fault["stage"] == "fe"

    caught = []
    for gate, gcell, sel in fault["expect"]:
        # the unpatched library passes this gate on this cell, the named item included
        brc, bdoc, bsum = baseline(gate, gcell)
        assert brc == 0 and bdoc["passed"] is True, f"unpatched library fails {gate}: {bsum}"
        assert all(i["passed"] for i in find_item(bdoc, gcell, sel))

        rc, doc, summary = run_gate(gate, lib, gcell, copy, build / f"run_{gate}")
        fig = doc["figure"]
        assert fig is not None and "error" not in doc and not (isinstance(fig, dict) and "error" in fig), \
            f"{gate} could not run on the patched copy: {doc.get('summary')}"
        assert rc == 1 and doc["passed"] is False, f"{patch.name}: {gate} did not fail: {summary}"
        items = find_item(doc, gcell, sel)
        best = None
        for it in items:
            assert not it["passed"], f"{patch.name}: {it['item']} passed: fault not caught there"
            for err, allowed, where in excess(gate, it):
                assert _numeric(err) and _numeric(allowed), \
                    f"{patch.name}: {it['item']}: a value was not measured ({it.get('error')})"
                if err > allowed and (best is None or err / allowed > best[0] / best[1]):
                    best = (err, allowed, f"{it['item']} at {where}")
        assert best, f"{patch.name}: no value of {sel} outside the tolerance in {gate}"
        unit = {"pincap": "fF", "fe_reference": "(gain)"}.get(gate, "ps")
        caught.append(dict(gate=gate, item=best[2], error=best[0], allowed=best[1], unit=unit,
                           summary=summary))
        print(f"{patch.name}: caught by {gate}: {best[2]}: error {best[0]:.4g} {unit} > "
              f"allowed {best[1]:.4g} {unit}")

    out = build_dir() / "gates" / "faults" / f"{patch.stem}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(dict(patch=patch.name, fault=planted_fault_text(patch), caught=caught,
                                   wall_s=round(time.time() - t0, 1)), indent=1) + "\n")


def planted_fault_text(patch):
    for line in patch.read_text().splitlines()[:12]:
        m = re.match(r"#\s*Fault:\s*(.+)$", line)
        if m:
            return m.group(1).strip()
    return None
