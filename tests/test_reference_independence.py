"""The reference (icmil/reference) shares nothing with the product that could hide a wrong library.

Allowed imports of icmil modules from icmil/reference/*.py, and nothing else of the icmil package:
- the specification reader, icmil.spec (`from .. import spec`, `from ..spec import ...`,
  `import icmil.spec`): the reference reads the raw [kit], [corners], [sta] and [ferroelectric]
  tables through it and finds the kit's files itself (icmil/reference/kitloc.py);
- from the package root icmil (icmil/__init__.py), exactly the names IcmilError and REPO: the error
  class every gate catches around a reference call, and the project folder (templates/ and the
  default build/ of the gate results). Both carry no kit, Liberty or cell logic; the reference
  keeps IcmilError rather than an exception of its own, so that every gate's `except IcmilError`
  around a reference call stays as it is;
- the reference's own modules (icmil.reference.*).
Forbidden: every other icmil module (icmil.kit, icmil.liberty_io, icmil.cellmodel, icmil.netlist,
...), in any form: `import icmil.x`, `import icmil` (the whole package), `from icmil import x`,
relative `from .. import x` and `from ..x import y`, a star import, and a module named by a string to
importlib.import_module or __import__ (a name that is not a string constant is refused too).
The check parses every module with `ast`, so imports inside functions count; an import of the whole
reference in a fresh interpreter must load no icmil module besides those.

Further: the reference's own reading of [kit]/[corners] and of Liberty agrees with the product's
on the kit and the test libraries (and follows the specification, not icmil.kit), the reference
refuses a kit netlist whose transistors are not of the cell's flavour, every reference deck carries
the reference's own operating-point aid, and a test patch that maps _R cells to the LVT netlist in
the product's kit reader (tests/patches/lvt_netlist_for_r_cells.patch) is caught by the unseen
gate's values.
"""
import ast
import json
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from icmil import IcmilError, spec

REPO = Path(__file__).resolve().parent.parent
REF_DIR = REPO / "icmil" / "reference"
REF_PACKAGE = "icmil.reference"
ALLOWED_MODULES = {"icmil.spec"}
ALLOWED_ROOT_NAMES = {"IcmilError", "REPO", "spec"}     # spec: the submodule icmil.spec
IMPORT_CALLS = {"import_module", "__import__"}


def _resolve(module, level, package):
    """The absolute module of an import written in a module of `package` (None: outside any)."""
    if level == 0:
        return module
    parts = package.split(".")
    if level > len(parts):
        return None
    base = parts[: len(parts) - level + 1]
    return ".".join(base + ([module] if module else []))


def _module_verdict(mod, where):
    """[] when importing the whole module `mod` is allowed, else one problem."""
    if mod is None:
        return [f"{where}: relative import beyond the icmil package"]
    if mod == "icmil":
        return [f"{where}: imports the whole icmil package"]
    if mod.startswith("icmil."):
        if mod in ALLOWED_MODULES or mod == REF_PACKAGE or mod.startswith(REF_PACKAGE + "."):
            return []
        return [f"{where}: imports product module {mod}"]
    return []


def import_problems(source, name="<source>", package=REF_PACKAGE):
    """Every import of an icmil module in `source` (a module of `package`) that is not allowed."""
    tree = ast.parse(source, name)
    out = []
    for node in ast.walk(tree):
        where = f"{name}:{getattr(node, 'lineno', '?')}"
        if isinstance(node, ast.Import):
            for a in node.names:
                out += _module_verdict(a.name, where)
        elif isinstance(node, ast.ImportFrom):
            mod = _resolve(node.module, node.level, package)
            if mod is None:
                out.append(f"{where}: relative import beyond the icmil package")
            elif mod == "icmil":
                for a in node.names:
                    if a.name not in ALLOWED_ROOT_NAMES:
                        out.append(f"{where}: imports {a.name} from the icmil package root")
            elif mod.startswith("icmil."):
                out += _module_verdict(mod, where)
        elif isinstance(node, ast.Call):
            f = node.func
            fname = f.attr if isinstance(f, ast.Attribute) else f.id if isinstance(f, ast.Name) else None
            if fname not in IMPORT_CALLS:
                continue
            args = [a.value if isinstance(a, ast.Constant) and isinstance(a.value, str) else None
                    for a in node.args[:2]]
            if not args or args[0] is None:
                out.append(f"{where}: {fname} of a name that is not a string constant")
                continue
            target = args[0]
            if target.startswith("."):
                pkg = args[1] if len(args) > 1 and args[1] else None
                if pkg is None:
                    out.append(f"{where}: {fname}({target!r}) without a package")
                    continue
                level = len(target) - len(target.lstrip("."))
                target = _resolve(target.lstrip(".") or None, level, pkg)
            out += _module_verdict(target, f"{where} ({fname})")
    return out


