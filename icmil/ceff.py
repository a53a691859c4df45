"""The calculator's second wire mode: the driver's effective capacitance (Ceff) on the net's pi
model, and the Elmore wire delay and slew at each receiver.

Method: F. Dartu, N. Menezes and L. T. Pileggi, "Performance computation for precharacterized CMOS
gates with RC loads", IEEE TCAD 15(5), 1996, on the pi model of P. R. O'Brien and T. L. Savarino
(icmil.spef.RCTree.pi), in the form OpenSTA 3.1.0's dmp_ceff_elmore uses (read in its DmpCeff.cc
and DmpDelayCalc.cc: which equations, thresholds and fall-backs; this file is written afresh and
solves the equations to full precision, where OpenSTA stops its Newton iteration at a 1 % step
and uses a fast approximation of exp):

- the driver is a saturated ramp (start t0, duration dt, 0 to 1) behind a resistance
  rd = ln(1 / vth) * d(delay)/dC, the slope of the delay table over 1 fF above the net's total
  capacitance at the arc's input slew;
- (t0, dt, Ceff) solve three equations: on a lumped Ceff, the ramp's response crosses the output
  threshold vth at the table delay at Ceff and the lower slew threshold vl at that delay less the
  table slew at Ceff times (vth - vl) / (vh - vl) (times slew_derate_from_library); and the charge
  an unsaturated ramp of slope 1/dt drives into the pi model up to T equals the charge into Ceff,
  T = the table slew at Ceff / (vh - vl), at most 1.4 dt;
- the arc's delay is the table delay at Ceff; the driver's slew is that of the ramp's response on
  the pi model, (t(vh) - t(vl)) / slew_derate ("Driver waveform slew" in report_dcalc);
- each receiver sees that response through one pole whose time constant is the receiver's Elmore
  delay: the wire delay is its vth crossing less the driver's, its slew (t(vh) - t(vl)) / derate;
  an Elmore delay of 0 or under 1e-3 of the driver slew gives the Elmore delay and the driver slew;
  a wire delay below 0 gives the Elmore delay, a receiver slew below the driver's the driver's;
- a load that is nearly a capacitor (rd < 0.01 ohm, r_pi < 1e-3 rd, c_far < 1e-3 c_near or no
  resistance) is a lumped capacitance: Ceff = the total, the table delay and slew, the Elmore delay
  and the driver slew at each receiver; c_near < 1e-3 c_far: Ceff = c_far, (t0, dt) from the two
  threshold equations, the delay and slew of the ramp's response on the pi model;
- equations without a solution with 0 < Ceff <= the total fall back to Ceff = the total with the
  table delay and slew (OpenSTA's fall-back);
- an input port's net (no cell drives it): wire delay = Elmore * ln(1 / (1 - vth)), slew = input
  slew + Elmore * ln((1 - vl) / (1 - vh)) / derate (the step response of one pole; OpenSTA's
  inputPortDelay of dmp_ceff_elmore).

Units: ps, fF, kohm (kohm * fF = ps). Thresholds are fractions of the swing (0.5, 0.1, 0.9 for
the ASAP7 libraries).
"""
import math
from dataclasses import dataclass

from scipy import optimize

from . import IcmilError


class RampResponse:
    """Response to the saturated unit ramp (start 0, duration dt) of a transfer function
    K0 * (1 + a s) / (c0 * prod(s + p_k)) with distinct real poles p_k > 0 and K0 such that the
    response settles to 1. Evaluated through the partial fractions of F(s) / s^2."""

    def __init__(self, a, poles, dt):
        if dt <= 0:
            raise IcmilError(f"ramp duration {dt} is not positive")
        ps = list(poles)
        for i in range(len(ps)):
            for j in range(i):
                if abs(ps[i] - ps[j]) <= 1e-9 * max(ps[i], ps[j]):
                    ps[i] *= 1.0 + 1e-7            # two equal poles: split them apart
        self.poles, self.a, self.dt = ps, a, dt
        # F(s) = (1 + a s) * prod(p_k) / prod(s + p_k)  (F(0) = 1)
        prod_p = math.prod(ps)
        self.res = []
        for k, pk in enumerate(ps):
            den = pk * pk
            for j, pj in enumerate(ps):
                if j != k:
                    den *= (pj - pk)
            self.res.append((1.0 - a * pk) * prod_p / den)
        self.a1 = a - sum(1.0 / p for p in ps)       # 1/s coefficient of F(s)/s^2
        self.prod_p = prod_p

    def _r(self, u):
        """Response to the unsaturated ramp of slope 1 (times dt) at u."""
        if u <= 0:
            return 0.0
        return u + self.a1 + sum(b * math.exp(-p * u) for b, p in zip(self.res, self.poles))

    def v(self, t):
        return (self._r(t) - self._r(t - self.dt)) / self.dt

    def crossing(self, level, t_hi=None):
        """The time the response first reaches `level` (0 < level < 1)."""
        if t_hi is None:
            t_hi = self.dt + 10.0 * sum(1.0 / p for p in self.poles) + 1e-6
        while self.v(t_hi) < level:
            t_hi *= 2.0
            if t_hi > 1e9:
                raise IcmilError(f"ramp response does not reach {level}")
        return optimize.brentq(lambda t: self.v(t) - level, 0.0, t_hi, xtol=1e-12, rtol=1e-14)


