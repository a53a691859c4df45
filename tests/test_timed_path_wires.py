"""Tests of the timed paths with wires (issue 10, item 4): the reference's own SPEF reader
(icmil/reference/spef.py) on hand-written SPEF (units, name map, a coupling capacitor, garbled
lines, a missing *END, a total that is not the sum of its capacitors, a node no resistor reaches);
the reference's deck of a path with wires (every *RES and *CAP element of each net in SI units, a
unit off by 1000 caught, coupling capacitors to ground, each pin on its own node); the per-stage
measurement of cell delay, wire delay and slew at the receiving pin; the block path lists
(tests/cases/wired_*.paths: held pins, fan-out receivers feeding the block, the Verilog reader's
buses and escaped names); the OpenSTA side (read_spef, report_parasitic_annotation, the Ceff of
each stage, -through) on a made-up library; the gate with OpenSTA and the reference stood in for:
a path just past the Icmil specification's [accuracy] timed_path_rel (faster and slower) among
passing ones fails by name, a stage without Ceff or wire fails, the per-stage report.
Real runs on the product libraries are in tests/test_gate_timed_path.py (fresh_libs)."""
import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from icmil import REPO, IcmilError, liberty_io, spec
from icmil.gates import timed_path as tp
from icmil.reference import path as rpath
from icmil.reference import sim, spef
from icmil.reference.cell import Thresholds

from test_gate_timed_path import TWO_PATHS  # noqa: E402

CASES = REPO / "tests" / "cases"
LIB = CASES / "made_up_three_cells.lib"
WIRED = CASES / "wired_path.v"
WIRED_SPEF = CASES / "wired_path.spef"
BLOCK_LIST = CASES / "wired_block_dp4.paths"
REL = spec.accuracy()["timed_path_rel"]
F_PER_PF, F_PER_FF = 1e-12, 1e-15


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"


# ---------------------------------------------------------------- the SPEF reader -------------

SMALL = r"""*SPEF "IEEE 1481-1998"
*DESIGN "t"
*DATE "hand-written"
*VENDOR "Icmil tests"
*PROGRAM "tests/test_timed_path_wires.py"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 {t}
*C_UNIT 1 {c}
*R_UNIT 1 {r}
*L_UNIT 1 HENRY

// a comment line
*NAME_MAP
*1 n1
*2 u1
*3 u2
*4 d\[0\]

*PORTS
*4 I

*D_NET *1 {n1_total}
*CONN
*I *2:Y O *C 1.0 2.0 *D INVx8_ASAP7_75t_R
*I *3:A I *L 0.5
*N *1:1 *C 1.5 2.5
*CAP
1 *2:Y {c1}
2 *1:1 {c2} // a comment after a value
3 *1:1 *4 {cc}
4 *3:A {c3}
*RES
1 *2:Y *1:1 {r1}
2 *1:1 *3:A {r2}
*END

*D_NET *4 {d_total}
*CONN
*P *4 I
*I *2:A I
*CAP
1 *4 {c4}
2 *4 *1:1 {cc}
*RES
1 *4 *2:A {r3}
*END
"""
# the values of SMALL in fF and ohm
SMALL_FF = dict(c1=0.21, c2=0.34, cc=0.08, c3=0.06, c4=0.15)
SMALL_OHM = dict(r1=25.0, r2=41.5, r3=12.0)
C_SCALE = {"FF": 1.0, "PF": 1e-3}          # file value = fF value * this
R_SCALE = {"OHM": 1.0, "KOHM": 1e-3}


def _fmt(v):
    return f"{v:.8f}".rstrip("0").rstrip(".")


def small_text(c="PF", r="OHM", t="PS", **override):
    vals = {k: _fmt(v * C_SCALE[c]) for k, v in SMALL_FF.items()}
    vals.update({k: _fmt(v * R_SCALE[r]) for k, v in SMALL_OHM.items()})
    f = SMALL_FF
    vals["n1_total"] = _fmt((f["c1"] + f["c2"] + f["cc"] + f["c3"]) * C_SCALE[c])
    vals["d_total"] = _fmt((f["c4"] + f["cc"]) * C_SCALE[c])
    vals.update(override)
    return SMALL.format(t=t, c=c, r=r, **vals)


@pytest.mark.parametrize("c,r,t", [("PF", "OHM", "NS"), ("FF", "OHM", "PS"), ("PF", "KOHM", "NS"),
                                   ("FF", "KOHM", "PS")])
def test_units_name_map_and_coupling(c, r, t):
    s = spef.parse(small_text(c, r, t), "small.spef")
    assert s.c_unit_f == {"PF": F_PER_PF, "FF": F_PER_FF}[c]
    assert s.r_unit_ohm == {"OHM": 1.0, "KOHM": 1e3}[r]
    assert s.t_unit_s == {"NS": 1e-9, "PS": 1e-12}[t]
    assert s.design == "t" and s.ports == {"d[0]": "I"} and set(s.nets) == {"n1", "d[0]"}
    n1, d0 = s.nets["n1"], s.nets["d[0]"]
    fF = {k: pytest.approx(v * F_PER_FF, rel=1e-12, abs=0) for k, v in SMALL_FF.items()}
    ohm = {k: pytest.approx(v, rel=1e-12) for k, v in SMALL_OHM.items()}
    # names through the name map, the escaped bus bit unescaped
    assert n1.pins == [("u1", "Y"), ("u2", "A")] and n1.ports == []
    assert n1.caps == [("u1:Y", fF["c1"]), ("n1:1", fF["c2"]), ("u2:A", fF["c3"])]
    assert n1.res == [("u1:Y", "n1:1", ohm["r1"]), ("n1:1", "u2:A", ohm["r2"])]
    # the coupling capacitor: on this net's node, the other net's node kept
    assert n1.couplings == [("n1:1", "d[0]", fF["cc"])]
    assert d0.ports == ["d[0]"] and d0.pins == [("u1", "A")]
    assert d0.couplings == [("d[0]", "n1:1", fF["cc"])]
    # to ground, each on its own net's node
    assert n1.ground_caps() == [("u1:Y", fF["c1"]), ("n1:1", fF["c2"]), ("u2:A", fF["c3"]),
                                ("n1:1", fF["cc"])]
    assert [n1.node_kind(x) for x in ("u1:Y", "n1:1", "u2:A", "d[0]", "u1:A")] == [
        "pin", "internal", "pin", None, None]
    assert n1.total_cap_f == pytest.approx(sum(SMALL_FF[k] for k in ("c1", "c2", "c3", "cc"))
                                           * F_PER_FF, rel=1e-12, abs=0)
    for net in s.nets.values():
        spef.check_net(net, "small")