def reference_modules():
    return sorted(REF_DIR.glob("*.py"))


def test_the_reference_has_modules():
    names = {p.name for p in reference_modules()}
    assert {"__init__.py", "kitloc.py", "libread.py", "kitread.py", "sim.py", "judge.py",
            "cell.py"} <= names


@pytest.mark.parametrize("path", reference_modules(), ids=lambda p: p.name)
def test_reference_module_imports_no_product_module(path):
    problems = import_problems(path.read_text(), path.name)
    assert not problems, "\n".join(problems)


FORBIDDEN_FORMS = [
    "import icmil.kit",
    "import icmil.liberty_io as lio",
    "import icmil",
    "from icmil import kit",
    "from icmil import spec, kit",
    "from icmil.kit import netlist_path",
    "from icmil.cellmodel import ArcKey",
    "from .. import kit",
    "from .. import kit, spec",
    "from .. import IcmilError, build_dir",
    "from .. import *",
    "from ..kit import osdi",
    "from ..liberty_io import parse_text",
    "from ..cellmodel import ArcKey",
    "from ... import x",
    "def f():\n    from .. import liberty_io\n",
    "import importlib\nm = importlib.import_module('icmil.kit')",
    "from importlib import import_module\nm = import_module('..kit', 'icmil.reference')",
    "from importlib import import_module\nm = import_module('.netlist', 'icmil')",
    "m = __import__('icmil.liberty_io')",
    "import importlib\nname = 'icmil.kit'\nm = importlib.import_module(name)",
]
ALLOWED_FORMS = [
    "from .. import spec",
    "from ..spec import load",
    "import icmil.spec",
    "from icmil import spec",
    "from icmil.spec import load",
    "from .. import IcmilError, REPO",
    "from . import sim, kitloc",
    "from .cell import Thresholds",
    "from icmil.reference import judge",
    "import numpy as np\nfrom liberty.parser import parse_liberty",
    "import importlib\nm = importlib.import_module('icmil.reference.sim')",
    "from importlib import import_module\nm = import_module('.judge', 'icmil.reference')",
]


@pytest.mark.parametrize("src", FORBIDDEN_FORMS)
def test_the_check_refuses_every_form_of_a_product_import(src):
    assert import_problems(src), f"not refused: {src!r}"


@pytest.mark.parametrize("src", ALLOWED_FORMS)
def test_the_check_lets_the_allowed_imports_pass(src):
    assert import_problems(src) == []


