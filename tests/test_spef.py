"""Tests of the calculator's SPEF reader (icmil/spef.py), its RC-tree reduction and the Ceff mode's
pieces (icmil/ceff.py). Hand-written SPEF text and hand-computed numbers only; the comparison
with OpenSTA is in tests/test_gate_dcalc.py."""
import math

import pytest

from icmil import REPO, IcmilError, ceff, spef
from icmil.spef import Node

CASES = REPO / "tests" / "cases"

HEAD = """*SPEF "ieee 1481-1999"
*DESIGN "t"
*VENDOR "hand"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
"""

# Two nets: n1 (u1/Y drives u2/A and u3/B through a branch), n2 (port a drives u1/A); one
# coupling capacitor between n1:2 and n2:1 listed in both sections, one listed in n1's only.
BODY = """
*NAME_MAP
*1 n1
*2 a
*3 u1
*4 u2
*5 u3
*6 d[0]

*PORTS
*2 I

*D_NET *1 0.00225
*CONN
*I *3:Y O *C 1.0 2.0 *D INV
*I *4:A I *L 0.0005
*I u3:B I
*CAP
1 *3:Y 0.0001
2 *1:1 0.001
3 *1:2 0.0005
4 *4:A 0.00025
5 *5:B 0.00025
6 *1:2 *2:1 0.0001
7 *1:1 *6:3 5e-05
*RES
1 *3:Y *1:1 100
2 *1:1 *1:2 200
3 *1:2 *4:A 50
4 *1:1 *5:B 400
*END

*D_NET *2 0.0003
*CONN
*P *2 I
*I *3:A I
*CAP
1 *2:1 0.0002
2 *1:2 *2:1 0.0001
*RES
1 *2 *2:1 10
2 *2:1 *3:A 20
*END
"""


def read(text=HEAD + BODY):
    return spef.parse_text(text, "t.spef")


def test_header_units_name_map_and_connections():
    s = read()
    assert s.cap_fF == 1000.0 and s.res_ohm == 1.0 and s.time_ps == 1000.0
    assert s.delimiter == ":" and s.divider == "/"
    assert s.name_map["*6"] == "d[0]" and s.ports == {"a": "I"}
    n1 = s.net("n1")
    assert n1.total_fF == pytest.approx(2.25)
    assert [(c.kind, str(c.node), c.direction) for c in n1.conns] == [
        ("I", "u1/Y", "O"), ("I", "u2/A", "I"), ("I", "u3/B", "I")]
    assert n1.drivers() == [Node("pin", "u1", "Y")]
    assert s.net("a").drivers() == [Node("port", "a")]
    assert {str(n) for n, _, _ in n1.ground} == {"u1/Y", "n1:1", "n1:2", "u2/A", "u3/B"}


def test_coupling_capacitors_grounded_on_the_own_nets_node_once_per_listing():
    """A coupling capacitor adds its full value to the node of the net whose section lists it
    (OpenSTA read_spef's default); n1 lists two (0.1 fF to n2, 0.05 fF to a net d[0] whose node
    it names), n2 lists the first again."""
    s = read()
    n1, n2 = s.net("n1"), s.net("a")
    caps = n1.node_caps()
    assert caps[Node("int", "n1", "2")] == pytest.approx(0.5 + 0.1)
    assert caps[Node("int", "n1", "1")] == pytest.approx(1.0 + 0.05)
    assert n1.wire_fF() == pytest.approx(0.1 + 1.0 + 0.5 + 0.25 + 0.25 + 0.1 + 0.05)
    assert n2.wire_fF() == pytest.approx(0.2 + 0.1)
    assert n2.node_caps()[Node("int", "a", "1")] == pytest.approx(0.3)


@pytest.mark.parametrize("units, cap, res", [
    ("*C_UNIT 1 FF\n*R_UNIT 1 KOHM\n*T_UNIT 1 PS", 1.0, 1000.0),
    ("*C_UNIT 10 FF\n*R_UNIT 0.5 OHM\n*T_UNIT 1 PS", 10.0, 0.5),
])
def test_units_from_the_header(units, cap, res):
    text = HEAD.replace("*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM", units) + BODY
    s = read(text)
    assert s.cap_fF == cap and s.res_ohm == res
    assert s.net("a").wire_fF() == pytest.approx(0.3e-3 * cap)
    assert [r for *_, r, _ in s.net("a").res] == pytest.approx([10 * res, 20 * res])


