"""The ferroelectric study's measurements and checks without a simulator: the gap at equal observed
voltage, the ramp decision against the specification's hysteresis limit (each side of the limit
and of the convergence bound), the static fold, the specification's values, the layer's area and
insertion, and bad input."""
import numpy as np
import pytest

from icmil import IcmilError, spec
from icmil.fe import M_PER_NM, check_thickness, check_zeta, layer, measure, params, thickness_m

LIMIT = params().hysteresis_limit_V


def test_params_are_the_specifications():
    s = spec.load()["ferroelectric"]
    p = params()
    assert p.alpha == s["alpha_m_per_F"] and p.beta == s["beta_m5_per_F_per_C2"]
    assert p.zeta_sweep == tuple(s["zeta_sweep_ohm_m"])
    assert p.thickness_plan_nm == tuple(s["thickness_plan_nm"])
    assert p.hysteresis_limit_V == pytest.approx(s["hysteresis_free_max_dVg_mV"] * 1e-3)
    assert p.iso_delay_rel == s["iso_delay_rel"]
    assert p.power_toggle_rate_per_ns == s["power_toggle_rate_per_ns"]


def test_thickness_unit_is_nm():
    assert M_PER_NM == 1e-9
    assert thickness_m(2.0) == pytest.approx(2e-9)
    assert thickness_m(1.7) == pytest.approx(1.7e-9)


@pytest.mark.parametrize("bad", [0, -1.0, 2.5, 8.0, "x", None])
def test_bad_thickness(bad):
    with pytest.raises(IcmilError):
        check_thickness(bad)


@pytest.mark.parametrize("bad", [0, -1e-3, "x"])
def test_bad_zeta(bad):
    with pytest.raises(IcmilError):
        check_zeta(bad)


def test_plan_values_pass():
    for t in params().thickness_plan_nm:
        assert check_thickness(t) == t
    for z in params().zeta_sweep:
        assert check_zeta(z) == z


# ---- the gap at equal observed voltage -------------------------------------------------------
def _branches(shift_V, n=4001, decreasing=False):
    """A device-like curve y = f(x); the down branch is the up branch shifted by -shift_V in x
    (an up sweep that switches later by shift_V); down samples in sweep order (x falling)."""
    x = np.linspace(0.0, 0.7, n)
    f = (lambda v: 0.7 - 0.7 / (1 + np.exp(-(v - 0.35) / 0.02))) if decreasing else \
        (lambda v: 1.2 * v - 0.05 + 0.01 * np.sin(9 * v))
    y_up = f(x)
    x_dn = x[::-1]
    y_dn = f(x_dn + shift_V)
    return x, y_up, x_dn, y_dn


@pytest.mark.parametrize("decreasing", [False, True])
def test_gap_found_off_grid(decreasing):
    # 0.7333 mV is no multiple of the 0.175 mV sample spacing
    x, yu, xd, yd = _branches(0.7333e-3, decreasing=decreasing)
    lo, hi = (0.07, 0.63) if decreasing else (None, None)
    g = measure.gap_at_equal(x, yu, xd, yd, lo, hi)
    assert g.gap_V == pytest.approx(0.7333e-3, rel=2e-3)


def test_gap_is_the_largest_in_both_orders():
    # the down branch is shifted by 0.3 mV in the lower half and by 0.9 mV in the upper half
    x = np.linspace(0, 0.7, 4001)
    y = 1.1 * x
    step = 0.5 * (1 + np.tanh((x - 0.35) / 0.02))     # smooth: a branch never steps back
    shift = 0.3e-3 + 0.6e-3 * step
    g = measure.gap_at_equal(x, y, x[::-1], (1.1 * (x + shift))[::-1])
    assert g.gap_V == pytest.approx(0.9e-3, rel=1e-2)
    shift2 = 0.9e-3 - 0.6e-3 * step
    g2 = measure.gap_at_equal(x, y, x[::-1], (1.1 * (x + shift2))[::-1])
    assert g2.gap_V == pytest.approx(0.9e-3, rel=1e-2)
    assert g.at_level > 0.35 * 1.1 > g2.at_level


