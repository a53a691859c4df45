"""The reference of the ferroelectric gate-layer study (icmil.reference.fe): the layer area read
from the model card, the static composition on synthetic gate-charge curves with known answers,
the layer's transient circuit form against an ODE solution, the thin-layer limit, the nm unit,
the gain formula against the simulated static gain, and bad-input errors; V_match (I_ON matching)
and the pin capacitance with layers (switch-level start states, the plain value against
icmil.reference.cell, the layer's rise of it)."""
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from icmil import IcmilError, spec
from icmil.reference import cell as refcell
from icmil.reference import fe, kitread

INV1 = "INVx1_ASAP7_75t_R"
NAND2 = "NAND2xp5_ASAP7_75t_R"
OR2 = "OR2x2_ASAP7_75t_R"
VDD = spec.corner("TT").vdd_V


@pytest.fixture(autouse=True)
def _run_folders(tmp_path, monkeypatch):
    """Run folders of this test under pytest's tmp_path (fe writes under $ICMIL_BUILD)."""
    monkeypatch.setenv("ICMIL_BUILD", str(tmp_path))


# ---- no ngspice --------------------------------------------------------------------------------
def test_one_fin_area_from_the_model_card():
    hfin, tfin = fe.fin_geometry("nmos_rvt")
    assert hfin == pytest.approx(3.2e-8) and tfin == pytest.approx(6.5e-9)
    assert fe.layer_area("nmos_rvt", "20n", 1) == pytest.approx(1.41e-15, rel=0.01)
    assert fe.layer_area("pmos_rvt", "20n", "3") == pytest.approx(3 * 1.41e-15, rel=0.01)
    assert fe.spice_number("20n") == pytest.approx(20e-9)
    assert fe.spice_number("3.2e-008") == pytest.approx(3.2e-8)
    assert fe.spice_number("1meg") == pytest.approx(1e6)


def test_thickness_is_taken_in_nm():
    assert fe.thickness_m(2.0) == pytest.approx(2e-9)
    alpha, _ = fe.landau()
    assert fe.c_fe(2.0) == pytest.approx(1 / (2 * alpha * 2e-9))


def _linear_device(c_per_area, area, v_span, n=12001):
    vgi = np.linspace(-v_span, v_span, n)
    return vgi, c_per_area * area * vgi


def test_static_composition_folds_for_a_thick_layer_only():
    """Linear gate charge q = c*A*V_GI: V_G = V_GI + t*(2*alpha*P + 4*beta*P^3), P = c*V_GI.
    dV_G/dP = 1/c + 2*alpha*t + 12*beta*t*P^2 < 0 near P = 0 (a fold) when 1/c + 2*alpha*t < 0;
    the fold spans -P* .. P*, P* = sqrt(-k/(12*beta*t)), k = 1/c + 2*alpha*t, and its width is
    V_G(-P*) - V_G(P*) = -(4/3)*k*P*."""
    alpha, beta = fe.landau()
    c, area = 0.05, 1e-15
    vgi, q = _linear_device(c, area, 6.0)
    thin = fe.static_from_curve("n", 5.0, vgi, q, np.ones_like(vgi), area, VDD)
    assert 1 / c + 2 * alpha * 5e-9 > 0
    assert not thin.fold and thin.fold_width_V == 0.0
    thick = fe.static_from_curve("n", 20.0, vgi, q, np.ones_like(vgi), area, VDD)
    t = 20e-9
    k = 1 / c + 2 * alpha * t
    assert k < 0
    p_star = math.sqrt(-k / (12 * beta * t))
    assert thick.fold and not thick.fold_clipped
    assert thick.fold_width_V == pytest.approx(-4 / 3 * k * p_star, rel=1e-5)
    # a fold that reaches past the sweep is flagged
    short = fe.static_from_curve("n", 20.0, vgi[5000:7001], q[5000:7001], np.ones(2001), area, VDD)
    assert short.fold and short.fold_clipped