def _lines_replaced(text, old, new):
    assert old in text, old
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old,new,msg", [
    ("1 *2:Y 0.00021\n", "1 *2:Y\n", r"small.spef:\d+: not a \*CAP entry"),
    ("2 *1:1 *3:A 41.5\n", "2 *1:1 *3:A forty\n", r"small.spef:\d+: resistance 'forty' is not a number"),
    ("*CONN\n*P *4 I", "*CONN\ngarbage here\n*P *4 I", r"small.spef:\d+: not a \*CONN entry"),
    ("// a comment line\n", "hello there\n", r"small.spef:\d+: line not read"),
    ("1 *4 *2:A 12\n*END\n", "1 *4 *2:A 12\n", r"\*D_NET of net d\[0\] \(line \d+\) has no \*END"),
    ("2 *1:1 *3:A 41.5\n*END\n", "2 *1:1 *3:A 41.5\n", r"\*D_NET of net n1 \(line \d+\) has no \*END "
                                                       r"before the next \*D_NET"),
    ("1 *2:Y 0.00021\n", "1 *9:Y 0.00021\n", r"\*9 is not in the name map"),
    ("1 *2:Y 0.00021\n", "1 *2:Y 0.0002:0.00021:0.00022\n", "triplet value"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 NF", r"\*C_UNIT is not <number> PF\|FF"),
    ("*R_UNIT 1 OHM\n", "", r"\*D_NET before the header's \*R_UNIT"),
    ('*SPEF "IEEE 1481-1998"\n', "", r"no \*SPEF line"),
    ("3 *1:1 *4 0.00008\n", "3 *3:A *2:Y 0.00008\n", "coupling capacitor of net n1 needs one node of "
                                                     "this net and one of another"),
    ("*D_NET *4", "*R_NET *4", r"\*R_NET is not read by the reference"),
    ("1 *2:Y 0.00021\n", "1 *2:Y -0.00021\n", "negative capacitance"),
    ("*2 u1\n", "*2 u1\n*2 u9\n", r"\*2 mapped twice"),
])
def test_garbled_spef_fails_naming_the_line(old, new, msg):
    text = _lines_replaced(small_text(), old, new)
    with pytest.raises(IcmilError, match=msg):
        spef.parse(text, "small.spef")


@pytest.mark.parametrize("old,new,msg", [
    # a lost capacitor line: the total is no longer the sum
    ("4 *3:A 0.00006\n", "", r"net n1: \*D_NET total 6.9e-16 F is not the sum of its capacitors "
                              r"6.3e-16 F"),
    # a node no resistor reaches
    ("2 *1:1 *3:A 41.5\n", "", r"net n1: nodes u2:A are not connected to"),
    # an element on a node of another net
    ("2 *1:1 *3:A 41.5\n", "2 *1:1 *2:A 41.5\n", r"net n1: resistor on node u1:A, not a node of the net"),
])
def test_check_net_refuses_inconsistent_nets(old, new, msg):
    s = spef.parse(_lines_replaced(small_text(), old, new), "small.spef")
    with pytest.raises(IcmilError, match=msg):
        spef.check_net(s.nets["n1"], "small")


def test_missing_file_fails(tmp_path):
    with pytest.raises(IcmilError, match="SPEF file not readable"):
        spef.read(tmp_path / "none.spef")


def test_committed_spef_files_are_read_and_consistent():
    for f in (WIRED_SPEF, CASES / "block_dp4.spef"):
        s = spef.read(f)
        assert s.nets and s.c_unit_f == F_PER_PF and s.r_unit_ohm == 1.0 and s.t_unit_s == 1e-9
        for net in s.nets.values():
            spef.check_net(net, f.name)


# ---------------------------------------------------------------- the deck -------------------

def _spef_values(text):
    """{net: (sorted R in ohm, sorted C to ground in F)} read from SPEF text by this test's own
    line reading (not the reference's): *C_UNIT and *R_UNIT of the header, name map, and every
    *RES and *CAP line, a coupling capacitor counted on the net whose section lists it."""
    c_unit = {"PF": F_PER_PF, "FF": F_PER_FF}[re.search(r"^\*C_UNIT 1 (\w+)", text, re.M).group(1)]
    r_unit = {"OHM": 1.0, "KOHM": 1e3}[re.search(r"^\*R_UNIT 1 (\w+)", text, re.M).group(1)]
    names = dict(re.findall(r"^\*(\d+) (\S+)$", text.split("*NAME_MAP")[1].split("*PORTS")[0], re.M))
    out = {}
    for m in re.finditer(r"^\*D_NET \*(\d+) \S+\n(.*?)^\*END", text, re.M | re.S):
        body = m.group(2)
        caps = re.findall(r"^\d+ (?:\S+ ){1,2}(\S+)\s*$", body.split("*CAP")[1].split("*RES")[0], re.M)
        res = re.findall(r"^\d+ \S+ \S+ (\S+)\s*$", body.split("*RES")[1], re.M)
        out[names[m.group(1)]] = (sorted(float(x) * r_unit for x in res),
                                  sorted(float(x) * c_unit for x in caps))
    return out


def _deck(design, kind="plain", rising=True, p=None):
    env = sim.env_for("TT")
    th = Thresholds.from_header(liberty_io.read_file(LIB)["header"])
    p = p or design.paths[0]
    return rpath.deck(design, p, kind, env, th, rising, 500.1e-12, "w.txt")