@pytest.mark.parametrize("old, new, why", [
    ("2 *1:1 0.001", "2 *1:1 0.0o1", "not a number"),                      # garbled value
    ("2 *1:1 0.001", "2 *1:1", "does not read"),                           # a field short
    ("*I *4:A I *L 0.0005", "*I *4:A X", "expected"),                      # a direction
    ("*I *4:A I *L 0.0005", "*I *4:A I *Q 1", "does not read"),            # an attribute
    ("2 *1:1 0.001", "2 *9:1 0.001", "not defined"),                       # name-map index
    ("1 *2 *2:1 10", "1 *2 *1:1 10", "not a node of net a"),               # another net's node
    ("2 *1:1 0.001", "2 *1:1 0.001:0.002:0.003", "triplet"),
    ('"PIN_CAP NONE"', '"PIN_CAP INPUT"', "PIN_CAP"),
    ("*T_UNIT 1 NS", "*T_UNIT 1 MS", "unit not read"),
    ("*R_UNIT 1 OHM\n", "", "header lacks \\*R_UNIT"),
    ("*D_NET *2 0.0003", "*R_NET *2 0.0003", "not read"),
    ("2 *1:2 *2:1 0.0001", "2 *4:A *5:B 0.0001", "joins no node"),
    ("1 *3:Y 0.0001", "1 *3:Y -0.0001", "negative"),
])
def test_what_does_not_read_fails_naming_the_line(old, new, why):
    text = HEAD + BODY
    assert old in text, old
    with pytest.raises(IcmilError, match=why):
        read(text.replace(old, new, 1))


def test_a_missing_end_fails():
    text = HEAD + BODY
    cut = text.rindex("*END")
    with pytest.raises(IcmilError, match="has no \\*END"):
        read(text[:cut])
    first = text.index("*END")
    with pytest.raises(IcmilError, match="before the \\*END"):
        read(text[:first] + text[first + len("*END"):])


def test_missing_file_and_empty_spef():
    with pytest.raises(IcmilError, match="not found"):
        spef.read_file(CASES / "none.spef")
    with pytest.raises(IcmilError, match="no \\*D_NET"):
        read(HEAD)


def test_committed_spefs_read():
    for p in sorted(CASES.glob("*.spef")):
        s = spef.read_file(p)
        assert s.nets and s.cap_fF == 1000.0 and s.res_ohm == 1.0 and s.time_ps == 1000.0
        for n in s.nets.values():
            # the *D_NET total (rounded to 6 digits by the extractor) is the wire capacitance
            assert n.total_fF == pytest.approx(n.wire_fF(), rel=1e-5, abs=1e-9), (p.name, n.name)


# ----------------------------------------------------------------------------- RC tree

def test_tree_downstream_elmore_and_pi_by_hand():
    """n1 from u1/Y: 100 ohm to n1:1 (1.05 fF), then 200 ohm to n1:2 (0.6 fF) and 50 ohm to u2/A
    (0.25 fF + 1 fF pin), and 400 ohm to u3/B (0.25 fF + 0.5 fF pin); u1/Y carries 0.1 fF."""
    n1 = read().net("n1")
    pins = {Node("pin", "u2", "A"): 1.0, Node("pin", "u3", "B"): 0.5}
    t = n1.tree(Node("pin", "u1", "Y"), pins)
    c_a, c_b = 0.25 + 1.0, 0.25 + 0.5
    c2 = 0.6 + c_a
    c1 = 1.05 + c2 + c_b
    assert t.down[Node("int", "n1", "2")] == pytest.approx(c2)
    assert t.total_fF == pytest.approx(0.1 + c1)
    e1 = 100 * c1
    assert t.elmore_ps(Node("pin", "u2", "A")) == pytest.approx((e1 + 200 * c2 + 50 * c_a) * 1e-3)
    assert t.elmore_ps(Node("pin", "u3", "B")) == pytest.approx((e1 + 400 * c_b) * 1e-3)
    # admittance moments by hand (O'Brien/Savarino): a series R seen from upstream turns
    # (y1, y2, y3) into (y1, y2 - R y1^2, y3 - 2 R y1 y2 + R^2 y1^3); parallel branches add
    def through(r, y):
        y1, y2, y3 = y
        return (y1, y2 - r * y1 * y1, y3 - 2 * r * y1 * y2 + r * r * y1 ** 3)

    def add(*ys):
        return tuple(sum(v) for v in zip(*ys))
    ya = through(50, (c_a, 0, 0))
    y2n = add((0.6, 0, 0), ya)
    y1n = add((1.05, 0, 0), through(200, y2n), through(400, (c_b, 0, 0)))
    y = add((0.1, 0, 0), through(100, y1n))
    assert t.y == pytest.approx(y)
    c_near, r_pi, c_far = t.pi()
    assert c_far == pytest.approx(y[1] ** 2 / y[2])
    assert c_near == pytest.approx(y[0] - y[1] ** 2 / y[2])
    assert r_pi == pytest.approx(-y[2] ** 2 / y[1] ** 3)
    assert c_near + c_far == pytest.approx(t.total_fF)