def test_static_gain_at_zero_charge_equals_the_formula():
    """At P = 0 the cubic term vanishes: dV_GI/dV_G = 1/(1 + 2*alpha*t*c) = |C_fe|/(|C_fe| - c)."""
    c, area = 0.05, 1e-15
    vgi, q = _linear_device(c, area, 1.0, 2001)
    s = fe.static_from_curve("n", 3.0, vgi, q, np.exp(vgi), area, VDD)
    r = s.at(0.0)
    assert r["vgi"] == pytest.approx(0.0, abs=1e-12)
    assert r["c_int"] == pytest.approx(c)
    assert r["gain_sim"] == pytest.approx(r["gain_formula"], rel=1e-7)   # central differences
    assert r["gain_formula"] == pytest.approx(abs(fe.c_fe(3.0)) / (abs(fe.c_fe(3.0)) - c))
    assert r["ids"] == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(IcmilError):
        s.at(50.0)                                   # outside the composed range


def test_waveforms_out_of_bounds_are_named():
    """A run that jumped to a non-solution (measured once: internal gate at 40 V, output at 73 V)
    is recognised on its output, internal gates and P."""
    env = fe._env("TT")
    ok = {"v(y)": np.array([0.0, VDD]), "v(gi_m)": np.array([-0.1, 0.9]),
          "v(p_m)": np.array([0.0, 0.05])}
    assert fe._out_of_bounds(env, ok, "v(y)", ["gi_m"], ["p_m"]) is None
    for key, bad in (("v(y)", [0.0, 73.0]), ("v(gi_m)", [0.0, 40.0]), ("v(p_m)", [0.0, -1.46])):
        why = fe._out_of_bounds(env, dict(ok, **{key: np.array(bad)}), "v(y)", ["gi_m"], ["p_m"])
        assert why is not None and key in why


def test_read_columns_drops_repeated_times(tmp_path):
    f = tmp_path / "out.txt"
    f.write_text(" time v(a)\n0 0\n1e-9 1\n1e-9 1.0000001\n2e-9 2\n1.5e-9 9\n3e-9 3\n")
    d = fe.read_columns(f, ["v(a)"])
    assert list(d["time"]) == [0, 1e-9, 2e-9, 3e-9]
    assert list(d["v(a)"]) == [0, 1, 2, 3]
    with pytest.raises(IcmilError):
        fe.read_columns(f, ["v(b)"])