def _deck_elements(text):
    """{net index: (sorted R values, sorted C values)} and {net name: net index} of a deck's wire
    lines (RW<k>_<j>, CW<k>_<j>) and their `* net` comments."""
    nets, vals = {}, {}
    for line in text.splitlines():
        m = re.match(r"^\* net (\S+): SPEF", line)
        if m:
            nets[m.group(1)] = len(nets)
            cur = m.group(1)
            vals[cur] = ([], [])
            continue
        m = re.match(r"^(RW|CW)\d+_\d+ (\S+) (\S+) (\S+)$", line)
        if m:
            vals[cur][0 if m.group(1) == "RW" else 1].append(float(m.group(4)))
    return {k: (sorted(r), sorted(c)) for k, (r, c) in vals.items()}


def test_deck_holds_every_r_and_c_of_each_net_in_si_units():
    """Every *RES and *CAP element of every net of the path, each with its value in ohm and
    farad (the header's 1 pF and 1 ohm applied: read here by this test's own line reading; a
    reader off by 1000 in either fails), coupling capacitors to ground."""
    d = rpath.load_design(WIRED)
    text, _ = _deck(d)
    want = _spef_values(WIRED_SPEF.read_text())
    got = _deck_elements(text)
    assert set(got) == set(want) == {"in_w", "w1", "w2", "w3", "out_w"}
    for net in want:
        assert got[net][0] == pytest.approx(want[net][0], rel=1e-9, abs=0), net
        assert got[net][1] == pytest.approx(want[net][1], rel=1e-9, abs=0), net
    # magnitudes the hand-written file was written with: tens of ohms, tenths of a femtofarad
    allr = [x for r, _c in got.values() for x in r]
    allc = [x for _r, c in got.values() for x in c]
    assert 10 <= min(allr) and max(allr) <= 100
    assert 0.04e-15 <= min(allc) and max(allc) <= 0.4e-15
    # the coupling capacitor w2-w3 on both nets, to ground
    assert "1 coupling C to ground" in text and text.count("coupling C to ground") == 5


def test_a_unit_off_by_1000_is_caught(tmp_path):
    """The same parasitics written in fF and kohm give the same deck; the reader taking fF for pF
    (or kohm for ohm) would write every capacitor (resistor) 1000 times off, which the check
    against this test's own reading fails."""
    text = WIRED_SPEF.read_text()

    def scale(m, k):
        return f"{float(m.group(0)) * k:.9g}"
    out, section = [], None
    for line in text.splitlines():
        if line in ("*CAP", "*RES", "*CONN", "*END"):
            section = line
        elif line.startswith("*D_NET"):
            t = line.split()
            line = f"{t[0]} {t[1]} {float(t[2]) * 1e3:.9g}"
        elif section == "*CAP" and line[:1].isdigit():
            t = line.split()
            t[-1] = f"{float(t[-1]) * 1e3:.9g}"
            line = " ".join(t)
        elif section == "*RES" and line[:1].isdigit():
            t = line.split()
            t[-1] = f"{float(t[-1]) * 1e-3:.9g}"
            line = " ".join(t)
        out.append(line)
    alt = "\n".join(out).replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")
    (tmp_path / "wired_path.spef").write_text(alt + "\n")
    shutil.copy(WIRED, tmp_path / "wired_path.v")
    a = _deck_elements(_deck(rpath.load_design(WIRED))[0])
    b = _deck_elements(_deck(rpath.load_design(tmp_path / "wired_path.v"))[0])
    assert a.keys() == b.keys()
    for net in a:
        assert b[net][0] == pytest.approx(a[net][0], rel=1e-9, abs=0)
        assert b[net][1] == pytest.approx(a[net][1], rel=1e-9, abs=0)
    # a reader that took the file's fF for pF is 1000 times off: this test's check sees it
    wrong = {n: (r, [c * 1e3 for c in cs]) for n, (r, cs) in b.items()}
    want = _spef_values(alt)
    assert all(wrong[n][1] != pytest.approx(want[n][1], rel=1e-3, abs=0) for n in want)


def test_deck_puts_each_pin_on_its_own_node_and_follows_the_spef_network():
    d = rpath.load_design(WIRED)
    text, vectors = _deck(d)
    # plain NAND2 ports (A, B, VDD, VSS, Y): A on its pin node of w1, B on the held port's node
    assert "Xub2 w_w1__ub2__a w_tie_hi vdd_r vss_r w_w2__ub2__y NAND2xp5_ASAP7_75t_R" in text
    assert "Xfw3a w_w3__fw3a__a vdd_r vss_r w_fo2 INVx8_ASAP7_75t_R" in text
    # the path input ramps its port node, the output load sits on the output port node
    assert re.search(r"^VIN w_in_w 0 PWL", text, re.M)
    assert re.search(r"^CLOAD_out_w w_out_w 0 ", text, re.M)
    # the network of w1 in the deck is the SPEF's: ub1/Y - w1:1 - w1:2 - (ub2/A, w1:3 - fw1/A)
    edges = {tuple(sorted(l.split()[1:3])) for l in text.splitlines() if l.startswith("RW")}
    for a, b in [("w_w1__ub1__y", "w_w1__1"), ("w_w1__1", "w_w1__2"), ("w_w1__2", "w_w1__ub2__a"),
                 ("w_w1__2", "w_w1__3"), ("w_w1__3", "w_w1__fw1__a")]:
        assert tuple(sorted((a, b))) in edges
    # probes: path input, each stage's input and output pin, the path output
    assert vectors == ["v(w_in_w)", "v(w_in_w__ub1__a)", "v(w_w1__ub1__y)", "v(w_w1__ub2__a)",
                       "v(w_w2__ub2__y)", "v(w_w2__ub3__a)", "v(w_w3__ub3__y)", "v(w_w3__ub4__a)",
                       "v(w_out_w__ub4__y)", "v(w_out_w)"]