def _ramp_on_cap(t, t0, dt, tau):
    """Response of rd*C = tau to the saturated unit ramp starting at t0."""
    def r(u):
        return 0.0 if u <= 0 else u - tau * (1.0 - math.exp(-u / tau))
    return (r(t - t0) - r(t - t0 - dt)) / dt


def _charge_cap(T, dt, rd, c):
    """Charge (fF * unit swing) into a lumped c behind rd from a ramp of slope 1/dt, up to T."""
    tau = rd * c
    return c * (T - tau * (1.0 - math.exp(-T / tau))) / dt


def _charge_pi(T, dt, rd, c_near, r_pi, c_far):
    """The same into the pi model: Q(s) = (Ct + s a Cn) / (dt s^2 (1 + b s + c s^2)),
    a = r_pi c_far, b = a + rd Ct, c = rd c_near a."""
    ct = c_near + c_far
    a = r_pi * c_far
    b = a + rd * ct
    c = rd * c_near * a
    disc = math.sqrt(b * b - 4.0 * c)
    p1, p2 = (b - disc) / (2.0 * c), (b + disc) / (2.0 * c)
    # partial fractions of (ct + s a cn) / (c s^2 (s + p1)(s + p2))
    b1 = (ct - p1 * a * c_near) / (c * p1 * p1 * (p2 - p1))
    b2 = (ct - p2 * a * c_near) / (c * p2 * p2 * (p1 - p2))
    a1 = -(b1 + b2)
    return (ct * T + a1 + b1 * math.exp(-p1 * T) + b2 * math.exp(-p2 * T)) / dt


def pi_response(rd, c_near, r_pi, c_far, dt):
    """RampResponse of the driver's output: rd into the pi model."""
    a = r_pi * c_far
    if c_near <= 0:
        return RampResponse(a, [1.0 / (c_far * (rd + r_pi))], dt)
    b = a + rd * (c_near + c_far)
    c = rd * c_near * a
    disc = math.sqrt(b * b - 4.0 * c)
    return RampResponse(a, [(b - disc) / (2.0 * c), (b + disc) / (2.0 * c)], dt)


@dataclass
class DriverResult:
    ceff: float             # fF
    delay: float            # ps: the arc delay
    slew: float             # ps: the driver's slew (table units)
    table_slew: float       # ps: the table slew at ceff
    algorithm: str          # 'pi', 'far cap', 'capacitive', 'fall-back'
    response: object = None  # RampResponse shifted by t0 (None: no waveform)
    t0: float = 0.0
    vo_delay: float = 0.0   # ps: the driver waveform's vth crossing


class Thresholds:
    def __init__(self, vth, vl, vh, derate):
        if not (0 < vl < vth < vh < 1):
            raise IcmilError(f"thresholds vl {vl}, vth {vth}, vh {vh} are not 0 < vl < vth < vh < 1")
        if derate <= 0:
            raise IcmilError(f"slew_derate_from_library {derate} is not positive")
        self.vth, self.vl, self.vh, self.derate = vth, vl, vh, derate


