"""Measurements of the ferroelectric study on sampled curves (no simulator here).

Hysteresis of an up-and-down sweep: the largest gap in the swept voltage between the up branch and
the down branch at equal value of the observed quantity (gap_at_equal). For a device the observed
quantity is the internal-gate voltage V(GI): the transistor below the layer is quasi-static, so at
fixed drain and source voltages its drain current is a function of V(GI) alone, and equal V(GI) is
equal drain current; node voltages are sampled at the accepted time points, while the OSDI op
variable ids lags one time step (measured: with ids the gap of a 2 nm layer read -0.07 mV at
5000 steps and -0.017 mV at 20000, from that lag alone). For a cell the observed quantity is the
output voltage.

A ramp is slow enough when doubling its length changes the gap by less than a tenth of the
specification's limit (decide); otherwise the point is undecided, never free.
"""
from dataclasses import dataclass

import numpy as np

from .. import IcmilError

# A branch may step back by this much (V) in its observed quantity and still count as monotone (a
# tenth of the specification's hysteresis limit, the same bound as a ramp's convergence): measured,
# INVx1_ASAP7_75t_R at 3 nm, zeta = 1e-3, 3.2 us ramp, its output stepped back by 0.011 mV where
# it snaps, with 40000 and with 160000 steps alike, while the input stood still. A larger reversal
# means the observed node did not follow the ramp (too fast for the damping), or a numerical
# failure; the gap of that ramp is then undefined.
MONO_TOL_V = 1e-4
LEVELS = 2001              # observed-quantity levels at which the two branches are compared


@dataclass
class Gap:
    gap_V: float            # up - down swept voltage at the level of the largest |gap|
    at_level: float         # the observed quantity there
    levels: tuple           # (lowest, highest) level compared


def _inverse(x, y, what):
    """x as a function of y along a branch sampled in sweep order (x monotone); y must be monotone
    (either way) within MONO_TOL_V. Returns (y ascending, x)."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) < 3:
        raise IcmilError(f"{what}: fewer than 3 samples")
    sign = 1.0 if y[-1] >= y[0] else -1.0
    ys = sign * y
    back = np.maximum.accumulate(ys) - ys
    if back.max() > MONO_TOL_V:
        raise NotMonotone(f"{what}: the observed voltage steps back by {back.max() * 1e3:.3f} mV "
                          f"along the branch (more than {MONO_TOL_V * 1e3:g} mV)")
    ys = np.maximum.accumulate(ys)
    yy, idx = np.unique(ys, return_index=True)
    # for a flat stretch keep its first sample
    return sign * yy if sign > 0 else sign * yy[::-1], x[idx] if sign > 0 else x[idx][::-1]


class NotMonotone(IcmilError):
    pass


def gap_at_equal(x_up, y_up, x_dn, y_dn, lo=None, hi=None, what="sweep"):
    """The largest |x_up(y) - x_dn(y)| over levels y common to both branches (and within
    [lo, hi] when given); returns a Gap with the signed gap there. IcmilError when the branches
    share no level range; NotMonotone when a branch's y steps back (see MONO_TOL_V)."""
    yu, xu = _inverse(x_up, y_up, f"{what} up branch")
    yd, xd = _inverse(x_dn, y_dn, f"{what} down branch")
    a = max(yu.min(), yd.min())
    b = min(yu.max(), yd.max())
    if lo is not None:
        a = max(a, lo)
    if hi is not None:
        b = min(b, hi)
    if not b > a:
        raise IcmilError(f"{what}: the up and down branches share no range of the observed voltage")
    levels = np.linspace(a, b, LEVELS)
    g = np.interp(levels, yu, xu) - np.interp(levels, yd, xd)
    k = int(np.argmax(np.abs(g)))
    return Gap(float(g[k]), float(levels[k]), (float(a), float(b)))


@dataclass
class Verdict:
    state: str              # "free", "hysteresis" or "undecided"
    gap_V: float | None     # the decided gap (the longer ramp of the deciding pair), else the last
    ramp_s: float | None    # the longer ramp of the deciding pair
    why: str


def decide(runs, limit_V):
    """runs: [(ramp_s, gap_V or None (undefined at that ramp), note)] in ascending ramp order, each
    ramp twice the one before. The first consecutive pair whose gaps both exist and differ by
    less than limit_V / 10 decides: free when the longer ramp's |gap| <= limit_V, else
    hysteresis. With no such pair: undecided."""
    if not runs:
        raise IcmilError("decide: no ramp was run")
    ramps = [r[0] for r in runs]
    if any(b <= a for a, b in zip(ramps, ramps[1:])):
        raise IcmilError(f"decide: ramps not ascending: {ramps}")
    bound = limit_V / 10.0
    for (t1, g1, _), (t2, g2, _) in zip(runs, runs[1:]):
        if g1 is None or g2 is None:
            continue
        if abs(g2 - g1) < bound:
            state = "free" if abs(g2) <= limit_V else "hysteresis"
            return Verdict(state, g2, t2, f"ramps {t1 * 1e9:g} ns and {t2 * 1e9:g} ns differ by "
                           f"{abs(g2 - g1) * 1e3:.4f} mV (< {bound * 1e3:g} mV)")
    last = [g for _, g, _ in runs if g is not None]
    notes = "; ".join(f"{t * 1e9:g} ns: " + (f"{g * 1e3:.4f} mV" if g is not None else n)
                      for t, g, n in runs)
    return Verdict("undecided", last[-1] if last else None, None,
                   f"no two consecutive ramps agree within {bound * 1e3:g} mV ({notes})")


def fold(vgi, vg):
    """Static analysis: vg(vgi) of the device with its layer, vgi ascending. Returns
    (folds, width_V): folds is True where vg is not increasing along vgi (the static curve folds:
    hysteresis), width_V the largest drop of vg after a running maximum (the gate-voltage width of
    the fold's loop; 0 without fold)."""
    vgi = np.asarray(vgi, float)
    vg = np.asarray(vg, float)
    if len(vgi) < 3 or np.any(np.diff(vgi) <= 0):
        raise IcmilError("static analysis: internal-gate voltages not ascending")
    drop = np.maximum.accumulate(vg) - vg
    d = np.diff(vg)
    return bool(np.any(d <= 0)), float(drop.max())


def derivative(x, y, at):
    """dy/dx at the points `at` by a central difference over the sampled curve (x ascending)."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if np.any(np.diff(x) <= 0):
        raise IcmilError("derivative: abscissa not ascending")
    dydx = np.gradient(y, x)
    return np.interp(at, x, dydx)