def test_importing_the_reference_loads_no_product_module():
    mods = ", ".join(f"icmil.reference.{p.stem}" for p in reference_modules() if p.stem != "__init__")
    code = (f"import sys, importlib\n"
            f"for m in {mods!r}.split(', '):\n"
            f"    importlib.import_module(m)\n"
            f"print(' '.join(sorted(m for m in sys.modules if m == 'icmil' or m.startswith('icmil.'))))\n")
    r = subprocess.run([sys.executable, "-c", code], cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    loaded = r.stdout.split()
    bad = [m for m in loaded if m not in {"icmil", *ALLOWED_MODULES}
           and not (m == REF_PACKAGE or m.startswith(REF_PACKAGE + "."))]
    assert not bad, f"importing the reference loads product modules: {bad}"


# ---- the reference's own reading of the kit's locations -------------------------------------
CELLS = spec.first_list()


@pytest.mark.parametrize("cell", CELLS)
def test_kit_locations_agree_with_the_products_reading(cell):
    """On the kit of this machine both readings find the same files (the product's kit reader is
    imported by this test only)."""
    from icmil import kit
    from icmil.reference import kitloc
    for kind in ("plain", "extracted"):
        assert kitloc.netlist_path(cell, kind) == kit.netlist_path(cell, kind)
    assert kitloc.flavour(cell) == kit.vt_flavour(cell)
    assert kitloc.osdi() == kit.osdi()
    for c in spec.corner_names():
        assert kitloc.model_card(c) == kit.model_card(c)
        assert kitloc.shipped_liberty_path(cell, c) == kit.shipped_liberty_path(cell, c)
        rc, pc = kitloc.corner(c), spec.corner(c)
        assert (rc.vdd, rc.temp_c) == (pc.vdd_V, pc.temperature_C)


def _spec_with(monkeypatch, **kit_changes):
    s = dict(spec.load())
    s["kit"] = dict(s["kit"], **kit_changes)
    monkeypatch.setattr(spec, "load", lambda path=None: s)


def test_kit_locations_follow_the_specification(monkeypatch):
    """The reference reads [kit] itself: another cell_suffix_vt or netlist template there moves
    its answer; the product's icmil.kit is not consulted."""
    from icmil.reference import kitloc
    vt = dict(spec.load()["kit"]["cell_suffix_vt"], R="LVT")
    _spec_with(monkeypatch, cell_suffix_vt=vt,
               netlist_plain=spec.load()["kit"]["netlist_plain"].replace("{vt}", "L"))
    assert kitloc.flavour("NAND2xp5_ASAP7_75t_R") == "LVT"
    assert kitloc.netlist_path("NAND2xp5_ASAP7_75t_R", "plain").name == "asap7sc7p5t_28_L.cdl"


def test_kit_locations_fail_clearly(monkeypatch, tmp_path):
    from icmil.reference import kitloc
    with pytest.raises(IcmilError, match="not NAME_ASAP7_75t_"):
        kitloc.netlist_path("NAND2xp5_ASAP7_75t_X", "plain")
    with pytest.raises(IcmilError, match="netlist kind"):
        kitloc.netlist_path("NAND2xp5_ASAP7_75t_R", "schematic")
    with pytest.raises(IcmilError, match="no such corner"):
        kitloc.corner("XX")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(IcmilError, match=r"\$PDK_ROOT is not set"):
        kitloc.osdi()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(IcmilError, match="kit netlist not found"):
        kitloc.netlist_path("NAND2xp5_ASAP7_75t_R", "plain")
    with pytest.raises(IcmilError, match="model card of corner TT not found"):
        kitloc.corner("TT")


def test_the_reference_refuses_transistors_of_another_flavour(tmp_path):
    """A netlist that gives an _R cell LVT transistors (what the LVT test patch does to the
    product) is refused by the reference's netlist reader."""
    from icmil.reference import kitloc, kitread
    cell = "NAND2xp5_ASAP7_75t_R"
    text = kitloc.netlist_path("NAND2xp5_ASAP7_75t_L", "plain").read_text()
    wrong = tmp_path / "lvt_as_r.cdl"
    wrong.write_text(text.replace("_ASAP7_75t_L", "_ASAP7_75t_R"))
    with pytest.raises(IcmilError, match="nmos_lvt, pmos_lvt, not of its flavour RVT"):
        kitread.read_cell(cell, "plain", wrong)
    assert {d[5] for d in kitread.read_cell(cell, "plain").devices} == {"nmos_rvt", "pmos_rvt"}


# ---- the reference's own Liberty reading -----------------------------------------------------
CASE_LIBS = sorted((REPO / "tests" / "cases").glob("*.lib"))


@pytest.mark.parametrize("lib", CASE_LIBS, ids=lambda p: p.name)
def test_liberty_reading_agrees_with_the_products_on_the_test_libraries(lib):
    """Same header, pins, arcs and tables as icmil.liberty_io (imported by this test only); an
    area the file does not write is None here (liberty_io writes the text 'None')."""
    from icmil import liberty_io
    from icmil.reference import libread
    try:
        want = liberty_io.parse_text(lib.read_text())
    except IcmilError:
        with pytest.raises(IcmilError):
            libread.read(lib)
        return
    for c in want["cells"].values():
        if c["area"] == "None":
            c["area"] = None
    assert libread.read(lib) == want


@pytest.mark.parametrize("cell", ["NAND2xp5_ASAP7_75t_R", "FAx1_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_SL"])
def test_liberty_reading_of_one_shipped_cell(cell):
    from icmil import liberty_io
    from icmil.reference import kitloc, libread
    text = kitloc.read_text(kitloc.shipped_liberty_path(cell, "TT"))
    got = libread.parse(libread.cut(text, [cell]))
    assert list(got["cells"]) == [cell]
    assert got == liberty_io.parse_text(liberty_io.slice_text(text, [cell]))


def test_liberty_cut_keeps_braces_in_strings_and_comments():
    from icmil.reference import libread
    text = ('library (x) {\n  /* a } brace; */\n  time_unit : "1ps";\n'
            '  cell (A) { pin (Y) { function : "(!A)"; } }\n'
            '  cell (B) { pin (Z) { function : "}{"; direction : output; } }\n}\n')
    got = libread.cut(text, ["B"])
    assert "cell (A)" not in got and "cell (B)" in got and "a } brace" in got
    with pytest.raises(IcmilError, match="cell C not in Liberty text"):
        libread.cut(text, ["C"])
    with pytest.raises(IcmilError, match="unbalanced braces"):
        libread.cut(text[: len(text) // 2], ["A"])


# ---- the reference's operating-point aid -------------------------------------------------------
def test_every_reference_deck_carries_the_references_own_aid():
    """The templates may write any rshunt; each deck the reference runs carries sim.RSHUNT_OHM
    (or none when that is None), once."""
    from icmil.reference import kitread, sim
    from icmil.reference import path as rpath
    env = sim.env_for("TT")
    net = kitread.read_cell("NAND2xp5_ASAP7_75t_R", "plain")
    decks = [sim.tran_deck(env, net, "A", 0.0, env.vdd, 20e-12, {"B": env.vdd}, {"Y": 1e-15},
                           200e-12, "wave.txt")[0],
             sim.op_deck(env, net, [(0, 1)], ["A", "B"], ["Y"], "op.txt", pull_ohm=1e7)[0]]
    from icmil.reference.cell import Thresholds
    design = rpath.load_design(REPO / "tests" / "cases" / "path_fanout.v")
    th = Thresholds(50, 50, 50, 50, 10, 10, 90, 90, 1.0)
    decks.append(rpath.deck(design, design.paths[0], "plain", env, th, True, 1e-9, "w.txt")[0])
    want = [] if sim.RSHUNT_OHM is None else [f"rshunt={sim.RSHUNT_OHM:g}"]
    for text in decks:
        lines = [l for l in text.splitlines() if l.lower().startswith(".options")]
        assert len(lines) == 1
        got = [t for t in lines[0].split() if t.lower().startswith("rshunt")]
        assert got == want, lines[0]


# ---- the LVT test patch: caught by a gate value ----------------------------------------------
LVT_PATCH = REPO / "tests" / "patches" / "lvt_netlist_for_r_cells.patch"
LVT_CELL, LVT_CORNER, LVT_KIND = "NAND2xp5_ASAP7_75t_R", "TT", "plain"
LVT_WORKERS = 2


def test_lvt_patch_header():
    lines = LVT_PATCH.read_text().splitlines()
    assert lines[0].startswith("# DELIBERATE TEST BUG")
    head = [l for l in lines[: next(i for i, l in enumerate(lines) if l.startswith("--- "))]]
    assert all(l.startswith("#") for l in head)
    assert not any(re.match(r"#\s*Fault:", l) for l in head), \
        "a test patch of this file, not a fault of the specification's [faults] lists"
    assert "+++ b/icmil/kit.py" in lines


def _characterise_and_gate(project, build):
    """Characterise LVT_CELL with the product of `project` into `build` (its own ICMIL_BUILD),
    write its library there and run the unseen gate on it; (exit code, result document,
    characterisation seconds)."""
    from test_faults import _env
    t0 = time.time()
    d = build / LVT_CORNER / LVT_KIND
    d.mkdir(parents=True)

    def run(args):
        return subprocess.run([sys.executable, "-m", *args], cwd=project, env=_env(build),
                              capture_output=True, text=True, timeout=900)

    res = d / f"{LVT_CELL}.json"
    r = run(["icmil.characterise", "--cell", LVT_CELL, "--corner", LVT_CORNER, "--netlist",
             LVT_KIND, "--no-cache", "--out", str(res)])
    assert r.returncode == 0, f"characterisation in {project.name} failed:\n{r.stdout}\n{r.stderr}"
    lib = build / f"icmil_{LVT_CORNER}_{LVT_KIND}_one.lib"
    r = run(["icmil.libwrite", "fragment", str(res), str(res.with_suffix(".lib"))])
    assert r.returncode == 0, r.stderr
    r = run(["icmil.libwrite", "merge", "--corner", LVT_CORNER, "--netlist", LVT_KIND, "--out",
             str(lib), str(res)])
    assert r.returncode == 0, r.stderr
    t_char = time.time() - t0
    r = run(["icmil.gates.unseen", "--liberty", str(lib), "--netlist", LVT_KIND, "--corner",
             LVT_CORNER, "--cells", LVT_CELL, "--workers", str(LVT_WORKERS)])
    out = build / "gates" / f"unseen_{LVT_CORNER}_{LVT_KIND}.json"
    assert out.is_file(), f"the unseen gate wrote no result:\n{r.stdout}\n{r.stderr}"
    doc = json.loads(out.read_text())
    fig = doc["figure"]
    assert not (isinstance(fig, dict) and "error" in fig), f"the gate could not run: {doc['summary']}"
    return r.returncode, doc, t_char


def test_lvt_netlist_for_r_cells_is_caught_by_a_gate_value(tmp_path):
    """The patched product characterises NAND2xp5_ASAP7_75t_R (TT, plain) from the LVT netlist into
    a temporary build folder; the unseen gate with the reference must fail that cell on values
    (an error above the allowed one at a measured point), not on a run error. The same steps
    with the unpatched product pass the gate."""
    from test_faults import apply_patch, copy_project, excess
    t0 = time.time()
    rc, doc, _ = _characterise_and_gate(REPO, tmp_path / "build_unpatched")
    assert rc == 0 and doc["passed"] is True, f"the unpatched product fails: {doc['summary']}"
    t_base = time.time() - t0

    t0 = time.time()
    copy = copy_project(tmp_path / "copy")
    apply_patch(copy, LVT_PATCH)
    build = tmp_path / "build"
    rc, doc, t_char = _characterise_and_gate(copy, build)
    assert (build / "lvt_as_r").is_dir(), "the patched kit reader was not the one run"
    assert rc == 1 and doc["passed"] is False, f"LVT netlist not caught: {doc['summary']}"
    over = []
    for item in doc["items"]:
        if item.get("cell") != LVT_CELL or item.get("passed", True):
            continue
        for err, allowed, where in excess("unseen", item):
            if isinstance(err, (int, float)) and isinstance(allowed, (int, float)) and err > allowed:
                over.append((err / allowed, f"{item['item']} at {where}"))
    assert over, "the gate failed, but on no measured value outside the bound"
    worst = max(over)
    print(f"LVT netlist for _R cells caught by unseen: {len(over)} points outside the bound; worst "
          f"{worst[0]:.3g} x allowed at {worst[1]}; patched run {time.time() - t0:.0f} s "
          f"(characterisation {t_char:.0f} s), unpatched run {t_base:.0f} s")