@pytest.mark.parametrize("call", [
    lambda: fe.static_device("n", 0.0),
    lambda: fe.static_device("n", -1.0),
    lambda: fe.static_device("n", float("nan")),
    lambda: fe.static_device("x", 2.0),
    lambda: fe.static_device("n", 2.0, corner="XX"),
    lambda: fe.transfer_gap(INV1, "A", 0.0, 1e-3, 1e-7),
    lambda: fe.transfer_gap(INV1, "A", 2.0, 0.0, 1e-7),
    lambda: fe.transfer_gap(INV1, "A", 2.0, -1.0, 1e-7),
    lambda: fe.transfer_gap(INV1, "A", 2.0, 1e-3, 0.0),
    lambda: fe.transfer_gap("NOPE_ASAP7_75t_R", "A", 2.0, 1e-3, 1e-7),
    lambda: fe.transfer_gap("notacell", "A", 2.0, 1e-3, 1e-7),
    lambda: fe.transfer_gap(INV1, "Y", 2.0, 1e-3, 1e-7),
    lambda: fe.delay(INV1, "A", -2.0, 1e-3, 40, 1.44),
    lambda: fe.delay(INV1, "A", 2.0, 0.0, 40, 1.44),
    lambda: fe.delay(INV1, "A", 2.0, 1e-3, 0.0, 1.44),
    lambda: fe.delay(INV1, "A", 2.0, 1e-3, 40, -1.0),
    lambda: fe.delay("NOPE_ASAP7_75t_R", "A", None, None, 40, 1.44),
    lambda: fe.delay(INV1, "A", None, None, 40, 1.44, vdd=0.0),
    lambda: fe.delay(INV1, "A", None, None, 40, 1.44, vdd=-0.7),
    lambda: fe.delay(INV1, "A", 2.0, 1e-3, 40, 1.44, vdd=0.0),
    lambda: fe.delay(INV1, "A", None, None, 40, 1.44, vdd=float("nan")),
    lambda: fe.delay(INV1, "A", None, None, 40, 1.44, vdd=float("inf")),
    lambda: fe.delay(INV1, "A", None, None, 40, 1.44, vdd="0.7"),
    lambda: fe.delay(INV1, "A", None, None, 40, 1.44, vdd=True),
    lambda: fe.delay(INV1, "A", None, None, 40, 1.44, vdd=[0.7]),
    lambda: fe.v_match("x", 2.0),
    lambda: fe.v_match("n", 0.0),
    lambda: fe.v_match("p", -1.0),
    lambda: fe.v_match("n", float("inf")),
    lambda: fe.v_match("n", 2.0, corner="XX"),
    lambda: fe.pin_cap(INV1, "A", {}, "up", None, None, VDD, 40, 0.72),
    lambda: fe.pin_cap(INV1, "A", {}, "rise", 0.0, 1e-3, VDD, 40, 0.72),
    lambda: fe.pin_cap(INV1, "A", {}, "rise", 2.0, 0.0, VDD, 40, 0.72),
    lambda: fe.pin_cap(INV1, "A", {}, "rise", None, None, 0.0, 40, 0.72),
    lambda: fe.pin_cap(INV1, "A", {}, "rise", None, None, VDD, 0.0, 0.72),
    lambda: fe.pin_cap(INV1, "A", {}, "rise", None, None, VDD, 40, -1.0),
    lambda: fe.pin_cap(INV1, "A", {}, "rise", None, None, VDD, 40, 0.72, held="yes"),
    lambda: fe.pin_cap(INV1, "Y", {}, "rise", None, None, VDD, 40, 0.72),
    lambda: fe.pin_cap("NOPE_ASAP7_75t_R", "A", {}, "rise", None, None, VDD, 40, 0.72),
    lambda: fe.pin_cap(NAND2, "A", {}, "rise", None, None, VDD, 40, 0.36),           # B unset
    lambda: fe.pin_cap(NAND2, "A", {"B": 2}, "rise", None, None, VDD, 40, 0.36),
    lambda: fe.pin_cap(NAND2, "A", {"B": 1, "A": 0}, "rise", None, None, VDD, 40, 0.36),
    lambda: fe.pin_cap(NAND2, "A", {"C": 1}, "rise", None, None, VDD, 40, 0.36),
])
def test_bad_input_is_an_error(call):
    with pytest.raises(IcmilError):
        call()


# ---- ngspice -----------------------------------------------------------------------------------
def test_layer_circuit_matches_the_landau_khalatnikov_ode():
    """One layer (zeta = 10 Ohm*m, t = 2 nm, one-fin area) in front of a linear 0.1 fF capacitor,
    gate stepped 0 -> 0.5 V in 10 ps: V(GI) from ngspice against solve_ivp of
    zeta*t*dP/dt = V_G - A*P/C - t*(2*alpha*P + 4*beta*P^3), V_GI = A*P/C; and the settled state
    against the static composition (compose)."""
    alpha, beta = fe.landau()
    area, cap, t_nm, zeta, vstep, t_rise, tstop = 1.41e-15, 1e-16, 2.0, 10.0, 0.5, 10e-12, 40e-9
    deck = "\n".join([
        "* layer in front of a linear capacitor",
        ".options reltol=1e-5",
        f"VG g 0 PWL(0 0 {t_rise:g} {vstep:g})",
        *fe.layer_lines("x", "g", "gi", "p", area, t_nm, zeta),
        f"CL gi 0 {cap:g}",
        ".ic v(p)=0",
        ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        f"tran 1e-12 {tstop:g} 0 {tstop / 4000:g}",
        "wrdata out.txt v(gi) v(p)", "quit", ".endc", ".end", ""])
    data, _ = fe.run_deck(deck, "layer_ode", ["v(gi)", "v(p)"])
    t = t_nm * 1e-9

    def rhs(time, y):
        vg = vstep * min(time / t_rise, 1.0)
        p = y[0]
        return [(vg - area * p / cap - t * (2 * alpha * p + 4 * beta * p ** 3)) / (zeta * t)]
    sol = solve_ivp(rhs, (0, tstop), [0.0], t_eval=data["time"], rtol=1e-10, atol=1e-14,
                    max_step=tstop / 4000)
    vgi_ode = area * sol.y[0] / cap
    assert np.max(np.abs(data["v(gi)"] - vgi_ode)) < 1e-3 * vstep
    assert data["v(gi)"][-1] == pytest.approx(area * data["v(p)"][-1] / cap, rel=1e-6)
    # settled: the static composition gives back the applied gate voltage
    vgi_end = data["v(gi)"][-1]
    assert fe.compose([vgi_end], [cap * vgi_end], area, t_nm)[0] == pytest.approx(vstep, abs=1e-4)
    assert vgi_end > vstep                           # the layer amplifies (|C_fe| > C/A here)