def test_a_design_without_wires_keeps_its_deck():
    """path_fanout.v (no SPEF): one node per net, no wire lines, the probes its nets."""
    d = rpath.load_design(CASES / "path_fanout.v")
    text, vectors = _deck(d, "extracted", p=next(x for x in d.paths if x.name == "or_b"))
    assert "* net " not in text and "\nRW" not in text and "\nCW" not in text
    assert vectors == ["v(w_in_m)", "v(w_m1)", "v(w_m2)", "v(w_m3)", "v(w_out_m)"]


@pytest.mark.parametrize("old,new,msg", [
    ('*DESIGN "icmil_wired_path"', '*DESIGN "other"', r"\*DESIGN 'other' is not the module"),
    ("*I *7:A I *L 0.00057\n", "", r"\*D_NET w1 \(line \d+\) connects \['fw1/A', 'ub1/Y'\]; the module "
                                   r"connects \['fw1/A', 'ub1/Y', 'ub2/A'\]"),
    ("*P *5 O\n", "", r"\*D_NET out_w \(line \d+\) has ports \[\]; the module \['out_w'\]"),
])
def test_spef_that_does_not_fit_the_design_fails(tmp_path, old, new, msg):
    text = WIRED_SPEF.read_text()
    assert old in text
    (tmp_path / "wired_path.spef").write_text(text.replace(old, new))
    shutil.copy(WIRED, tmp_path / "wired_path.v")
    with pytest.raises(IcmilError, match=msg):
        rpath.load_design(tmp_path / "wired_path.v")


def test_path_net_without_d_net_fails(tmp_path):
    text = WIRED_SPEF.read_text()
    start = text.index("*D_NET *3 ")
    end = text.index("*END", start) + len("*END\n")
    cut = text[:start] + text[end:]
    cut = cut.replace("4 *4:2 *3:2 0.00008\n", "").replace("*D_NET *4 0.00147", "*D_NET *4 0.00139")
    (tmp_path / "wired_path.spef").write_text(cut)
    shutil.copy(WIRED, tmp_path / "wired_path.v")
    with pytest.raises(IcmilError, match="path w: net w2 has no \\*D_NET"):
        rpath.load_design(tmp_path / "wired_path.v")


def test_missing_spef_of_a_design_fails(tmp_path):
    shutil.copy(WIRED, tmp_path / "wired_path.v")
    with pytest.raises(IcmilError, match="SPEF file wired_path.spef of its icmil-spef line not found"):
        rpath.load_design(tmp_path / "wired_path.v")


# ---------------------------------------------------------------- measurement ----------------

def ramp(t, t50, width, rising, vdd=0.7):
    a, b = (0.0, vdd) if rising else (vdd, 0.0)
    return np.interp(t, [0, t50 - width / 2, t50 + width / 2, 1], [a, a, b, b])


class P2:
    name, inp, out = "x", "in", "out"
    stages = [rpath.Stage("u1", "INV", "A", "Y", "in", "n1"), rpath.Stage("u2", "INV", "A", "Y", "n1", "out")]


def test_measure_path_with_wires_exact():
    """Port in rises at 40 ps (full swing 40 ps); pin u1/A 2 ps later (50 ps swing); u1/Y falls
    at 60 ps (20 ps), u2/A at 63 ps (30 ps); u2/Y rises at 90 ps (40 ps), port out at 91.5 ps
    (50 ps): cell delays 18 and 27 ps, wires 3 and 1.5 ps, input wire 2 ps; slews 0.8 x swing."""
    th = Thresholds.from_header(liberty_io.read_file(LIB)["header"])
    t = np.arange(0, 400e-12, 0.05e-12)
    w = {"in": ramp(t, 40e-12, 40e-12, True), "u1/A": ramp(t, 42e-12, 50e-12, True),
         "u1/Y": ramp(t, 60e-12, 20e-12, False), "u2/A": ramp(t, 63e-12, 30e-12, False),
         "u2/Y": ramp(t, 90e-12, 40e-12, True), "out": ramp(t, 91.5e-12, 50e-12, True)}
    pts = dict(inp="in", out="out", side=[],
               stages=[dict(inp="u1/A", drv="u1/Y", recv="u2/A"),
                       dict(inp="u2/A", drv="u2/Y", recv="out")])
    r = rpath.measure_path(t, w, P2, 0.7, th, "t", pts)
    s1, s2 = r["stages"]
    ps = 1e-12
    assert s1["delay_s"] == pytest.approx(18 * ps, abs=1e-16) and s2["delay_s"] == pytest.approx(27 * ps, abs=1e-16)
    assert s1["wire_s"] == pytest.approx(3 * ps, abs=1e-16) and s2["wire_s"] == pytest.approx(1.5 * ps, abs=1e-16)
    assert r["in_wire_s"] == pytest.approx(2 * ps, abs=1e-16)
    assert s1["in_slew_s"] == pytest.approx(40 * ps, abs=1e-16)
    assert s1["out_slew_s"] == pytest.approx(16 * ps, abs=1e-16)
    assert s1["recv_slew_s"] == pytest.approx(24 * ps, abs=1e-16)
    assert s2["recv_slew_s"] == pytest.approx(40 * ps, abs=1e-16)
    total = r["in_wire_s"] + sum(s["delay_s"] + s["wire_s"] for s in r["stages"])
    assert r["delay_s"] == pytest.approx(total, abs=1e-16) == pytest.approx(51.5 * ps, abs=1e-16)
    # without wires (no points): no wire figures, the old per-net measurement
    w2 = {"in": w["in"], "n1": w["u1/Y"], "out": w["u2/Y"]}
    r2 = rpath.measure_path(t, w2, P2, 0.7, th, "t")
    assert r2["in_wire_s"] is None and all(s["wire_s"] is None for s in r2["stages"])


