"""The routed Icmil block (flow/: icmil_dp4, `make block`), its committed outputs
tests/cases/block_dp4.v, .sdc and .spef, and Yosys's proofs.

* The routed netlist instantiates only the specification's nine cells ([cells] first_list) and
  the flow's own tap, filler/decap and tie cells, and every one of the nine: the cells of the
  unconditional arcs (NAND2, NOR3, OR2, INV, BUF), of the `when` and default arcs (AOI22, MAJI,
  XOR2, non-unate) and FAx1 with both outputs, CON and SN, connected to a load or a port.
* The committed SDC carries the specification's [sta] input transition and output load on every
  input and output; the SPEF names the block and its units, and each of its nets and pins is one
  of the netlist's.
* Yosys (flow/prove_block.tcl) maps the block's design with Icmil's library (the fresh TT
  extracted library of the session, fixture fresh_libs) and proves the mapped netlist equal to
  the design; and proves the flow's routed netlist equal to the design, each cell's behaviour
  from the library's `function`s (FAx1's CON and SN included; the tie cells' from the tie
  Liberty flow/tie_lib.py copies from the shipped one). Tap, filler and decap cells are deleted
  before the proof. A planted wrong netlist (FAx1's CON and SN swapped; a NAND2 made an OR2)
  fails the proof; a netlist with planted tap, filler, decap and tie cells is still proven."""
import os
import re
import subprocess
import sys

import pytest

from icmil import REPO, spec

CASES = REPO / "tests" / "cases"
FLOW = REPO / "flow"
DESIGN = FLOW / "dp4.v"
TOP = "icmil_dp4"
NETLIST = CASES / "block_dp4.v"
SDC = CASES / "block_dp4.sdc"
SPEF = CASES / "block_dp4.spef"
PROVE = FLOW / "prove_block.tcl"
TIE_LIB = FLOW / "tie_lib.py"
NINE = list(spec.load()["cells"]["first_list"])
STA = spec.load()["sta"]
FA = "FAx1_ASAP7_75t_R"
# the flow's own cells (the asap7 platform's TAP_CELL_NAME, FILL_CELLS, TIEHI/TIELO_CELL_AND_PORT)
PHYSICAL_RE = re.compile(r"^(TAPCELL|FILLER|FILLERxp5|DECAPx(1|2|4|6|10))_ASAP7_75t_(R|L|SL)$")
TIE_RE = re.compile(r"^TIE(HI|LO)x1_ASAP7_75t_(R|L|SL)$")
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "reg"}
YOSYS_TIMEOUT_S = 300


def cell_of(kind):
    """The one cell of the nine whose name starts with kind (e.g. "AOI22")."""
    hits = [c for c in NINE if c.startswith(kind)]
    assert len(hits) == 1, (kind, hits)
    return hits[0]


def parse_netlist(text):
    """(top module name, ports {name: direction}, instances [(type, name, {pin: net})]) of a flat
    structural Verilog netlist as the flow writes it."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    mods = re.findall(r"\bmodule\s+(\w+)", text)
    assert len(mods) == 1, mods
    body = text[text.index(";") + 1:text.rindex("endmodule")]
    ports, insts = {}, []
    for stmt in body.split(";"):
        s = stmt.strip()
        if not s:
            continue
        head = s.split()[0]
        if head in ("input", "output", "inout"):
            rng = re.match(r"\w+\s*(\[(\d+):(\d+)\])?\s*(.*)$", s, flags=re.S)
            names = [n.strip() for n in rng.group(4).split(",")]
            for n in names:
                if rng.group(1):
                    hi, lo = int(rng.group(2)), int(rng.group(3))
                    for i in range(min(hi, lo), max(hi, lo) + 1):
                        ports[f"{n}[{i}]"] = head
                else:
                    ports[n] = head
            continue
        if head in KEYWORDS:
            continue
        m = re.match(r"(\\?\S+)\s+(\\?\S+)\s*\((.*)\)$", s, flags=re.S)
        assert m, f"not an instance: {s[:80]}"
        pins = {p: n.strip() for p, n in re.findall(r"\.(\w+)\s*\(([^()]*)\)", m.group(3))}
        insts.append((m.group(1), m.group(2), pins))
    return mods[0], ports, insts


@pytest.fixture(scope="module")
def netlist():
    return parse_netlist(NETLIST.read_text())


def test_committed_outputs_exist():
    """The three files `make block` copies are committed (the SPEF with `git add -f`: .gitignore
    hides *.spef)."""
    for p in (NETLIST, SDC, SPEF):
        assert p.is_file() and p.stat().st_size > 0, f"{p} missing: `make block` writes it"


def test_netlist_holds_the_nine_cells_and_only_flow_cells_besides(netlist):
    top, ports, insts = netlist
    assert top == TOP
    types = {}
    for t, _, _ in insts:
        types[t] = types.get(t, 0) + 1
    foreign = sorted(t for t in types if t not in NINE and not PHYSICAL_RE.match(t)
                     and not TIE_RE.match(t))
    assert not foreign, f"cells neither characterised nor the flow's own: {foreign}"
    missing = [c for c in NINE if c not in types]
    assert not missing, f"characterised cells absent from the routed block: {missing}"
    logic = sum(n for t, n in types.items() if t in NINE)
    assert 50 <= logic <= 300, f"{logic} logic cells: a small block was meant"


def test_every_arc_kind_is_instantiated(netlist):
    """Unconditional arcs: NAND2, NOR3, OR2, INV, BUF; `when` and default arcs: AOI22, MAJI,
    XOR2 (non-unate); FAx1's two outputs, each connected to a load or an output port."""
    _, ports, insts = netlist
    types = {t for t, _, _ in insts}
    for kind in ("NAND2", "NOR3", "OR2", "INV", "BUF", "AOI22", "MAJI", "XOR2", "FAx1"):
        assert cell_of(kind) in types, f"no {kind} cell in the routed block"
    outputs = {p for p, d in ports.items() if d == "output"}
    # every net some instance reads (an input pin of the nine; FAx1's outputs are CON and SN, the
    # others' Y)
    out_pins = {"Y", "CON", "SN"}
    read = {n for _, _, pins in insts for p, n in pins.items() if p not in out_pins}
    fas = [(name, pins) for t, name, pins in insts if t == FA]
    assert fas
    for name, pins in fas:
        for out in ("CON", "SN"):
            net = pins.get(out, "")
            assert net, f"{name}.{out} unconnected"
            assert net in read or net in outputs, f"{name}.{out} drives {net}, which nothing reads"