def test_gap_sign_and_last_interval():
    # the largest gap sits in the last interval of the common range (the top end)
    x = np.linspace(0, 0.7, 701)
    y = x.copy()
    shift = np.clip((x - 0.6) * 1e-2, 0, None)       # grows to 1 mV at the top
    g = measure.gap_at_equal(x, y, x[::-1], (x + shift)[::-1])
    assert g.gap_V == pytest.approx(0.99e-3, rel=2e-2) and g.at_level > 0.69
    g_neg = measure.gap_at_equal(x[::-1], (x + shift)[::-1], x, y)
    assert g_neg.gap_V == pytest.approx(-g.gap_V, rel=1e-6)


def test_not_monotone_branch_is_refused():
    x = np.linspace(0, 0.7, 701)
    y = x.copy()
    y[300] -= 2 * measure.MONO_TOL_V + y[300] - y[299]
    with pytest.raises(measure.NotMonotone):
        measure.gap_at_equal(x, y, x[::-1], x[::-1])
    ok = x.copy()
    ok[300] = ok[299] - 0.5 * measure.MONO_TOL_V
    measure.gap_at_equal(x, ok, x[::-1], x[::-1])


def test_disjoint_branches_fail():
    x = np.linspace(0, 0.7, 101)
    with pytest.raises(IcmilError):
        measure.gap_at_equal(x, x, x[::-1], x[::-1] + 1.0)
    with pytest.raises(IcmilError):
        measure.gap_at_equal(x[:2], x[:2], x[::-1], x[::-1])


# ---- the ramp decision: each side of the limit and of the convergence bound ------------------
R = [100e-9, 200e-9, 400e-9, 800e-9]
B = LIMIT / 10


def _runs(gaps):
    return [(r, g, "") for r, g in zip(R, gaps)]


def test_decide_free_and_hysteresis_each_side_of_the_limit():
    eps = 1e-3
    v = measure.decide(_runs([LIMIT * (1 - eps), LIMIT * (1 - eps)]), LIMIT)
    assert v.state == "free" and v.ramp_s == R[1]
    v = measure.decide(_runs([LIMIT * (1 + eps), LIMIT * (1 + eps)]), LIMIT)
    assert v.state == "hysteresis"
    # a negative gap beyond the limit (down branch later than the up branch) is hysteresis too
    v = measure.decide(_runs([-LIMIT * (1 + eps), -LIMIT * (1 + eps)]), LIMIT)
    assert v.state == "hysteresis"
    v = measure.decide(_runs([-LIMIT * (1 - eps), -LIMIT * (1 - eps)]), LIMIT)
    assert v.state == "free"


def test_decide_convergence_bound_each_side():
    eps = 1e-3
    v = measure.decide(_runs([0.5e-3, 0.5e-3 - B * (1 - eps)]), LIMIT)
    assert v.state == "free"
    v = measure.decide(_runs([0.5e-3, 0.5e-3 - B * (1 + eps)]), LIMIT)
    assert v.state == "undecided" and v.ramp_s is None
    # growing gap just past the bound: undecided as well
    v = measure.decide(_runs([0.5e-3, 0.5e-3 + B * (1 + eps)]), LIMIT)
    assert v.state == "undecided"


def test_decide_uses_the_longer_ramp_of_the_first_agreeing_pair():
    # pairs (1,2) differ by 2B, (2,3) by 0.5B: decided at ramp 3 with its gap
    v = measure.decide(_runs([1.5e-3, 1.5e-3 - 2 * B, 1.5e-3 - 2.5 * B, 0.1e-3]), LIMIT)
    assert v.ramp_s == R[2] and v.gap_V == pytest.approx(1.5e-3 - 2.5 * B)
    assert v.state == "hysteresis"


def test_decide_skips_undefined_ramps_and_never_calls_them_free():
    v = measure.decide(_runs([None, 0.1e-3, None, 0.1e-3]), LIMIT)
    assert v.state == "undecided"
    v = measure.decide(_runs([None, None]), LIMIT)
    assert v.state == "undecided" and v.gap_V is None
    with pytest.raises(IcmilError):
        measure.decide([], LIMIT)
    with pytest.raises(IcmilError):
        measure.decide([(2e-7, 0.0, ""), (1e-7, 0.0, "")], LIMIT)