def test_measure_path_with_wires_refuses_a_net_that_switches_both_ways():
    th = Thresholds.from_header(liberty_io.read_file(LIB)["header"])
    t = np.arange(0, 400e-12, 0.05e-12)
    w = {"in": ramp(t, 40e-12, 40e-12, True), "u1/A": ramp(t, 42e-12, 50e-12, True),
         "u1/Y": ramp(t, 60e-12, 20e-12, False), "u2/A": ramp(t, 63e-12, 30e-12, True),
         "u2/Y": ramp(t, 90e-12, 40e-12, False), "out": ramp(t, 91.5e-12, 50e-12, False)}
    pts = dict(inp="in", out="out", side=[],
               stages=[dict(inp="u1/A", drv="u1/Y", recv="u2/A"),
                       dict(inp="u2/A", drv="u2/Y", recv="out")])
    with pytest.raises(IcmilError, match="pin u2/A and pin u1/Y of one net switch the opposite ways"):
        rpath.measure_path(t, w, P2, 0.7, th, "t", pts)


# ---------------------------------------------------------------- Verilog and block lists ----

def test_verilog_reader_takes_buses_and_escaped_names():
    text = ("module t (a, y);\n input [1:0] a;\n output y;\n wire \\n.1 ;\n wire [0:1] b;\n"
            " NAND2xp5_ASAP7_75t_R \\u.1  (.A(a[1]), .B(a[0]), .Y(\\n.1 ));\n"
            " INVx8_ASAP7_75t_R u2 (.A(\\n.1 ),\n    .Y(y));\nendmodule\n")
    m = rpath.read_verilog(text, "t.v")
    assert m.inputs == ["a[1]", "a[0]"] and m.ports == ["a[1]", "a[0]", "y"]
    assert [(i.name, i.conns) for i in m.instances] == [
        ("u.1", {"A": "a[1]", "B": "a[0]", "Y": "n.1"}), ("u2", {"A": "n.1", "Y": "y"})]
    with pytest.raises(IcmilError, match="net a\\[2\\] of u2 is not declared"):
        rpath.read_verilog(text.replace(".A(\\n.1 ),", ".A(a[2]),"), "t.v")
    assert rpath.node("a[1]") != rpath.node("a_1") and rpath.node("a[1]") == "w_a_x5b1_x5d"


def _block_design():
    if not BLOCK_LIST.is_file():
        pytest.fail(f"{BLOCK_LIST.name} is not in tests/cases (tests/cases/wired_block_select.py "
                    f"writes it)")
    return rpath.load_design(BLOCK_LIST)


def test_block_path_list_reads_the_block():
    """The committed path list: each path's stages are the named instances, every side input of a
    stage and every other input of a fan-out receiver held (and nothing else), the SPEF fits the
    netlist, and the netlist OpenSTA reads is the block's."""
    d = _block_design()
    assert d.block and d.netlist.endswith("block_dp4.v") and d.spef.endswith("block_dp4.spef")
    assert d.top == "icmil_dp4" and len(d.paths) >= 3
    for p in d.paths:
        assert [s.inst for s in p.stages] == p.via
        side = {(s.inst, q) for s in p.stages for q in s.side}
        assert side <= set(p.pin_holds) | {(s.inst, q) for s in p.stages for q, n in
                                          next(i for i in d.module.instances if i.name == s.inst).conns.items()
                                          if n in rpath.CONSTANTS}
        for r_inst, r_pin, _net in p.receivers:
            inst = next(i for i in d.module.instances if i.name == r_inst)
            others = [q for q in inst.conns if q != r_pin and q in
                      rpath.kitread.port_roles(inst.cell)[0]]
            assert all((r_inst, q) in p.pin_holds for q in others), (p.name, r_inst)


def test_block_deck_holds_pins_on_their_own_nodes():
    d = _block_design()
    p = d.paths[0]
    text, _ = _deck(d, "plain", p=p)
    for (inst, pin), v in p.pin_holds.items():
        node = rpath.hold_node(inst, pin)
        assert re.search(rf"^VHOLDP_\S+ {re.escape(node)} 0 {0.7 * v:.9g}$", text, re.M), (inst, pin)
        assert re.search(rf"^X{re.escape(rpath._san(inst))} .*\b{re.escape(node)}\b", text, re.M)
    # every simulated net with a *D_NET carries its network: the receivers' output nets too
    sp = d.parasitics
    sim_insts = {i.name for i in rpath.simulated(d, p)}
    nets = {n for i in d.module.instances if i.name in sim_insts for q, n in i.conns.items()
            if (i.name, q) not in p.pin_holds and n in sp.nets}
    got = _deck_elements(text)
    assert set(got) == nets
    for n in nets:
        assert len(got[n][0]) == len(sp.nets[n].res) and len(got[n][1]) == len(sp.nets[n].ground_caps())


def _list_variant(tmp_path, old, new):
    text = BLOCK_LIST.read_text()
    assert old in text, old
    for f in ("block_dp4.v", "block_dp4.spef"):
        (tmp_path / f).symlink_to(CASES / f)
    p = tmp_path / "wired_x.paths"
    p.write_text(text.replace(old, new, 1))
    return p


def test_block_path_list_errors(tmp_path):
    d = _block_design()
    p = d.paths[0]
    (inst, pin), v = next(iter(p.pin_holds.items()))
    line = f"// icmil-hold-pin {p.name} {inst} {pin} {v}\n"
    cases = [
        (line, "", f"side input {inst}/{pin} is on net"),
        (line, line + f"// icmil-hold-pin {p.name} {p.stages[0].inst} {p.stages[0].in_pin} 1\n",
         "are no side input of its stages or its fan-out receivers"),
        (line, line + f"// icmil-hold-pin nosuch {inst} {pin} 1\n", "hold of path nosuch"),
        (line, line + line, "held twice for path"),
        ("// icmil-netlist block_dp4.v\n", "", "no // icmil-netlist line"),
        (line, line + "something else\n", "comment lines only"),
    ]
    for k, (old, new, msg) in enumerate(cases):
        sub = tmp_path / str(k)
        sub.mkdir()
        with pytest.raises(IcmilError, match=re.escape(msg)):
            rpath.load_design(_list_variant(sub, old, new))


def test_gate_designs_are_the_path_designs_then_the_wired_ones():
    assert tp.default_designs() == sorted(CASES.glob("path_*.v"))
    assert tp.gate_designs() == (sorted(CASES.glob("path_*.v")) + sorted(CASES.glob("wired_*.v"))
                                 + sorted(CASES.glob("wired_*.paths")))
    assert WIRED in tp.gate_designs() and BLOCK_LIST in tp.gate_designs()