def test_sdc_carries_the_specification_values(netlist):
    """Icmil specification, [sta]: input_transition_ps on every input, output_load_fF on every
    output (units of the first library read: ps and fF)."""
    _, ports, _ = netlist
    text = SDC.read_text()
    load = {p: v for v, p in re.findall(
        r"set_load\s+-pin_load\s+(\S+)\s+\[get_ports \{([^}]*)\}\]", text)}
    tran = {p: v for v, p in re.findall(
        r"set_input_transition\s+(\S+)\s+\[get_ports \{([^}]*)\}\]", text)}
    ins = sorted(p for p, d in ports.items() if d == "input")
    outs = sorted(p for p, d in ports.items() if d == "output")
    assert sorted(tran) == ins and sorted(load) == outs
    assert all(float(v) == STA["input_transition_ps"] for v in tran.values())
    assert all(float(v) == STA["output_load_fF"] for v in load.values())
    assert re.search(r"create_clock -name vclk -period \S+\s*$", text, flags=re.M), \
        "a virtual clock (no clock port) was meant"


def spef_sections(text):
    head = {k: v for k, v in re.findall(r"^\*(\w+)\s+(.*)$", text.split("*NAME_MAP")[0], flags=re.M)}
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$",
                            text.split("*NAME_MAP")[1].split("*PORTS")[0], flags=re.M))
    return head, names


def test_spef_names_the_block_and_its_nets(netlist):
    top, ports, insts = netlist
    text = SPEF.read_text()
    head, names = spef_sections(text)
    assert head["DESIGN"] == f'"{top}"'
    assert head["T_UNIT"].split() == ["1", "NS"] and head["C_UNIT"].split() == ["1", "PF"]
    assert head["R_UNIT"].split() == ["1", "OHM"]
    by_inst = {name: t for t, name, _ in insts}
    nets = set(ports) | {n for _, _, pins in insts for n in pins.values()}

    def name(tok):
        return names.get(tok[1:], tok) if tok.startswith("*") and tok[1:].isdigit() else tok

    d_nets = re.findall(r"^\*D_NET\s+(\S+)\s+\S+\s*\n\*CONN\n(.*?)\n\*CAP", text, flags=re.M | re.S)
    assert len(d_nets) > 50
    for net, conn in d_nets:
        assert name(net) in nets, f"SPEF net {name(net)} is no net of the netlist"
        for kind, pin, rest in re.findall(r"^\*(I|P)\s+(\S+)\s+(.*)$", conn, flags=re.M):
            if kind == "I":
                inst, _, p = pin.rpartition(":")
                cell = re.search(r"\*D\s+(\S+)", rest).group(1)
                assert by_inst.get(name(inst)) == cell, f"SPEF pin {name(inst)}:{p} ({cell})"
            else:
                assert name(pin) in ports


# ---- Yosys: mapping with the library and the proofs ----

