"""The reference's n-fin scaling (icmil.reference.fe: nfin_scale of delay and pin_cap, "NCFET to
Rescue Technology Scaling: Opportunities and Challenges", Section IV: the n devices' fins scaled per
cell) and its output transitions.

Without ngspice: the fin rounding floor(s*nfin + 0.5), at least 1, on the reference's own cell text
(n devices scaled, their layer area following the new count, p devices as read), bad factors
rejected, and the transition measurement (last crossing of each threshold) on a synthetic waveform.
With ngspice (one check): NAND2xp5_ASAP7_75t_R pin A at slew 40 ps, load 1.44 fF, t = 2 nm,
zeta = 1e-3 Ohm*m, vdd 0.7 V, side B at vdd, s = 1 and s = 2."""
import math
import re

import numpy as np
import pytest

from icmil import IcmilError
from icmil.reference import fe, kitread

NAND2 = "NAND2xp5_ASAP7_75t_R"
OR2 = "OR2x2_ASAP7_75t_R"


@pytest.fixture(autouse=True)
def _run_folders(tmp_path, monkeypatch):
    """Run folders of this test under pytest's tmp_path (fe writes under $ICMIL_BUILD)."""
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))


def _text(cell, s, t_nm=2.0):
    net = kitread.read_cell(cell, "plain")
    top = {p: ("vdd" if p == "VDD" else "vss" if p == "VSS" else "n_" + p.lower())
           for p in net.ports}
    text, _ = fe._cell_text(net, t_nm, 1e-3, top, "TT", nfin_scale=s)
    return net, text


def _devices(text):
    """{device name: (model, nfin, layer area m^2)} read back from the cell text."""
    out, area = {}, None
    for line in text.splitlines():
        m = re.match(r"\* A = (\S+) m\^2", line)
        if m:
            area = float(m.group(1))
            continue
        m = re.match(r"(\S+)_x \S+ \S+ \S+ \S+ (\S+) .*\bnfin=(\S+)", line)
        if m:
            out[m.group(1)] = (m.group(2), int(m.group(3)), area)
            area = None
    return out


def test_rounding_rule():
    assert fe.scaled_nfin(2, 1.5) == 3
    assert fe.scaled_nfin(1, 2.5) == 3            # floor(2.5 + 0.5)
    assert fe.scaled_nfin("3", 1.0) == 3
    assert fe.scaled_nfin(3, 1.5) == 5            # floor(4.5 + 0.5)
    assert fe.scaled_nfin(2, 0.2) == 1            # floor(0.9) = 0: at least 1
    assert fe.scaled_nfin(2, 1.24) == 2 and fe.scaled_nfin(2, 1.25) == 3


@pytest.mark.parametrize("bad", [0, -1.0, 0.0, float("nan"), "2", True, None])
def test_bad_scale_rejected(bad):
    with pytest.raises(IcmilError):
        fe.scaled_nfin(2, bad)
    with pytest.raises(IcmilError):
        _text(NAND2, bad)


def test_bad_scale_rejected_by_delay_and_pin_cap_before_any_run():
    with pytest.raises(IcmilError, match="nfin_scale"):
        fe.delay(NAND2, "A", 2.0, 1e-3, 40, 1.44, side={"B": 0.7}, vdd=0.7, nfin_scale=0)
    with pytest.raises(IcmilError, match="nfin_scale"):
        fe.pin_cap(NAND2, "A", {"B": 1}, "rise", 2.0, 1e-3, 0.7, 40, 1.44, nfin_scale=-2)


def test_nand2_cell_text_scaled_n_only():
    net, plain = _text(NAND2, 1.0)
    read = {name: (model, int(p["nfin"])) for name, _, _, _, _, model, p in net.devices}
    assert {m for m, _ in read.values()} == {"nmos_rvt", "pmos_rvt"}
    base = _devices(plain)
    assert {k: v[:2] for k, v in base.items()} == read          # s = 1: as read
    _, default = _text(NAND2, 1)
    assert default == plain
    one_fin = fe.layer_area("nmos_rvt", "20n", 1)
    for s, want_n in ((1.5, 5), (2.5, 8), (2.0, 6), (0.1, 1)):   # the NAND2's n devices have 3 fins
        got = _devices(_text(NAND2, s)[1])
        assert set(got) == set(read)
        for name, (model, nfin) in read.items():
            gm, gn, ga = got[name]
            assert gm == model
            if model.startswith("nmos"):
                assert nfin == 3 and gn == want_n == max(1, math.floor(s * nfin + 0.5))
                assert ga == pytest.approx(want_n * one_fin, rel=1e-3)   # the area follows nfin
            else:
                assert (gn, ga) == (nfin, base[name][2])               # p untouched
    # the plain cell (no layer): fins scaled the same, no layer lines
    net = kitread.read_cell(NAND2, "plain")
    top = {p: ("vdd" if p == "VDD" else "vss" if p == "VSS" else "n_" + p.lower()) for p in net.ports}
    text, pnodes = fe._cell_text(net, None, None, top, "TT", nfin_scale=2.0)
    assert not pnodes and text.count("nmos_rvt l=20n nfin=6") == 2
    assert text.count("pmos_rvt l=20n nfin=2") == 2