def test_thin_layer_limit():
    """0.01 nm: static V_GI equals V_G within 1 mV at VDD (n and p); the INVx1 up/down transfer
    gap over 1 us ramps is below 0.1 mV and within 2 uV of the plain cell's (the plain cell's
    own gap is the output's lag behind the ramp: measured 0.18 mV at 100 ns, 0.018 mV at 1 us)."""
    for kind in ("n", "p"):
        r = fe.static_device(kind, 0.01).at(VDD)
        assert abs(r["vgi"] - VDD) < 1e-3
        assert r["gain_sim"] == pytest.approx(1.0, abs=2e-3)
    thin = fe.transfer_gap(INV1, "A", 0.01, 1e-3, 1e-6)
    plain = fe.transfer_gap(INV1, "A", None, None, 1e-6)
    assert thin.gap_V < 1e-4
    assert abs(thin.gap_V - plain.gap_V) < 2e-6


def test_thin_layer_delay_equals_the_plain_cell_and_zeta_slows_it():
    """INVx1, slew 40 ps, 1.44 fF: 0.01 nm layers (zeta = 1e-3) move the delays by less than
    0.1 ps from the plain cell's; 2 nm layers at zeta = 10 Ohm*m make them > 10 times longer."""
    plain = fe.delay(INV1, "A", None, None, 40, 1.44)
    thin = fe.delay(INV1, "A", 0.01, 1e-3, 40, 1.44)
    slow = fe.delay(INV1, "A", 2.0, 10.0, 40, 1.44)
    assert plain.input_for_rise == "fall"
    for d in (plain.rise_s, plain.fall_s):
        assert 5e-12 < d < 50e-12
    assert abs(thin.rise_s - plain.rise_s) < 0.1e-12
    assert abs(thin.fall_s - plain.fall_s) < 0.1e-12
    assert slow.rise_s > 10 * plain.rise_s and slow.fall_s > 10 * plain.fall_s


def test_delay_at_the_nominal_supply_equals_the_default():
    """vdd equal to the corner's supply gives the delays of vdd=None (plain and with 2 nm layers,
    zeta = 1e-3), and the Delay names the supply of its run."""
    for t_nm, zeta in ((None, None), (2.0, 1e-3)):
        default = fe.delay(INV1, "A", t_nm, zeta, 40, 1.44)
        given = fe.delay(INV1, "A", t_nm, zeta, 40, 1.44, vdd=VDD)
        assert default.vdd == pytest.approx(VDD) and given.vdd == pytest.approx(VDD)
        assert given.rise_s == pytest.approx(default.rise_s, rel=1e-3)
        assert given.fall_s == pytest.approx(default.fall_s, rel=1e-3)
        assert given.input_for_rise == default.input_for_rise