# ---- static fold -------------------------------------------------------------------------------
def test_fold_width_of_a_known_s_curve():
    vgi = np.linspace(-0.2, 1.0, 12001)
    # vg = vgi - a*(vgi-0.4) + b*(vgi-0.4)^3: local max/min at vgi = 0.4 -+ sqrt((a-1)/(3b))
    a, b = 1.5, 10.0
    vg = vgi - a * (vgi - 0.4) + b * (vgi - 0.4) ** 3
    d = np.sqrt((a - 1) / (3 * b))
    f = lambda v: v - a * (v - 0.4) + b * (v - 0.4) ** 3
    folds, width = measure.fold(vgi, vg)
    assert folds and width == pytest.approx(f(0.4 - d) - f(0.4 + d), rel=1e-4)
    folds, width = measure.fold(vgi, vgi + 0.3 * vgi ** 3)
    assert not folds and width == 0.0
    with pytest.raises(IcmilError):
        measure.fold(vgi[::-1], vg)


def test_derivative_off_grid_and_last_interval():
    x = np.linspace(0, 1, 101)
    y = 3 * x ** 2
    d = measure.derivative(x, y, [0.123, 0.995])
    assert d[0] == pytest.approx(6 * 0.123, rel=2e-2)
    assert d[1] == pytest.approx(6 * 0.995, rel=2e-2)


# ---- layer geometry and insertion --------------------------------------------------------------
def test_layer_area_of_one_fin():
    from icmil import kit
    card = kit.model_card("TT")
    hfin, tfin = layer.fin_geometry(str(card), "nmos_rvt")
    assert layer.layer_area_m2(20e-9, 1, hfin, tfin) == pytest.approx(1.41e-15, rel=1e-2)
    assert layer.layer_area_m2(20e-9, 3, hfin, tfin) == pytest.approx(3 * 1.41e-15, rel=1e-2)
    with pytest.raises(IcmilError):
        layer.fin_geometry(str(card), "nokit_nmos")
    with pytest.raises(IcmilError):
        layer.layer_area_m2(20e-9, 0, hfin, tfin)


def test_insert_puts_one_layer_before_every_gate():
    from icmil import kit
    from icmil.netlist import cell_netlist
    cn = cell_netlist("NAND2xp5_ASAP7_75t_R", "plain")
    text, areas = layer.insert(cn.text, cn.cell, kit.model_card("TT"), 2.0, 1e-3)
    assert len(areas) == len(cn.devices)
    for name, _model, _l, nfin in cn.devices:
        xline = [l for l in text.splitlines() if l.startswith(f"X{name}_fe ")]
        assert len(xline) == 1
        assert "t=2.000000e-09" in xline[0] and "zeta=1.000000e-03" in xline[0]
        dline = [l for l in text.splitlines() if l.split()[:1] == [name]][0]
        assert dline.split()[2] == f"fe_{name}"
        area = dict(areas)[name]
        assert area == pytest.approx(int(nfin) * 1.41e-15, rel=1e-2)
    with pytest.raises(IcmilError):
        layer.insert(".subckt X a b\nR1 a b 1\n.ends\n", "X", kit.model_card("TT"), 2.0, 1e-3)


# ---- bad input to the study: a clear error, nothing written ---------------------------------
@pytest.mark.parametrize("kw", [dict(thicknesses=[0.0]), dict(thicknesses=[-2.0]), dict(thicknesses=[2.5]),
                                dict(zetas=[0.0]), dict(zetas=[-1.0]),
                                dict(cells=["INVx1_nokit_R"]), dict(cells=["NAND2xp5_ASAP7_75t_R", "nokit"])])
def test_study_bad_input_writes_nothing(tmp_path, monkeypatch, kw):
    from icmil.fe import study
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    with pytest.raises(IcmilError):
        study.study("ci", workers=1, **kw)
    assert not any(tmp_path.iterdir()), list(tmp_path.rglob("*"))
    rc = study.main(["--sample", "ci", "--jobs", "1"] + sum(
        ([f"--{k[:-1] if k != 'thicknesses' else 'thickness'}"] + [str(x) for x in v] for k, v in kw.items()), []))
    assert rc == 2 and not any(tmp_path.iterdir())


def test_study_bad_parts(tmp_path, monkeypatch):
    from icmil.fe import study
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))
    with pytest.raises(IcmilError):
        study.study("ci", workers=1, parts=("gain", "nokit"))
    with pytest.raises(IcmilError):
        study.study("nokit", workers=1)
    assert not any(tmp_path.iterdir())