def test_or2_two_fin_n_devices():
    """OR2x2_ASAP7_75t_R has n devices of 2 fins (its input stage) and 6 (its output stage)."""
    net, _ = _text(OR2, 1.0)
    read = {name: (model, int(p["nfin"])) for name, _, _, _, _, model, p in net.devices}
    for s in (1.5, 2.5):
        got = _devices(_text(OR2, s)[1])
        for name, (model, nfin) in read.items():
            if model.startswith("nmos"):
                want = {(2, 1.5): 3, (6, 1.5): 9, (2, 2.5): 5, (6, 2.5): 15}[(nfin, s)]
                assert got[name][1] == want
            else:
                assert got[name][1] == nfin


def test_transition_takes_the_last_crossings():
    """A falling output with a coupled bump above 90 % before the transition: 0.7 V rail, bump up
    to 0.75 V and back (crossings of 0.63 V downward at the bump's end too), then a linear fall
    from 0.7 V at 100 ps to 0 at 200 ps: the 90 %-10 % time is 80 ps."""
    vdd = 0.7
    t = np.linspace(0, 300e-12, 30001)
    v = np.where(t < 100e-12, vdd, np.clip(vdd * (1 - (t - 100e-12) / 100e-12), 0, vdd))
    bump = (t > 10e-12) & (t < 40e-12)
    v = np.where(bump, vdd - 0.2 + 0.25 * np.sin(np.pi * (t - 10e-12) / 30e-12), v)
    tr = fe._transition(t, v, 0.1 * vdd, 0.9 * vdd, False, "synthetic")
    assert tr == pytest.approx(80e-12, rel=1e-3)
    # the first-crossing reading would have started at the bump
    first = fe.measure.crossings(t, v, 0.9 * vdd, False)[0]
    assert first < 40e-12
    # rising mirror
    tr_up = fe._transition(t, vdd - v, 0.1 * vdd, 0.9 * vdd, True, "synthetic")
    assert tr_up == pytest.approx(80e-12, rel=1e-3)
    with pytest.raises(IcmilError):
        fe._transition(t, np.full_like(t, vdd), 0.1 * vdd, 0.9 * vdd, False, "flat")


# ---- with ngspice ------------------------------------------------------------------------------
def test_nand2_fall_delay_drops_with_doubled_n_fins():
    """NAND2xp5_ASAP7_75t_R pin A (B at vdd), 40 ps, 1.44 fF, 2 nm, zeta 1e-3, vdd 0.7 V: with
    s = 2 the fall delay (n pull-down) is smaller than with s = 1, and the rise delay (p pull-up,
    untouched) moves by less than the fall does. Sanity only: every transition is positive and
    within 0.3x .. 3x of the two delays' mean (the scale of this cell's edges here)."""
    d = {s: fe.delay(NAND2, "A", 2.0, 1e-3, 40, 1.44, side={"B": 0.7}, vdd=0.7, nfin_scale=s)
         for s in (1.0, 2.0)}
    assert d[2.0].fall_s < d[1.0].fall_s
    assert abs(d[2.0].rise_s - d[1.0].rise_s) < abs(d[2.0].fall_s - d[1.0].fall_s)
    for r in d.values():
        scale = 0.5 * (r.rise_s + r.fall_s)
        assert r.vdd == 0.7 and r.input_for_rise == "fall"
        for tr in (r.rise_transition_s, r.fall_transition_s):
            assert tr > 0 and 0.3 * scale <= tr <= 3 * scale
    assert d[2.0].nfin_scale == 2.0 and d[1.0].nfin_scale == 1.0