def driver(table, c_near, r_pi, c_far, th):
    """DriverResult of one arc. table(c_fF) -> (delay_ps, slew_ps) at the arc's input slew;
    r_pi in kohm."""
    total = c_near + c_far
    d_tot, s_tot = table(total)
    d_up, _ = table(total + 1.0)
    rd = math.log(1.0 / th.vth) * abs(d_up - d_tot) / 1.0       # kohm
    if (rd < 1e-5 or r_pi < rd * 1e-3 or c_far == 0.0 or c_far < c_near * 1e-3 or r_pi == 0.0):
        return DriverResult(total, d_tot, s_tot, s_tot, "capacitive")
    span = (th.vh - th.vl)

    def fit_ramp(ceff):
        d, s = table(ceff)
        s_meas = s * th.derate
        t_vl = d - s_meas * (th.vth - th.vl) / span
        return d, s, t_vl

    if c_near < c_far * 1e-3:
        ceff = c_far
        d, s, t_vl = fit_ramp(ceff)
        tau = rd * ceff

        def f2(x):
            t0, dt = x
            if dt <= 0:
                return [1.0, 1.0]
            return [_ramp_on_cap(d, t0, dt, tau) - th.vth, _ramp_on_cap(t_vl, t0, dt, tau) - th.vl]
        dt0 = s * th.derate / span
        sol = optimize.root(f2, [d + math.log(1.0 - th.vth) * tau - th.vth * dt0, dt0],
                            method="hybr", options={"xtol": 1e-13})
        if not sol.success or sol.x[1] <= 0:
            return DriverResult(total, d_tot, s_tot, s_tot, "fall-back")
        t0, dt = (float(v) for v in sol.x)
        resp = pi_response(rd, 0.0, r_pi, c_far, dt)
        t_th, t_l, t_h = (t0 + resp.crossing(v) for v in (th.vth, th.vl, th.vh))
        return DriverResult(ceff, t_th, (t_h - t_l) / th.derate, s, "far cap", resp, t0, t_th)

    def eqs(x):
        t0, dt, ceff = x
        if dt <= 0 or ceff <= 0:
            return [1.0, 1.0, 1.0]
        d, s, t_vl = fit_ramp(ceff)
        tau = rd * ceff
        T = min(s / span, 1.4 * dt)
        q_pi = _charge_pi(T, dt, rd, c_near, r_pi, c_far)
        q_c = _charge_cap(T, dt, rd, ceff)
        return [_ramp_on_cap(d, t0, dt, tau) - th.vth, _ramp_on_cap(t_vl, t0, dt, tau) - th.vl,
                (q_pi - q_c) / total]

    sol = None
    for start in (total, c_near):
        d, s, _ = fit_ramp(start)
        dt0 = s * th.derate / span
        x0 = [d + math.log(1.0 - th.vth) * rd * start - th.vth * dt0, dt0, start]
        try:
            r = optimize.root(eqs, x0, method="hybr", options={"xtol": 1e-13})
        except (ValueError, ZeroDivisionError, OverflowError):
            continue
        if r.success and r.x[1] > 0 and 0 < r.x[2] <= total * (1 + 1e-12) \
                and max(abs(v) for v in eqs(r.x)) < 1e-9:
            sol = r
            break
    if sol is None:
        return DriverResult(total, d_tot, s_tot, s_tot, "fall-back")
    t0, dt, ceff = (float(v) for v in sol.x)
    ceff = min(ceff, total)
    d, s = table(ceff)
    resp = pi_response(rd, c_near, r_pi, c_far, dt)
    try:
        t_th, t_l, t_h = (t0 + resp.crossing(v) for v in (th.vth, th.vl, th.vh))
    except IcmilError:
        return DriverResult(ceff, d, s, s, "pi (table slew)")
    return DriverResult(ceff, d, (t_h - t_l) / th.derate, s, "pi", resp, t0, t_th)


def receiver(drv, elmore, th):
    """(wire delay ps, slew ps) at a receiver whose Elmore delay from the driver is `elmore` ps."""
    if drv.response is None or elmore == 0.0 or elmore < drv.slew * 1e-3:
        return elmore, drv.slew
    resp = drv.response
    p3 = 1.0 / elmore
    load = RampResponse(resp.a, list(resp.poles) + [p3], resp.dt)
    t_th, t_l, t_h = (drv.t0 + load.crossing(v) for v in (th.vth, th.vl, th.vh))
    delay = t_th - drv.vo_delay
    slew = (t_h - t_l) / th.derate
    if delay < 0:
        delay = elmore
    if slew < drv.slew:
        slew = drv.slew
    return delay, slew


def input_port(in_slew, elmore, th_in):
    """(wire delay ps, slew ps) at a receiver of an input port's net (module text)."""
    return (elmore * math.log(1.0 / (1.0 - th_in.vth)),
            in_slew + elmore * math.log((1.0 - th_in.vl) / (1.0 - th_in.vh)) / th_in.derate)