# ---------------------------------------------------------------- OpenSTA --------------------
# A two-path design of the made-up library's cells (INVx8 -> NAND2 -> INVx8) with a hand-written
# SPEF: OpenSTA's side of a wired design (its numbers are invented, so only the mechanics).

# the two-path design of tests/test_gate_timed_path.py with a SPEF line and its own module name
TWO = (TWO_PATHS.replace("// icmil-hold tie_hi 1\n", "// icmil-hold tie_hi 1\n// icmil-spef two_wired.spef\n", 1)
       .replace("module two (", "module two_wired (", 1))
# net -> (driver node, load node, port or None, R1, R2 ohm, C at driver, middle, load in fF)
TWO_NETS = {"in_p": ("in_p", "up1:A", "in_p", 20, 30, 0.1, 0.3, 0.1),
            "p1": ("up1:Y", "up2:A", None, 25, 45, 0.2, 0.6, 0.1),
            "p2": ("up2:Y", "up3:A", None, 30, 60, 0.1, 0.5, 0.2),
            "out_p": ("up3:Y", "out_p", "out_p", 35, 15, 0.1, 0.4, 0.1),
            "in_q": ("in_q", "uq1:A", "in_q", 22, 28, 0.1, 0.3, 0.1),
            "q1": ("uq1:Y", "uq2:B", None, 26, 44, 0.2, 0.7, 0.1),
            "q2": ("uq2:Y", "uq3:A", None, 31, 58, 0.1, 0.5, 0.2),
            "out_q": ("uq3:Y", "out_q", "out_q", 33, 17, 0.1, 0.4, 0.1)}


def two_spef_text():
    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "two_wired"', '*DATE "hand-written"',
             '*VENDOR "Icmil tests"', '*PROGRAM "tests/test_timed_path_wires.py"', '*VERSION "1"',
             '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :",
             "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY",
             "", "*PORTS", "in_p I", "in_q I", "tie_hi I", "out_p O", "out_q O", ""]
    for net, (drv, load, port, r1, r2, c1, c2, c3) in TWO_NETS.items():
        lines += [f"*D_NET {net} {(c1 + c2 + c3) * 1e-3:.9g}", "*CONN"]
        for nd, io in ((drv, "O" if ":" in drv else "I"), (load, "I" if ":" in load else "O")):
            lines.append(f"*P {nd} {io}" if ":" not in nd else f"*I {nd} {io}")
        lines += ["*CAP", f"1 {drv} {c1 * 1e-3:.9g}", f"2 {net}:1 {c2 * 1e-3:.9g}",
                  f"3 {load} {c3 * 1e-3:.9g}", "*RES", f"1 {drv} {net}:1 {r1}",
                  f"2 {net}:1 {load} {r2}", "*END", ""]
    return "\n".join(lines)


@pytest.fixture
def two_wired(tmp_path):
    d = tmp_path / "two"
    d.mkdir()
    (d / "two_wired.v").write_text(TWO)
    (d / "two_wired.spef").write_text(two_spef_text())
    return d / "two_wired.v"


def test_opensta_reads_the_spef_and_gives_wires_and_ceff(two_wired, tmp_path):
    """OpenSTA 3.1.0 with read_spef: no warning, every path net annotated, per stage the wire
    delay to the next pin and the Ceff of the stage's arc; cell delays, wires and the input wire
    add up to the arrival; the SDF (now with interconnect delays) gives the same arrivals."""
    d = rpath.load_design(two_wired)
    res = tp.run_sta(LIB, d, tmp_path)
    assert res["reasons"] == [], res["reasons"]
    for p in d.paths:
        for edge in ("rise", "fall"):
            a, b = res["arrivals"][("sta", p.name, edge)], res["arrivals"][("sdf", p.name, edge)]
            assert abs(a["arrival_ps"] - b["arrival_ps"]) <= tp.SDF_MATCH_PS
            rep = res["reports"][(p.name, edge)]
            st = tp.sta_stages(p, rep, 1e-12, 1e-15, a["arrival_ps"])
            wire_in = tp.input_wire_ps(rep, 1e-12)
            assert wire_in > 0 and all(s["wire_ps"] > 0 for s in st)
            assert wire_in + sum(s["delay_ps"] + s["wire_ps"] for s in st) == pytest.approx(
                a["arrival_ps"], abs=1e-5)
            for s, x in zip(p.stages, st):
                ceff = res["ceff"][(p.name, edge, f"{s.inst}/{s.in_pin}", f"{s.inst}/{s.out_pin}")]
                c = ceff[(x["in_edge"], x["out_edge"])]
                assert 0 < c <= x["load_lib"] + 1e-9
                # the load is the net's total: the wire's capacitors and the receiving pin's
                net = TWO_NETS[s.out_net]
                assert x["load_fF"] > sum(net[5:8])


def test_unannotated_path_net_fails(two_wired, tmp_path):
    """A SPEF whose path net has a *D_NET that OpenSTA cannot attach (its driver pin renamed):
    the gate's OpenSTA run fails naming the unannotated driver or the warning."""
    spef_file = two_wired.parent / "two_wired.spef"
    spef_file.write_text(spef_file.read_text().replace("up2:Y", "up2:Z"))
    with pytest.raises(IcmilError, match=r"\*D_NET p2 \(line \d+\) connects \['up2/Z', 'up3/A'\]"):
        rpath.load_design(two_wired)      # the reference refuses it first
    # OpenSTA on it (the reference's refusal aside): a warning and the driver unannotated
    design = _design_without_check(two_wired)
    res = tp.run_sta(LIB, design, tmp_path)
    assert any("up2/Y" in r or "warning" in r.lower() for r in res["reasons"]), res["reasons"]


def _design_without_check(vfile):
    """The design of vfile with its SPEF named but not checked against it (for OpenSTA alone)."""
    text = Path(vfile).read_text().replace("// icmil-spef two_wired.spef\n", "")
    plain = Path(vfile).parent / "plain.v"
    plain.write_text(text)
    d = rpath.load_design(plain)
    d.spef = str(Path(vfile).parent / "two_wired.spef")
    return d


