"""The reference's supply energy per output edge (icmil.reference.fe.delay) and its leakage per input
state (icmil.reference.fe.leakage).

Without ngspice: the energy of one window on a synthetic supply current with a known answer, the
state texts' order, bad inputs rejected. With ngspice: plain NAND2xp5_ASAP7_75t_R at 0.7 V, pin A
(B at 0.7 V), slew 320 ps, load 0.36 fF: both energies positive, the output rise's the larger, the
value at two wait lengths; its leakage in every state, twice."""
import numpy as np
import pytest

from icmil import IcmilError
from icmil.reference import fe, kitread

NAND2 = "NAND2xp5_ASAP7_75t_R"


@pytest.fixture(autouse=True)
def _run_folders(tmp_path, monkeypatch):
    """Run folders of this test under pytest's tmp_path (fe writes under $ICMIL_BUILD)."""
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))


# ---- no ngspice --------------------------------------------------------------------------------
def test_edge_energy_of_a_known_waveform():
    """Supply current: 1 nA of leakage throughout, plus a 100 uA pulse of 10 ps (1 fC) at 100 ps,
    in a window of 0 .. 1 ns: the energy is vdd * 1 fC whatever the leakage, the leakage 1 nA."""
    vdd = 0.7
    t = np.linspace(0, 1e-9, 100001)
    i = np.full_like(t, 1e-9) + np.where((t >= 100e-12) & (t < 110e-12), 100e-6, 0.0)
    e, leak, w = fe._edge_energy(t, i, vdd, 0.0, 1e-9)
    assert leak == pytest.approx(1e-9, rel=1e-6)
    assert w == pytest.approx(1e-9)
    assert e == pytest.approx(vdd * 1e-15, rel=2e-3)
    # a longer window of the same current gives the same energy
    t2 = np.linspace(0, 3e-9, 300001)
    i2 = np.full_like(t2, 1e-9) + np.where((t2 >= 100e-12) & (t2 < 110e-12), 100e-6, 0.0)
    assert fe._edge_energy(t2, i2, vdd, 0.0, 3e-9)[0] == pytest.approx(e, rel=1e-3)


def test_state_texts_in_the_cells_input_order():
    inputs, _ = kitread.port_roles(NAND2)
    assert inputs == ["A", "B"]
    assert fe.state_text(inputs, (0, 1)) == "A=0,B=1"


@pytest.mark.parametrize("kw", [dict(vdd=0), dict(vdd=-0.7), dict(nfin_scale=0), dict(t_nm=-1.0),
                                dict(zeta=0)])
def test_leakage_bad_inputs_rejected_before_any_run(kw):
    args = dict(cell=NAND2, t_nm=2.0, zeta=1e-3, vdd=0.7)
    args.update(kw)
    with pytest.raises(IcmilError):
        fe.leakage(**args)


# ---- with ngspice ------------------------------------------------------------------------------
def test_nand2_energy_per_output_edge_and_window_independence(monkeypatch):
    d = fe.delay(NAND2, "A", None, None, 320, 0.36, side={"B": 0.7}, vdd=0.7)
    assert d.energy_rise_J > d.energy_fall_J > 0
    assert d.energy_rise_J < 2e-15                      # a fraction of a fJ at 0.36 fF, 0.7 V
    for leak in (d.leak_after_rise_A, d.leak_after_fall_A):
        assert 0 < leak < 1e-8
    assert d.window_rise_s > 0.4e-9 and d.window_fall_s > 0.4e-9
    # B's source: what its gate draws on the fall it gives back on the rise
    assert d.side_energy_fall_J > 0 > d.side_energy_rise_J
    assert d.side_energy_fall_J == pytest.approx(-d.side_energy_rise_J, rel=0.05)
    # a wait four times longer moves neither energy by more than 1 % (measured: 0.47 % and 0.01 %)
    monkeypatch.setattr(fe, "DELAY_WAIT_MIN_S", 4 * fe.DELAY_WAIT_MIN_S)
    d4 = fe.delay(NAND2, "A", None, None, 320, 0.36, side={"B": 0.7}, vdd=0.7)
    assert d4.window_rise_s > 2 * d.window_rise_s
    assert d4.energy_rise_J == pytest.approx(d.energy_rise_J, rel=0.01)
    assert d4.energy_fall_J == pytest.approx(d.energy_fall_J, rel=0.01)
    assert d4.rise_s == pytest.approx(d.rise_s, rel=1e-3)


def test_nand2_leakage_every_state_and_repeatable():
    a = fe.leakage(NAND2, None, None, 0.7)
    assert list(a) == ["A=0,B=0", "A=0,B=1", "A=1,B=0", "A=1,B=1"]
    for v in a.values():
        assert 0 < v < 1e-8
    b = fe.leakage(NAND2, None, None, 0.7)
    for k in a:
        assert b[k] == pytest.approx(a[k], rel=1e-9, abs=1e-15)
    # the output low (A=B=1) state: the same current the delay run saw after the output fell
    d = fe.delay(NAND2, "A", None, None, 320, 0.36, side={"B": 0.7}, vdd=0.7)
    assert d.leak_after_fall_A == pytest.approx(a["A=1,B=1"], rel=0.02)