def test_lower_supply_slows_the_plain_inverter():
    """Plain INVx1, slew 40 ps, 1.44 fF: at 0.65 V both edges are slower than at 0.70 V."""
    high = fe.delay(INV1, "A", None, None, 40, 1.44, vdd=0.70)
    low = fe.delay(INV1, "A", None, None, 40, 1.44, vdd=0.65)
    assert low.vdd == pytest.approx(0.65) and high.vdd == pytest.approx(0.70)
    assert low.rise_s > high.rise_s
    assert low.fall_s > high.fall_s
    assert low.input_for_rise == high.input_for_rise == "fall"


def test_buffer_and_nand2_with_thin_layers():
    """BUFx2 (a layer on each of its four transistors, two stages) and NAND2xp5 pin B (A held at
    VDD): 0.01 nm layers leave the up/down gap below 0.1 mV over 1 us ramps and the delays
    within 0.1 ps of the plain cell's."""
    nand = fe.transfer_gap("NAND2xp5_ASAP7_75t_R", "B", 0.01, 1e-3, 1e-6)
    assert nand.gap_V < 1e-4 and nand.vout_up[-1] < 0.1 * VDD
    for cell in ("BUFx2_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"):
        plain = fe.delay(cell, "A", None, None, 40, 1.44)
        thin = fe.delay(cell, "A", 0.01, 1e-3, 40, 1.44)
        assert plain.input_for_rise == ("rise" if cell.startswith("BUF") else "fall")
        assert abs(thin.rise_s - plain.rise_s) < 0.1e-12
        assert abs(thin.fall_s - plain.fall_s) < 0.1e-12


def test_thickness_unit_nm_against_um():
    """1 nm: no fold, V_GI within 0.1 V of V_G at VDD; 1000 nm (the same number in um): the
    static curve folds by volts."""
    nm = fe.static_device("n", 1.0)
    um = fe.static_device("n", 1000.0)
    assert not nm.fold and abs(nm.at(VDD)["vgi"] - VDD) < 0.1
    assert um.fold and um.fold_width_V > 10.0


@pytest.mark.parametrize("kind", ["n", "p"])
def test_gain_formula_against_simulated_static_gain(kind):
    """2 nm, Vg = VDD: |C_fe|/(|C_fe| - C_int) against dV_GI/dV_G of the composed curve within
    2 % (they differ by the cubic term of the layer); both above 1 (amplification)."""
    s = fe.static_device(kind, 2.0)
    assert not s.fold
    r = s.at(VDD)
    assert r["gain_sim"] > 1.0 and r["gain_formula"] > 1.0
    assert r["gain_sim"] == pytest.approx(r["gain_formula"], rel=0.02)
    assert r["vgi"] > VDD
    # C_int from the sweep's charge against the device's own cgg
    k = int(np.argmin(np.abs(s.vgi - r["vgi"])))
    assert s.c_int[k] == pytest.approx(s.cgg[k] / s.area, rel=0.01)


# ---- V_match ----------------------------------------------------------------------------------
def test_v_match_thin_layer_limit_and_the_plain_on_current():
    """0.01 nm: V_match within 2 mV of VDD (n and p). i_on_plain is the plain device's current at
    |Vgs| = |Vds| = VDD: equal to static_device's plain sweep (another deck: one .dc at
    |Vds| = VDD) at V_GI = VDD, and to the nested sweep's own plain curve at V = VDD; the thin
    layer's I_ON at VDD equals it within 0.1 %."""
    for kind in ("n", "p"):
        r = fe.v_match(kind, 0.01)
        assert abs(r.v_match - VDD) < 2e-3
        s = fe.static_device(kind, 0.01)
        assert r.i_on_plain == pytest.approx(float(np.interp(VDD, s.vgi, s.ids)), rel=1e-6)
        k = int(np.argmin(np.abs(r.supplies - VDD)))
        assert r.supplies[k] == pytest.approx(VDD, abs=1e-9)
        assert r.i_on_plain_v[k] == pytest.approx(r.i_on_plain, rel=1e-12)
        assert r.i_on_at(VDD) == pytest.approx(r.i_on_plain, rel=1e-3)
        assert 10e-6 < r.i_on_plain < 100e-6          # one fin at 0.7 V: tens of uA