def test_parse_annotation_and_dcalc():
    ann = tp.parse_annotation(["Found 2 unannotated drivers.", " tie_hi", " up2/Y",
                               "Found 0 partially unannotated drivers."])
    assert ann == {"unannotated": ["tie_hi", "up2/Y"], "partially unannotated": []}
    assert tp.parse_annotation(["Found 2 unannotated drivers.", " tie_hi",
                                "Found 0 partially unannotated drivers."]) is None
    d = rpath.load_design(WIRED)
    reasons = tp.annotation_reasons(d, ann)
    assert reasons == [] and tp.annotation_reasons(d, None) == ["report_parasitic_annotation not read"]
    bad = {"unannotated": ["ub2/Y"], "partially unannotated": ["in_w"]}
    assert tp.annotation_reasons(d, bad) == [
        "path w: OpenSTA lists ub2/Y among the unannotated drivers after read_spef",
        "path w: OpenSTA lists in_w among the partially unannotated drivers after read_spef"]
    text = ["Library: x", "A ^ -> Y v", "Pi model C2=0.2 Rpi=12.0 C1=4.9, Ceff=5.14", "Delay = 39",
            "A v -> Y ^", "Pi model C2=0.2 Rpi=12.0 C1=5.1, Ceff=5.37"]
    assert tp.parse_dcalc(text) == ({("rise", "fall"): 5.14, ("fall", "rise"): 5.37}, [])
    assert tp.parse_dcalc(["Pi model C2=0.2 Rpi=12.0 C1=4.9, Ceff=5.14"])[1]   # no edge pair: unread


def test_path_line_names_the_through_pins():
    d = rpath.load_design(WIRED)
    assert tp.path_line(d, d.paths[0]) == "w in_w out_w ub1/A ub2/A ub3/A ub4/A"
    plain = rpath.load_design(CASES / "path_three_cells.v")
    assert tp.path_line(plain, plain.paths[0]) == "a in_a out_a"


# ---------------------------------------------------------------- the gate with stand-ins ----

INVERTING = {"INVx8_ASAP7_75t_R": True, "NAND2xp5_ASAP7_75t_R": True, "OR2x2_ASAP7_75t_R": False}


def wired_fake_sta(values, drop_ceff=None):
    """run_sta stand-in for a wired design: values(path, edge) -> (per stage (in_slew, cell delay,
    out slew, load, wire, receiving slew, ceff), input wire, error added to the path arrival) in
    ps and fF; edges follow the cells' inversion. drop_ceff: a stage instance whose Ceff is left
    out."""
    from test_gate_timed_path import fake_edges

    def run(lib, d, work_dir, timeout_s=0):
        arr, reports, ceffs = {}, {}, {}
        for p in d.paths:
            for edge in ("rise", "fall"):
                st, w_in, extra = values(p, edge)
                rows = [{"pin": p.inp, "edge": edge, "cap": 1.0, "slew": 30.0, "delay": 0.0, "time": 0.0}]
                e, t, slew_in = edge, 0.0, st[0][0]
                t += w_in
                for k, (s, (si, dl, so, ld, wr, rs, ce)) in enumerate(zip(p.stages, st)):
                    wire_in = w_in if k == 0 else st[k - 1][4]
                    rows.append({"pin": f"{s.inst}/{s.in_pin}", "edge": e, "cap": None,
                                 "slew": si if k == 0 else st[k - 1][5], "delay": wire_in, "time": t})
                    o = {"rise": "fall", "fall": "rise"}[e] if INVERTING[s.cell] else e
                    t += dl
                    rows.append({"pin": f"{s.inst}/{s.out_pin}", "edge": o, "cap": ld, "slew": so,
                                 "delay": dl, "time": t})
                    t += wr
                    if s.inst != drop_ceff:
                        ceffs[(p.name, edge, f"{s.inst}/{s.in_pin}", f"{s.inst}/{s.out_pin}")] = {(e, o): ce}
                    e = o
                rows.append({"pin": p.out, "edge": e, "cap": None, "slew": st[-1][5],
                             "delay": st[-1][4], "time": t})
                rows[-2]["delay"] += extra
                for r in rows[-2:]:
                    r["time"] += extra
                pins = [r["pin"] for r in rows]
                for stage in ("sta", "sdf"):
                    arr[(stage, p.name, edge)] = {"arrival_ps": t + extra, "end_edge": e, "pins": pins}
                reports[(p.name, edge)] = rows
        return {"arrivals": arr, "reports": reports, "edges": fake_edges(lib, d), "ceff": ceffs,
                "reasons": [], "log": None, "seconds": 0, "sdf": None}
    return run


def wired_fake_spice(cell_ps=20.0, wire_ps=0.5, in_wire_ps=0.2, no_wire=None):
    def run(d, p, kind, corner, header, run_root, rising):
        e, rows = ("rise" if rising else "fall"), []
        for k, s in enumerate(p.stages):
            o = {"rise": "fall", "fall": "rise"}[e] if INVERTING[s.cell] else e
            rows.append(dict(stage=k + 1, inst=s.inst, cell=s.cell, arc=f"{s.in_pin}->{s.out_pin}",
                             in_edge=e, out_edge=o, in_slew_s=20e-12, delay_s=cell_ps * 1e-12,
                             out_slew_s=20e-12,
                             wire_s=None if s.inst == no_wire else wire_ps * 1e-12,
                             recv_slew_s=None if s.inst == no_wire else 21e-12))
            e = o
        total = in_wire_ps + len(p.stages) * (cell_ps + wire_ps)
        return dict(stages=rows, delay_s=total * 1e-12, out_rising=e == "rise", in_slew_s=30e-12,
                    in_wire_s=in_wire_ps * 1e-12, deck=None)
    return run


def _in_grid(extra=0.0):
    def values(p, edge):
        return [(20.0, 20.0, 20.0, 2.0, 0.5, 21.0, 1.9)] * len(p.stages), 0.2, extra
    return values