def test_tree_without_resistance_is_a_capacitor():
    t = spef.parse_text(HEAD + """*D_NET x 0.001
*CONN
*P x I
*CAP
1 x 0.001
*END
""").net("x").tree(Node("port", "x"))
    assert t.pi() == (pytest.approx(1.0), 0.0, 0.0)


@pytest.mark.parametrize("extra, why", [
    ("5 *5:B *1:2 300\n", "loop"),
    ("5 *1:2 *1:2 300\n", "to itself"),
])
def test_tree_refuses_a_loop(extra, why):
    text = (HEAD + BODY).replace("4 *1:1 *5:B 400\n", "4 *1:1 *5:B 400\n" + extra)
    with pytest.raises(IcmilError, match=why):
        read(text).net("n1").tree(Node("pin", "u1", "Y"))


def test_tree_refuses_a_node_no_resistor_reaches():
    text = (HEAD + BODY).replace("4 *1:1 *5:B 400\n", "")
    with pytest.raises(IcmilError, match="not reached"):
        read(text).net("n1").tree(Node("pin", "u1", "Y"))


# ----------------------------------------------------------------------------- Ceff pieces

def test_ramp_response_starts_at_zero_and_settles():
    r = ceff.RampResponse(0.3, [1.0, 2.5, 7.0], 2.0)
    assert r.v(0.0) == 0.0 and r._r(1e-12) == pytest.approx(0.0, abs=1e-9)
    assert r.v(100.0) == pytest.approx(1.0)
    # one pole, no zero: the ramp response of an RC, by hand
    tau, dt, t = 3.0, 2.0, 1.5
    one = ceff.RampResponse(0.0, [1 / tau], dt)
    assert one.v(t) == pytest.approx((t - tau * (1 - math.exp(-t / tau))) / dt)
    assert one.crossing(0.2) == pytest.approx(
        next(x for x in [i * 1e-4 for i in range(1, 200000)] if one.v(x) >= 0.2), abs=2e-4)


def test_pi_charge_tends_to_the_lumped_charge():
    """With no resistance in the pi model the charge into it is that into c_near + c_far."""
    rd, cn, cf, T, dt = 2.0, 1.0, 3.0, 5.0, 4.0
    q_pi = ceff._charge_pi(T, dt, rd, cn, 1e-9, cf)
    assert q_pi == pytest.approx(ceff._charge_cap(T, dt, rd, cn + cf), rel=1e-6)


TH = ceff.Thresholds(0.5, 0.1, 0.9, 1.0)


def table(c):
    """A made-up driver: delay 5 + 4 c ps, slew 8 + 9 c ps (c in fF)."""
    return 5.0 + 4.0 * c, 8.0 + 9.0 * c


def test_driver_ceff_lies_between_the_near_and_the_total_capacitance():
    r = ceff.driver(table, 1.0, 0.5, 4.0, TH)
    assert r.algorithm == "pi" and 1.0 < r.ceff < 5.0
    assert r.delay == pytest.approx(table(r.ceff)[0])
    assert r.table_slew == pytest.approx(table(r.ceff)[1])
    # a larger resistance shields more of the far capacitance
    assert ceff.driver(table, 1.0, 2.0, 4.0, TH).ceff < r.ceff


def test_driver_on_a_capacitive_load_is_the_table_at_the_total():
    r = ceff.driver(table, 2.0, 0.0, 3.0, TH)
    assert r.algorithm == "capacitive" and r.ceff == 5.0 and (r.delay, r.slew) == table(5.0)
    assert ceff.receiver(r, 0.7, TH) == (0.7, r.slew)


def test_receiver_and_input_port_by_hand():
    r = ceff.driver(table, 1.0, 0.5, 4.0, TH)
    assert ceff.receiver(r, 0.0, TH) == (0.0, r.slew)
    d, s = ceff.receiver(r, 1.0, TH)
    assert 0 < d < 1.0 and s >= r.slew
    # an input port's net: the step response of one pole of time constant Elmore
    assert ceff.input_port(30.0, 2.0, TH) == (pytest.approx(2.0 * math.log(2)),
                                              pytest.approx(30.0 + 2.0 * math.log(9)))


def test_thresholds_must_be_ordered():
    with pytest.raises(IcmilError):
        ceff.Thresholds(0.5, 0.6, 0.9, 1.0)