def test_v_match_at_2nm():
    """2 nm: n and p V_match between 0.55 and 0.70 V, I_ON there equal to the plain device's
    I_ON at VDD (the spline's root), a thinner layer needs a higher supply; I_ON with the layer at
    V = VDD equals static_device's (another deck) at V_G = VDD; I_ON of each type at the other's
    V_match reads."""
    r = {k: fe.v_match(k, 2.0) for k in ("n", "p")}
    for kind, m in r.items():
        assert 0.55 < m.v_match < 0.70
        assert m.i_on_at(m.v_match) == pytest.approx(m.i_on_plain, rel=1e-9)
        assert not m.fold and np.all(np.diff(m.i_on) > 0)
        assert np.all(m.vgi_on > m.supplies)          # the layer amplifies
        assert fe.v_match(kind, 0.5).v_match > m.v_match
        k = int(np.argmin(np.abs(m.supplies - VDD)))
        assert m.i_on[k] == pytest.approx(fe.static_device(kind, 2.0).at(VDD)["ids"], rel=1e-4)
    assert r["n"].i_on_at(r["p"].v_match) > 0 and r["p"].i_on_at(r["n"].v_match) > 0
    with pytest.raises(IcmilError):
        r["n"].i_on_at(0.1)                           # below the supply grid


# ---- pin capacitance --------------------------------------------------------------------------
TH = refcell.Thresholds.from_header(dict(
    input_threshold_pct_rise=50, input_threshold_pct_fall=50, output_threshold_pct_rise=50,
    output_threshold_pct_fall=50, slew_lower_threshold_pct_rise=10,
    slew_lower_threshold_pct_fall=10, slew_upper_threshold_pct_rise=90,
    slew_upper_threshold_pct_fall=90, slew_derate_from_library=1))   # the kit's TT Liberty's


def test_switch_level_start_states():
    """The held level of an output is its switch-level value; OR2x2 has two stages."""
    def out(cell, **inputs):
        return fe.switch_level(kitread.read_cell(cell, "plain"), inputs)["Y"]
    assert [out(INV1, A=a) for a in (0, 1)] == [1, 0]
    assert [out(NAND2, A=a, B=b) for a in (0, 1) for b in (0, 1)] == [1, 1, 1, 0]
    assert [out(OR2, A=a, B=b) for a in (0, 1) for b in (0, 1)] == [0, 1, 1, 1]


def test_plain_pin_cap_equals_the_cell_reference(tmp_path):
    """Plain INVx1 A rise, slew 40 ps, 0.72 fF: within 1 % of icmil.reference.cell (which starts
    from the DC operating point; measured 2e-5 apart)."""
    mine = fe.pin_cap(INV1, "A", {}, "rise", None, None, VDD, 40, 0.72, detail=True)
    ref = refcell.CellRef(INV1, "plain", "TT", tmp_path / "cellref").pin_cap_run(
        "A", True, {}, 40e-12, TH, loads={"Y": 0.72e-15}) * 1e15
    assert mine.cap_fF == pytest.approx(ref, rel=0.01)
    assert mine.switching and 0.1 < mine.cap_fF < 1.0


def test_layer_raises_the_pin_cap_and_held_output_runs():
    """INVx1 A rise: 2 nm layers (zeta 1e-3) raise the pin capacitance above the plain cell's
    (the negative C_fe in series with the gate: measured +17 %); with the output held by a
    source the value lies below the loaded one (no Miller charge) and the layer still raises it."""
    plain = fe.pin_cap(INV1, "A", {}, "rise", None, None, VDD, 40, 0.72)
    fe2 = fe.pin_cap(INV1, "A", {}, "rise", 2.0, 1e-3, VDD, 40, 0.72)
    held = fe.pin_cap(INV1, "A", {}, "rise", 2.0, 1e-3, VDD, 40, 0.72, held=True, detail=True)
    assert fe2 > 1.05 * plain
    assert held.held and held.load_F == 0.0
    assert 0.1 < held.cap_fF < fe2
    assert held.cap_fF > fe.pin_cap(INV1, "A", {}, "rise", None, None, VDD, 40, 0.72, held=True)