@pytest.fixture(scope="module")
def tie_lib(tmp_path_factory):
    out = tmp_path_factory.mktemp("tie") / "icmil_flow_tie_TT.lib"
    r = subprocess.run([sys.executable, str(TIE_LIB), "--corner", "TT", "--out", str(out)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    cells = re.findall(r"^\s*cell\s*\((\S+)\)", out.read_text(), flags=re.M)
    assert cells == ["TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R"]
    return out


@pytest.fixture(scope="module")
def tt_lib(fresh_libs):
    lib = fresh_libs["TT", "extracted"]
    text = lib.read_text()
    missing = [c for c in NINE if f"cell ({c})" not in text]
    assert not missing, f"{lib} lacks {missing}"
    return lib


def prove(work, libs, mode, netlist, physical=(), dont_use=()):
    """Run flow/prove_block.tcl: (passed, log text, return code)."""
    work.mkdir(parents=True, exist_ok=True)
    log = work / "yosys.log"
    env = {"ICMIL_LIBERTY": " ".join(str(p) for p in libs), "ICMIL_DESIGN": str(DESIGN),
           "ICMIL_TOP": TOP, "ICMIL_MODE": mode, "ICMIL_NETLIST": str(netlist),
           "ICMIL_DONT_USE": " ".join(dont_use), "ICMIL_PHYSICAL": " ".join(physical),
           # Yosys's abc hangs where TMPDIR is long
           "TMPDIR": "/tmp"}
    r = subprocess.run(["yosys", "-q", "-l", str(log), "-c", str(PROVE)], cwd=work,
                       env={**os.environ, **env}, capture_output=True, text=True,
                       timeout=YOSYS_TIMEOUT_S)
    text = log.read_text(errors="replace") if log.is_file() else ""
    passed = r.returncode == 0 and "ICMIL PROVEN" in text.splitlines()
    return passed, text + r.stdout + r.stderr, r.returncode


def warnings(text):
    return sorted({l.strip() for l in text.splitlines() if re.search(r"warning", l, re.I)})


def test_yosys_maps_the_design_with_the_library_and_proves_it(tmp_path, tt_lib, tie_lib):
    mapped = tmp_path / "mapped.v"
    ok, log, rc = prove(tmp_path / "map", [tt_lib, tie_lib], "map", mapped, dont_use=[FA])
    assert ok, f"mapping not proven (rc {rc}):\n{log[-3000:]}"
    assert warnings(log) == []
    _, _, insts = parse_netlist(mapped.read_text())
    types = {t for t, _, _ in insts}
    assert types <= set(NINE), f"mapped onto cells outside the library: {types - set(NINE)}"
    assert FA in types


def test_routed_netlist_is_proven_equal_to_the_design(tmp_path, tt_lib, tie_lib, netlist):
    _, _, insts = netlist
    physical = sorted({t for t, _, _ in insts if PHYSICAL_RE.match(t)})
    ok, log, rc = prove(tmp_path, [tt_lib, tie_lib], "netlist", NETLIST, physical=physical)
    assert ok, f"the routed netlist is not proven equal to flow/dp4.v (rc {rc}):\n{log[-3000:]}"
    assert warnings(log) == []


def test_flow_cells_are_handled_by_the_proof(tmp_path, tt_lib, tie_lib):
    """Tap, filler and decap instances are deleted; tie cells are modelled by their Liberty
    function (here each drives a wire of its own that nothing reads)."""
    text = NETLIST.read_text()
    extra = ("\n TAPCELL_ASAP7_75t_R TAP_0 ();\n FILLERxp5_ASAP7_75t_R FILLER_0 ();\n"
             " DECAPx1_ASAP7_75t_L DECAP_0 ();\n"
             " wire icmil_hi;\n wire icmil_lo;\n"
             " TIEHIx1_ASAP7_75t_R TIE_HI_0 (.H(icmil_hi));\n"
             " TIELOx1_ASAP7_75t_R TIE_LO_0 (.L(icmil_lo));\n")
    planted = tmp_path / "planted.v"
    planted.write_text(text.replace("endmodule", extra + "endmodule"))
    physical = ["TAPCELL_ASAP7_75t_R", "FILLERxp5_ASAP7_75t_R", "DECAPx1_ASAP7_75t_L"]
    ok, log, rc = prove(tmp_path / "w", [tt_lib, tie_lib], "netlist", planted, physical=physical)
    assert ok, f"rc {rc}:\n{log[-3000:]}"


@pytest.mark.parametrize("fault", ["fa_outputs_swapped", "nand2_made_or2"])
def test_a_wrong_netlist_fails_the_proof(tmp_path, tt_lib, tie_lib, fault):
    text = NETLIST.read_text()
    if fault == "fa_outputs_swapped":
        m = re.search(r"FAx1_ASAP7_75t_R\s+\S+\s*\((.*?)\);", text, flags=re.S)
        body = m.group(1).replace(".CON(", ".TMP(").replace(".SN(", ".CON(").replace(".TMP(", ".SN(")
        bad = text[:m.start(1)] + body + text[m.end(1):]
    else:
        bad = text.replace("NAND2xp5_ASAP7_75t_R", "OR2x2_ASAP7_75t_R", 1)
    assert bad != text
    planted = tmp_path / "wrong.v"
    planted.write_text(bad)
    ok, log, rc = prove(tmp_path / "w", [tt_lib, tie_lib], "netlist", planted)
    assert not ok and rc != 0, "a wrong netlist was proven equal"
    assert "ICMIL PROVEN" not in log.splitlines()
