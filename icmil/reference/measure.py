"""The reference's measurement math on sampled waveforms (numpy only).

Threshold crossings are found by linear interpolation between samples; charge is the trapezoid
integral of the sampled current, with the integrand interpolated linearly at both bounds.
Any waveform that does not give a clear answer raises IcmilError (never a default value).
"""
import numpy as np

from .. import IcmilError


def read_wrdata(path, names, scale="time"):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns {'time': array, name: array, ...} for the names asked (in the order written); the
    first column must be named `scale` (None: any name, e.g. for an operating point)."""
    try:
        with open(path) as f:
            head = f.readline().split()
            rows = [line.split() for line in f if line.strip()]
    except OSError as e:
        raise IcmilError(f"reference waveform file not readable: {path}: {e}") from e
    want = ["time"] + list(names)
    got = [h.lower() for h in head]
    if scale is None and got:
        got[0] = "time"
    if got != [w.lower() for w in want]:
        raise IcmilError(f"reference waveform file {path}: header {head} is not {want}")
    if len(rows) < (3 if scale else 1):
        raise IcmilError(f"reference waveform file {path}: {len(rows)} data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as e:
        raise IcmilError(f"reference waveform file {path}: a value does not parse ({e})") from e
    if data.ndim != 2 or data.shape[1] != len(want):
        raise IcmilError(f"reference waveform file {path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise IcmilError(f"reference waveform file {path}: non-finite values")
    t = data[:, 0]
    if scale and np.any(np.diff(t) <= 0):
        raise IcmilError(f"reference waveform file {path}: time does not increase")
    return {w: data[:, k] for k, w in enumerate(want)}


def crossings(t, v, level, rising):
    """All times where v crosses `level` in the given direction (linear interpolation)."""
    t = np.asarray(t, float)
    d = np.asarray(v, float) - level
    if rising:
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    frac = d[idx] / (d[idx] - d[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def edge_time(t, v, level, rising, what):
    """The single crossing of `level` in the given direction; none or several -> IcmilError."""
    c = crossings(t, v, level, rising)
    if len(c) != 1:
        raise IcmilError(f"{what}: {len(c)} {'rising' if rising else 'falling'} crossings of "
                         f"{level:.6g} V (one expected)")
    return float(c[0])


def transition_time(t, v, low, high, rising, what):
    """Time between the crossings of the lower and the upper level on one edge.

    rising: from the last upward crossing of `low` before the first upward crossing of `high`;
    falling: from the last downward crossing of `high` before the first downward crossing of `low`."""
    if not low < high:
        raise IcmilError(f"{what}: lower level {low} not below upper level {high}")
    if rising:
        end = crossings(t, v, high, True)
        if len(end) == 0:
            raise IcmilError(f"{what}: output never rises through {high:.6g} V")
        start = crossings(t, v, low, True)
        start = start[start <= end[0]]
        if len(start) == 0:
            raise IcmilError(f"{what}: output never rises through {low:.6g} V before {high:.6g} V")
        return float(end[0] - start[-1])
    end = crossings(t, v, low, False)
    if len(end) == 0:
        raise IcmilError(f"{what}: output never falls through {low:.6g} V")
    start = crossings(t, v, high, False)
    start = start[start <= end[0]]
    if len(start) == 0:
        raise IcmilError(f"{what}: output never falls through {high:.6g} V before {low:.6g} V")
    return float(end[0] - start[-1])


def integrate(t, y, t0, t1):
    """Integral of the sampled y over [t0, t1] (trapezoids, y linear between samples)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise IcmilError(f"integration window [{t0:.6g}, {t1:.6g}] outside the waveform "
                         f"[{t[0]:.6g}, {t[-1]:.6g}] or empty")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))