@pytest.mark.parametrize("sign", [-1, +1], ids=["faster", "slower"])
def test_wired_gate_one_path_just_past_the_limit_among_passing(monkeypatch, two_wired, build, sign):
    """Wired design, two paths: q's STA arrival 10.01 % of SPICE away (faster or slower), p's
    9.99 % the other way. Through the whole gate: q's two edges fail by name on that figure, p's
    pass; the per-stage report has the wire columns and each item's input wire."""
    spice = 0.2 + 3 * 20.5

    def values(p, edge):
        f = sign * 1.001 if p.name == "q" else -sign * 0.999
        return [(20.0, 20.0, 20.0, 2.0, 0.5, 21.0, 1.9)] * 3, 0.2, f * REL * spice
    monkeypatch.setattr(tp, "run_sta", wired_fake_sta(values))
    monkeypatch.setattr(rpath, "run_path", wired_fake_spice())
    rc = tp.main(["--liberty", str(LIB), "--netlist", "extracted", "--corner", "TT",
                  "--design", str(two_wired)])
    doc = json.loads((build / "gates" / "timed_path_TT_extracted.json").read_text())
    assert rc == 1 and doc["passed"] is False
    assert [(i["item"], i["passed"]) for i in doc["items"]] == [
        ("two_wired.v path p input rise", True), ("two_wired.v path p input fall", True),
        ("two_wired.v path q input rise", False), ("two_wired.v path q input fall", False)]
    word = "faster" if sign < 0 else "slower"
    for i in doc["items"][2:]:
        assert i["verdict"] == f"STA {word} than SPICE by 10.01% (limit 10%)"
    assert doc["worst_ratio_item"] == "two_wired.v path q input rise"
    assert doc["worst_ratio_to_limit"] == pytest.approx(1.001)
    assert "failing: two_wired.v path q input rise: STA " + word in doc["summary"]
    it = doc["items"][0]
    assert it["wires"] == {"spef": "two_wired.spef", "sta_in_wire_ps": pytest.approx(0.2),
                           "spice_in_wire_ps": pytest.approx(0.2)}
    for s in it["stages"]:
        assert s["sta_wire_ps"] == pytest.approx(0.5) and s["spice_wire_ps"] == pytest.approx(0.5)
        assert s["sta_recv_slew_ps"] == 21.0 and s["spice_recv_slew_ps"] == pytest.approx(21.0)
        assert s["ceff_fF"] == pytest.approx(1.9) and s["in_grid"] is True
    text = (build / "reports" / "timed_path_TT_extracted.txt").read_text()
    assert text.count("  wires: two_wired.spef (each net's RC network; in SPICE every *RES and *CAP "
                      "element, coupling capacitors to ground); input wire") == 4
    assert text.count(" STA rcv ") == 4 and text.count("diff ps") == 4
    rows = [l for l in text.splitlines() if re.match(r"^ +2 uq2 ", l)]
    assert len(rows) == 2 and all(" 0.500 " in l and l.endswith("(negative_unate)") for l in rows)


def test_wired_stage_outside_its_grid_by_ceff_is_listed(monkeypatch, two_wired):
    """Stage 2's load inside index_2 (0.5..25) but its Ceff below: the path is listed with that
    reason, not judged; the other path is in scope."""
    def values(p, edge):
        st = [(20.0, 20.0, 20.0, 2.0, 0.5, 21.0, 1.9)] * 3
        if p.name == "p":
            st = [st[0], (20.0, 20.0, 20.0, 0.6, 0.5, 21.0, 0.45), st[2]]
        return st, 0.2, 0.0
    monkeypatch.setattr(tp, "run_sta", wired_fake_sta(values))
    monkeypatch.setattr(rpath, "run_path", wired_fake_spice())
    _, passed, items, _, _ = tp.check(LIB, [two_wired], "TT", "extracted", two_wired.parent)
    assert passed
    for i in items[:2]:
        assert i["in_scope"] is False and i["outside"] == [
            f"stage 2 up2 (NAND2xp5_ASAP7_75t_R A->Y, output {i['stages'][1]['out_edge']}): Ceff 0.45 "
            f"outside 0.5..25 (library units)"]
    assert all(i["in_scope"] is True for i in items[2:])


def test_wired_stage_without_ceff_or_wire_fails(monkeypatch, two_wired):
    monkeypatch.setattr(tp, "run_sta", wired_fake_sta(_in_grid(), drop_ceff="up2"))
    monkeypatch.setattr(rpath, "run_path", wired_fake_spice(no_wire="uq3"))
    _, passed, items, _, _ = tp.check(LIB, [two_wired], "TT", "extracted", two_wired.parent)
    assert not passed
    for i in items[:2]:
        assert not i["passed"] and f"stage 2 up2: OpenSTA gave no Ceff for" in i["verdict"]
        assert i["in_scope"] is None
    for i in items[2:]:
        assert not i["passed"] and "stage 3 uq3: the reference gave no wire delay" in i["verdict"]


def test_reference_runs_a_wired_path(two_wired, tmp_path):
    """ngspice on path p of the two-path wired design (plain netlists, TT, rising input): every
    stage's wire delay and the input wire are positive, the receiving pin's slew is at least the
    driver's, and cells, wires and the input wire add up to the path delay."""
    d = rpath.load_design(two_wired)
    header = liberty_io.read_file(LIB)["header"]
    r = rpath.run_path(d, d.paths[0], "plain", "TT", header, tmp_path / "spice", True)
    assert r["in_wire_s"] > 0
    for s in r["stages"]:
        assert s["delay_s"] > 0 and s["wire_s"] > 0 and s["recv_slew_s"] >= s["out_slew_s"] * 0.999
    total = r["in_wire_s"] + sum(s["delay_s"] + s["wire_s"] for s in r["stages"])
    assert r["delay_s"] == pytest.approx(total, rel=1e-9, abs=0)
    deck = Path(r["deck"]).read_text()
    assert deck.count("\nRW") == 2 * 4 and deck.count("\nCW") == 3 * 4   # in_p, p1, p2, out_p
