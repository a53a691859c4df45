"""The ferroelectric study's simulations: decks (templates/fe_*.sp) filled and run by ngspice, one
run folder per deck, results cached by deck (B/fe/runs/<hash of the deck and what it includes>).

Conditions (Icmil specification, [ferroelectric] and [corners]):
- devices: nmos_rvt / pmos_rvt, one fin, l=20n (the kit's RVT cells' devices), |Vds| = VDD; n:
  source and body at 0, drain at VDD; p: source and body at VDD, drain at 0. Swept in |Vgs|.
- cells: the kit's plain (.cdl) netlists, a layer in front of every transistor's gate
  (icmil.fe.layer), other inputs held at VDD (non-controlling for NAND2), output unloaded.
- every run starts with every source at 0 V (the layers' P = 0 is consistent there) and ramps the
  supplies up first.
- tunnelling: the model card's gate tunnelling (igcmod = 1) makes a current flow through the layer
  into the gate; a series layer integrates it, so the gate's polarisation drifts by that charge and
  an up-and-down gap grows with the ramp length (measured, 2 nm, zeta = 1e-3: -0.035, -0.057,
  -0.100, -0.186, -0.361 mV at 100, 200, 400, 800, 1600 ns ramps; 7 nm: 0.16 to 2.96 mV). The
  verdict runs set igcmod = 0 below the layer (`altermod`), so that the layer's charge is the
  gate's own charge; runs with tunnelling=True keep the model card as shipped and are reported
  beside them, never as a verdict.
"""
import hashlib
import os
import shutil
import uuid
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import REPO, IcmilError, build_dir, kit, ngspice, spec
from ..netlist import cell_netlist
from . import check_zeta, layer

TEMPLATES = REPO / "templates"
DEVICE_MODEL = {"n": "nmos_rvt", "p": "pmos_rvt"}
DEVICE_L = "20n"
DEVICE_NFIN = 1
# Fixed time steps per ramp (the largest step; ngspice takes shorter ones where its truncation
# error control asks), with gear integration and trtol=1 (templates/fe_sweep.sp). Measured on
# INVx1_ASAP7_75t_R (zeta = 1e-3) and NAND2xp5/BUFx2 pin A, with the layer's P node as a 1 F
# capacitor at first: trapezoidal steps at 10000 a ramp let INVx1's output leave the rails (to
# -1.2e5 V) at 2 nm on 3.2 and 6.4 us ramps; at 3 nm 40000 steps still did with trapezoidal,
# with gear and with gear trtol=1, and 160000 steps with gear trtol=1 did not (4.868, 4.790,
# 4.741 mV at 1.6, 3.2, 6.4 us); NAND2xp5 at 0.5 nm took 1.44 million time points on one 800 ns
# ramp. With the P node's capacitor at cq = 1e-10 F (templates/fe_layer.sp) and 10000 steps: INVx1
# 3 nm 4.7846 and 4.7353 mV at 3.2 and 6.4 us, 2 nm 0.4082 mV at 6.4 us (0.4116 mV with 160000
# steps before), NAND2xp5 0.5 nm 0.1228 mV, every sweep on the rails in 1.0-1.8 s; backward
# Euler (maxord=1) gave the same within 0.002 mV. A sweep that leaves the rails or whose observed
# voltage steps back is run once more with RETRY_STEPS_FACTOR times the steps (icmil.fe.study).
STEPS_PER_RAMP = 10000
RETRY_STEPS_FACTOR = 4
T_SUPPLY_S = 1e-9
SETTLE_MIN_S = 20e-9


def _template(name):
    p = TEMPLATES / name
    if not p.is_file():
        raise IcmilError(f"ferroelectric deck template missing: {p}")
    return p.read_text()


def run_root():
    return build_dir() / "fe" / "runs"


def altermod(tunnelling):
    if tunnelling:
        return "* gate tunnelling as in the model card (igcmod = 1)"
    return "\n".join(f"altermod {m} igcmod=0" for m in DEVICE_MODEL.values())


def run(deck, netlist_text, vectors):
    """Run a deck (cached by its text, the netlist, the layer template and ngspice's version);
    returns {vector name: array} with 'scale' (time or the swept voltage) first. The waveform is
    kept as waves.npz in the run folder (ngspice's text file is removed once read).

    Every run works in its own fresh folder, runs/<hash>.tmp-<pid>-<uuid>, so that two processes
    running the same deck at once never share one; the finished folder (waves.npz and the `ok`
    marker written in it) is then renamed to runs/<hash> in one step. When another process
    published runs/<hash> first, that one is kept and read, and this run's folder is removed. A
    cached runs/<hash> is read only when its `ok` marker is there; one without it (left by an
    interrupted run of an earlier version) is moved aside and replaced. A run that fails keeps its
    private folder (its ngspice.out), which the error names."""
    h = hashlib.sha256("\n".join([deck, netlist_text, layer.layer_text(), ngspice.version()])
                       .encode()).hexdigest()[:16]
    final = run_root() / h
    w = _read_run(final)
    if w is not None:
        return w
    d = run_root() / f"{h}.tmp-{os.getpid()}-{uuid.uuid4().hex}"
    ngspice.prepare(d)
    (d / "deck.sp").write_text(deck)
    ngspice.run(d)
    out = d / "out.txt"
    if not out.is_file():
        raise IcmilError(f"ngspice wrote no waveform in {d}")
    w = read_wrdata(out, vectors)
    np.savez_compressed(d / "waves.npz", **w)
    out.unlink()
    (d / "ok").write_text("")
    for _ in range(3):
        try:
            os.rename(d, final)
            return w
        except OSError:
            if not final.exists():
                continue
        theirs = _read_run(final)
        if theirs is not None:
            shutil.rmtree(d, ignore_errors=True)
            return theirs
        # an incomplete runs/<hash> (no `ok`): moved aside, then removed
        stale = run_root() / f"{h}.stale-{os.getpid()}-{uuid.uuid4().hex}"
        try:
            os.rename(final, stale)
        except FileNotFoundError:
            pass
        else:
            shutil.rmtree(stale, ignore_errors=True)
    raise IcmilError(f"the run folder {d} could not be published as {final}")


def _read_run(d):
    """The waveforms of a published run folder when it is complete (its `ok` marker), else None."""
    npz = d / "waves.npz"
    if (d / "ok").is_file() and npz.is_file():
        with np.load(npz) as z:
            return {k: z[k] for k in z.files}
    return None


def read_wrdata(path, vectors):
    with open(path) as f:
        names = f.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise IcmilError(f"{path}: a line does not parse ({e})") from None
    if data.shape[0] < 2:
        raise IcmilError(f"{path}: no data")
    if data.shape[1] != len(names):
        raise IcmilError(f"{path}: {data.shape} values for columns {names}")
    if len(names) != len(vectors) + 1:
        raise IcmilError(f"{path}: columns {names}, expected the scale and {vectors}")
    if not np.all(np.isfinite(data)):
        raise IcmilError(f"{path}: non-finite values")
    out = {"scale": data[:, 0]}
    for k, v in enumerate(vectors):
        out[v] = data[:, k + 1]
    return out


def device_subckt(kind):
    if kind not in DEVICE_MODEL:
        raise IcmilError(f"device kind {kind!r}: n or p")
    name = f"fe_dev_{kind}"
    return name, (f".subckt {name} d g s b\n"
                  f"N1 d g s b {DEVICE_MODEL[kind]} l={DEVICE_L} nfin={DEVICE_NFIN}\n.ends {name}\n")


def _layered(subckt_text, name, corner, t_nm, zeta):
    if t_nm is None:
        return subckt_text
    text, _ = layer.insert(subckt_text, name, corner.model_card, t_nm, check_zeta(zeta))
    return text


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in points) + ")"


@dataclass
class Sweep:
    x_up: np.ndarray        # swept voltage (|Vgs| of a device, the input of a cell), up branch
    y_up: np.ndarray        # observed voltage (internal gate in |Vgs| terms, or the output)
    x_dn: np.ndarray
    y_dn: np.ndarray
    bad: str | None = None  # why the run is no solution (its observed node left its bounds)


# Bounds of the observed node (fractions of VDD): a run whose observed node leaves them is no
# solution of the circuit. Measured: NAND2xp5_ASAP7_75t_R pin A, 5 nm, zeta = 1e-3, 3.2 us ramp:
# on the down sweep the output went to 815 V (an internal gate to 700 V) and ngspice then crept on
# for over 14 minutes; a `stop when` on these bounds ends such a run at once, and the study runs it
# again with more steps (icmil.fe.study). A device's internal gate goes where its layer takes it
# (0.865 V at VDD for 5 nm; -2.5 V with a layer 1000 times too thick, the study fault of
# tests/faults/08_fe_thickness_nm_as_um.patch, which must reach the gate as a value), so its bounds
# only catch a run away to tens of volts; no device sweep of the full study came near them.
CELL_BOUNDS = (-0.5, 1.5)
DEVICE_BOUNDS = (-10.0, 10.0)


def _stops(node, bounds, vdd):
    lo, hi = bounds
    return f"stop when {node} > {hi * vdd:.6g}\nstop when {node} < {lo * vdd:.6g}"


def _check(w, node, bounds, vdd):
    lo, hi = bounds
    v = w[node]
    if v.min() < lo * vdd or v.max() > hi * vdd:
        return f"{node} left its bounds ({v.min():.3g} .. {v.max():.3g} V; allowed {lo * vdd:.3g} .. {hi * vdd:.3g} V)"
    return None


def _timeline(ramp_s, steps=None):
    settle = max(ramp_s / 2, SETTLE_MIN_S)
    t0 = T_SUPPLY_S + settle
    step = ramp_s / (steps or STEPS_PER_RAMP)
    return settle, t0, step, t0 + 2 * ramp_s


def _split(t, x, y, t0, ramp_s, step, bad=None):
    eps = step * 1e-3
    up = (t >= t0 - eps) & (t <= t0 + ramp_s + eps)
    dn = t >= t0 + ramp_s - eps
    return Sweep(x[up], y[up], x[dn], y[dn], bad)


def device_sweep(kind, t_nm, zeta, ramp_s, corner_name="TT", tunnelling=False, steps=None):
    """One up-and-down |Vgs| sweep of the n or p device with its layer (t_nm None: plain)."""
    corner = spec.corner(corner_name)
    vdd = corner.vdd_V
    name, sub = device_subckt(kind)
    net = _layered(sub, name, corner, t_nm, zeta)
    settle, t0, step, t_stop = _timeline(ramp_s, steps)
    if kind == "n":
        src = [f"VD d 0 {_pwl([(0, 0), (T_SUPPLY_S, vdd)])}", "VS s 0 0",
               f"VG g 0 {_pwl([(0, 0), (t0, 0), (t0 + ramp_s, vdd), (t0 + 2 * ramp_s, 0)])}"]
    else:
        src = ["VD d 0 0", f"VS s 0 {_pwl([(0, 0), (T_SUPPLY_S, vdd)])}",
               f"VG g 0 {_pwl([(0, 0), (T_SUPPLY_S, vdd), (t0, vdd), (t0 + ramp_s, 0), (t0 + 2 * ramp_s, vdd)])}"]
    gi = "v(xdut.fe_n1)" if t_nm is not None else "v(g)"
    vectors = ["v(g)", gi] if t_nm is not None else ["v(g)"]
    deck = _template("fe_sweep.sp").format(
        what=f"{kind} device, t = {t_nm} nm, zeta = {zeta} Ohm*m, ramp {ramp_s:g} s",
        t_supply=T_SUPPLY_S, t_settle=settle, t_ramp=ramp_s, t_step=f"{step:.6e}",
        model_card=corner.model_card, layer=layer.LAYER_TEMPLATE, temp=corner.temperature_C,
        netlist=net, sources="\n".join(src), ports="d g s s", subckt=name,
        altermod=altermod(tunnelling), t_stop=f"{t_stop:.9e}", vectors=" ".join(vectors),
        stops=_stops(gi, DEVICE_BOUNDS, vdd))
    w = run(deck, net, vectors)
    bad = _check(w, gi, DEVICE_BOUNDS, vdd)
    if not bad and w["scale"][-1] < t_stop * (1 - 1e-9):
        bad = f"the run ended at {w['scale'][-1]:.4g} s before its stop time {t_stop:.4g} s"
    vg, vgi = w["v(g)"], w[gi]
    if kind == "n":
        x, y = vg, vgi
    else:
        x, y = vdd - vg, vdd - vgi
    return _split(w["scale"], x, y, t0, ramp_s, step, bad), w


def _cell_ports(net, pin, sides):
    nodes, inputs = [], []
    for p in net.ports:
        up = p.upper()
        if up == "VDD":
            nodes.append("vdd")
        elif up == "VSS":
            nodes.append("0")
        elif p == pin:
            nodes.append("in")
        elif p in sides:
            nodes.append("vdd" if sides[p] else "0")
        else:
            nodes.append(f"n_{p}")
    return nodes


def cell_sweep(cell, pin, output, t_nm, zeta, ramp_s, sides=None, corner_name="TT", tunnelling=False,
               steps=None):
    """One up-and-down sweep of input `pin` of the cell (plain netlist) with its layers; sides:
    {pin: 0/1} of the other inputs (default all 1). Returns (Sweep with x = V(in), y = V(output))."""
    corner = spec.corner(corner_name)
    vdd = corner.vdd_V
    cn = cell_netlist(cell, "plain")
    others = [p for p in cn.ports if p.upper() not in ("VDD", "VSS") and p not in (pin, output)]
    if pin not in cn.ports or output not in cn.ports:
        raise IcmilError(f"{cell}: no pin {pin!r} or output {output!r} (ports {cn.ports})")
    sides = {p: 1 for p in others} if sides is None else dict(sides)
    if set(sides) != set(others):
        raise IcmilError(f"{cell}: side inputs {sorted(sides)} are not the other inputs {others}")
    net = _layered(cn.text, cell, corner, t_nm, zeta)
    settle, t0, step, t_stop = _timeline(ramp_s, steps)
    src = [f"VVDD vdd 0 {_pwl([(0, 0), (T_SUPPLY_S, vdd)])}",
           f"VIN in 0 {_pwl([(0, 0), (t0, 0), (t0 + ramp_s, vdd), (t0 + 2 * ramp_s, 0)])}"]
    ports = _cell_ports(cn, pin, sides)
    out_node = f"n_{output}"
    vectors = ["v(in)", f"v({out_node})"]
    deck = _template("fe_sweep.sp").format(
        what=f"{cell} pin {pin} ({', '.join(f'{k}={v}' for k, v in sides.items()) or 'no side input'}), "
             f"t = {t_nm} nm, zeta = {zeta} Ohm*m, ramp {ramp_s:g} s",
        t_supply=T_SUPPLY_S, t_settle=settle, t_ramp=ramp_s, t_step=f"{step:.6e}",
        model_card=corner.model_card, layer=layer.LAYER_TEMPLATE, temp=corner.temperature_C,
        netlist=net, sources="\n".join(src), ports=" ".join(ports), subckt=cell,
        altermod=altermod(tunnelling), t_stop=f"{t_stop:.9e}", vectors=" ".join(vectors),
        stops=_stops(f"v({out_node})", CELL_BOUNDS, vdd))
    w = run(deck, net, vectors)
    y = w[f"v({out_node})"]
    bad = _check(w, f"v({out_node})", CELL_BOUNDS, vdd)
    if not bad and w["scale"][-1] < t_stop * (1 - 1e-9):
        bad = f"the run ended at {w['scale'][-1]:.4g} s before its stop time {t_stop:.4g} s"
    if bad:
        return _split(w["scale"], w["v(in)"], y, t0, ramp_s, step, bad), w
    if y.max() - y.min() < 0.8 * vdd:
        raise IcmilError(f"{cell} pin {pin}: the output swings only {y.max() - y.min():.3f} V over "
                         f"the sweep (sides {sides}): the pin is not sensitised")
    return _split(w["scale"], w["v(in)"], y, t0, ramp_s, step, bad), w


def static_device(kind, corner_name="TT", tunnelling=False, v_step=0.5e-3):
    """The plain device's gate charge, channel current and gate capacitance against its gate
    voltage by .dc at |Vds| = VDD; returns {'vgs': |Vgs| ascending, 'qg': gate charge (C) in
    the n-device sign (charge that a positive |Vgs| puts on the gate), 'ids', 'cgg'}."""
    corner = spec.corner(corner_name)
    vdd = corner.vdd_V
    if kind not in DEVICE_MODEL:
        raise IcmilError(f"device kind {kind!r}: n or p")
    lo, hi = -0.3, vdd + 0.3
    if kind == "n":
        vd, vs, vlo, vhi = vdd, 0.0, lo, hi
    else:
        vd, vs, vlo, vhi = 0.0, vdd, vdd - hi, vdd - lo
    vectors = ["v(g)", "@n1[qg]", "@n1[ids]", "@n1[cgg]"]
    deck = _template("fe_static.sp").format(
        kind=kind, model_card=corner.model_card, temp=corner.temperature_C, vd=vd, vs=vs,
        model=DEVICE_MODEL[kind], l=DEVICE_L, nfin=DEVICE_NFIN, altermod=altermod(tunnelling),
        v_lo=f"{vlo:.6g}", v_hi=f"{vhi:.6g}", v_step=f"{v_step:.6g}")
    w = run(deck, "", vectors)
    vg = w["v(g)"]
    if kind == "n":
        vgs, qg = vg, w["@n1[qg]"]
    else:
        vgs, qg = vdd - vg, -w["@n1[qg]"]
    o = np.argsort(vgs)
    return {"vgs": vgs[o], "qg": qg[o], "ids": np.abs(w["@n1[ids]"][o]), "cgg": w["@n1[cgg]"][o]}


def device_area_m2(kind, corner_name="TT"):
    corner = spec.corner(corner_name)
    hfin, tfin = layer.fin_geometry(str(corner.model_card), DEVICE_MODEL[kind])
    return layer.layer_area_m2(20e-9, DEVICE_NFIN, hfin, tfin)


DELAY_WINDOW0_S = 2e-9
DELAY_WINDOWS = 12         # windows per delay at most: 2 ns x 1, 2, 4, ..., 2048
DELAY_CONVERGED_REL = 1e-3  # a window is long enough when doubling it moves both delays by less
DELAY_CONVERGED_ABS_S = 0.05e-12   # than 0.1 % or 0.05 ps


def cell_text(cell, corner, t_nm, zeta, nfin_scale=1.0):
    """The cell's plain subckt text with its n-device fins scaled by nfin_scale (layer.scale_n_fins;
    1.0 leaves the text as the kit has it) and a layer of t_nm in front of every gate (None: no
    layer)."""
    text = cell_netlist(cell, "plain").text
    if float(nfin_scale) != 1.0:
        text, _ = layer.scale_n_fins(text, cell, nfin_scale)
    return _layered(text, cell, corner, t_nm, zeta)


def delay(cell, pin, output, inverting, t_nm, zeta, slew_s, load_f, corner_name="TT",
          sides=None, tunnelling=False, vdd=None):
    """Rise and fall delay (s) of the output (see edges); returns ({'rise', 'fall'}, window)."""
    r = edges(cell, pin, output, inverting, t_nm, zeta, slew_s, load_f, corner_name, sides,
              tunnelling, vdd)
    return r["delay"], r["window_s"]


# Output transitions: the header's slew thresholds of the kit's TT libraries (10 % and 90 %,
# slew_derate_from_library 1), each taken at the output's LAST crossing in its direction within
# the edge's window: a fast input edge couples into the output and can carry it past the first
# threshold before the transition (seen on FAx1's SN in the main characterisation).
SLEW_LOWER, SLEW_UPPER = 0.1, 0.9
LEAK_TAIL = 0.1            # leakage after an edge: the mean supply current over this last part of its window


def edges(cell, pin, output, inverting, t_nm, zeta, slew_s, load_f, corner_name="TT",
          sides=None, tunnelling=False, vdd=None, nfin_scale=1.0, power=False):
    """Rise and fall delay (s) of the output, input 50 % to output 50 %, of the cell (plain netlist)
    with its layers (t_nm None: plain cell) and its n-device fins scaled by nfin_scale: the input a
    linear ramp whose 10-90 % time is slew_s.
    Supplies ramp up from 0 V, then the input rises and falls, each edge after a wait of one
    window. The window starts at DELAY_WINDOW0_S and is doubled until doubling it moves both delays
    by less than DELAY_CONVERGED_REL or DELAY_CONVERGED_ABS_S (the layers have relaxed: at zeta =
    10 Ohm*m and 2 nm the output sat within 2 % of its rail after 2 ns while the delays still moved by
    7-14 % with longer waits), with the output within 2 % of VDD of its rail before each edge and at
    the end; IcmilError after DELAY_WINDOWS windows. vdd: the supply (default the corner's).
    Returns {'delay': {'rise', 'fall'}, 'window_s'}; with power=True also (the deck then writes
    the supply current too) 'transition' {'rise', 'fall'} (output 10-90 %, s), 'energy_J' {'rise',
    'fall'} (per output edge: vdd * the supply's charge from the input edge's start to the end of
    its window, less the leakage after it times that window) and 'leak_A' {'high', 'low'} (the
    supply current over the last LEAK_TAIL of the window with the input high and low)."""
    corner = spec.corner(corner_name)
    vdd = corner.vdd_V if vdd is None else float(vdd)
    cn = cell_netlist(cell, "plain")
    others = [p for p in cn.ports if p.upper() not in ("VDD", "VSS") and p not in (pin, output)]
    sides = {p: 1 for p in others} if sides is None else dict(sides)
    net = cell_text(cell, corner, t_nm, zeta, nfin_scale)
    edge = slew_s / 0.8
    ports = _cell_ports(cn, pin, sides)
    side_src = []
    if power:
        # a side input at 1 gets a source of its own, so that the charge into that input pin (its
        # coupling to the switching nodes) is not counted as the supply's (the reference's
        # check found +-0.07 fJ per edge on NAND2xp5 pin A with B tied to the supply node)
        ports = [f"side_{p}" if p in sides and sides[p] else n for p, n in zip(cn.ports, ports)]
        side_src = [f"VSIDE_{p} side_{p} 0 {_pwl([(0, 0), (T_SUPPLY_S, vdd)])}"
                    for p in cn.ports if p in sides and sides[p]]
    out_node = f"n_{output}"
    vectors = ["v(in)", f"v({out_node})"] + (["i(VVDD)"] if power else [])
    half = vdd / 2

    def cross(t, v, t_from, rising, level=half, last_before=None):
        m = t >= t_from
        if last_before is not None:
            m &= t <= last_before
        tt, vv = t[m], v[m]
        s = vv - level if rising else level - vv
        k = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
        if not len(k):
            raise IcmilError(f"{cell} pin {pin}: no crossing of {level:.4g} V after {t_from:g} s")
        i = k[-1] if last_before is not None else k[0]
        return tt[i] + (tt[i + 1] - tt[i]) * (0 - s[i]) / (s[i + 1] - s[i])

    prev = None
    win = DELAY_WINDOW0_S
    for _ in range(DELAY_WINDOWS):
        t_rise = T_SUPPLY_S + win
        t_fall = t_rise + edge + win
        t_stop = t_fall + edge + win
        src = [f"VVDD vdd 0 {_pwl([(0, 0), (T_SUPPLY_S, vdd)])}",
               f"VIN in 0 {_pwl([(0, 0), (t_rise, 0), (t_rise + edge, vdd), (t_fall, vdd), (t_fall + edge, 0)])}"]
        src += side_src
        deck = _template("fe_delay.sp").format(
            cell=cell, pin=pin, what=f"t = {t_nm} nm, zeta = {zeta} Ohm*m, window {win:g} s"
                                     + (f", n fins x {nfin_scale:g}" if float(nfin_scale) != 1.0 else ""),
            t_supply=T_SUPPLY_S, t_rise=t_rise, t_fall=t_fall, t_edge=edge, load=f"{load_f:.6e}",
            model_card=corner.model_card, layer=layer.LAYER_TEMPLATE, temp=corner.temperature_C,
            netlist=net, sources="\n".join(src), ports=" ".join(ports), subckt=cell,
            out_node=out_node, altermod=altermod(tunnelling), t_step=f"{edge / 50:.6e}",
            t_stop=f"{t_stop:.9e}", t_max=f"{min(edge / 50, win / 2000):.6e}",
            vectors=" ".join(vectors))
        w = run(deck, net, vectors)
        t, vin, vout = w["scale"], w["v(in)"], w[f"v({out_node})"]
        settled = all(abs(np.interp(tt, t, vout) - (vdd if lvl else 0.0)) < 0.02 * vdd for tt, lvl in
                      ((t_rise, inverting), (t_fall, not inverting), (t_stop, inverting)))
        d = None
        if settled:
            d1 = cross(t, vout, t_rise, not inverting) - cross(t, vin, t_rise - edge, True)
            d2 = cross(t, vout, t_fall, inverting) - cross(t, vin, t_fall - edge, False)
            # d1: the output edge after the input rises (fall for an inverting arc)
            d = {"fall": d1, "rise": d2} if inverting else {"rise": d1, "fall": d2}
            if prev is not None and all(abs(d[e] - prev[e]) <= max(DELAY_CONVERGED_REL * abs(prev[e]),
                                                                    DELAY_CONVERGED_ABS_S) for e in d):
                out = {"delay": d, "window_s": win}
                if power:
                    out.update(_power(t, vout, w["i(VVDD)"], vdd, inverting, t_rise, t_fall, t_stop, cross))
                return out
        prev = d
        win *= 2
    raise IcmilError(f"{cell} pin {pin} t={t_nm} nm zeta={zeta}: the delays did not settle within "
                     f"{DELAY_WINDOWS} window doublings (last window {win / 2:g} s, last delays {prev})")


def _power(t, vout, i_vdd, vdd, inverting, t_rise, t_fall, t_stop, cross):
    """Transitions, energy per output edge and leakage of one settled edges() run (see there).
    ngspice's i(VVDD) is the current into the source's + node: the supply delivers -i(VVDD)."""
    supply = -np.asarray(i_vdd)
    trans, energy, leak = {}, {}, {}
    for t0, t1, in_rising in ((t_rise, t_fall, True), (t_fall, t_stop, False)):
        out_rising = in_rising != inverting
        lo, hi = SLEW_LOWER * vdd, SLEW_UPPER * vdd
        a = cross(t, vout, t0, out_rising, lo if out_rising else hi, last_before=t1)
        b = cross(t, vout, t0, out_rising, hi if out_rising else lo, last_before=t1)
        oe = "rise" if out_rising else "fall"
        trans[oe] = b - a
        tail = (t >= t1 - LEAK_TAIL * (t1 - t0)) & (t <= t1)
        i_leak = float(np.trapezoid(supply[tail], t[tail]) / (t[tail][-1] - t[tail][0]))
        leak["high" if in_rising else "low"] = i_leak
        m = (t >= t0) & (t <= t1)
        q = float(np.trapezoid(supply[m], t[m]))
        energy[oe] = vdd * (q - i_leak * (t[m][-1] - t[m][0]))
    return {"transition": trans, "energy_J": energy, "leak_A": leak}


# Each input state is held LEAK_HOLD0_S at first, doubled until settled; the largest time step is
# LEAK_TMAX_S. Measured (plain OR2x2_ASAP7_75t_R, TT): with the step bound at a thousandth of the
# hold, holds of 320 ns and more let the output run away (to 79 V and 540 V) and 40 ns holds passed
# the doubling test at 85 pA in state A=1,B=1; with a 100 ps bound that state read 130, 128, 114.7
# and 114.65 pA after 20 ns, 160 ns, 1.28 us and 5.12 us (the node between the off pMOS settles
# through leakage alone), the reference's own runs 114.72 pA. A first hold of 640 ns keeps the
# doubling test off that slow drift.
LEAK_HOLD0_S = 640e-9
LEAK_HOLDS = 6
LEAK_CONVERGED_REL = 0.01  # a hold is long enough when doubling it moves every state's leakage by
LEAK_CONVERGED_ABS_A = 1e-12   # less than 1 % or 1 pA
LEAK_EDGE_S = 20e-12
LEAK_TMAX_S = 100e-12
# Every output carries a small load: measured (plain NAND2xp5_ASAP7_75t_R, TT, unloaded output, 20
# ns holds) the output ran away to 66 V and then 199 V once A rose with B=0 (ngspice found no
# bounded solution on the floating node), with 1 fF it sat at its rail (0.28 uV) in every state.
LEAK_LOAD_F = 1e-15


def leakage(cell, t_nm, zeta, corner_name="TT", vdd=None, nfin_scale=1.0, tunnelling=False):
    """Supply current (A) of the cell (plain netlist, layers of t_nm, n fins scaled by nfin_scale,
    outputs unloaded) in every input state: one run in which the inputs step through the states in
    binary order (first input the most significant), each held for a hold time; the leakage of a
    state is the mean supply current over the last LEAK_TAIL of its hold. The hold starts at
    LEAK_HOLD0_S and is doubled until doubling it moves every state's value by less than
    LEAK_CONVERGED_REL or LEAK_CONVERGED_ABS_A; IcmilError after LEAK_HOLDS holds.
    Returns ({state text 'A=0,B=1': current}, hold)."""
    from itertools import product
    corner = spec.corner(corner_name)
    vdd = corner.vdd_V if vdd is None else float(vdd)
    cn = cell_netlist(cell, "plain")
    from ..characterise import pin_directions
    ins, outs = pin_directions(cell)
    states = list(product((0, 1), repeat=len(ins)))
    net = cell_text(cell, corner, t_nm, zeta, nfin_scale)
    nodes = []
    for p in cn.ports:
        up = p.upper()
        nodes.append("vdd" if up == "VDD" else "0" if up == "VSS" else f"in_{p}" if p in ins else f"n_{p}")
    prev, hold = None, LEAK_HOLD0_S
    for _ in range(LEAK_HOLDS):
        t0 = T_SUPPLY_S
        src = [f"VVDD vdd 0 {_pwl([(0, 0), (T_SUPPLY_S, vdd)])}"]
        for k, p in enumerate(ins):
            pts, level = [(0, 0)], 0.0
            for j, st in enumerate(states):
                ts = t0 + j * hold
                new = vdd * st[k]
                pts += [(ts, level), (ts + LEAK_EDGE_S, new)]
                level = new
            src.append(f"V_{p} in_{p} 0 {_pwl(pts)}")
        t_stop = t0 + len(states) * hold
        deck = _template("fe_leak.sp").format(
            cell=cell, what=f"t = {t_nm} nm, zeta = {zeta} Ohm*m, supply {vdd:g} V, hold {hold:g} s"
                            + (f", n fins x {nfin_scale:g}" if float(nfin_scale) != 1.0 else ""),
            vdd=f"{vdd:g}", t_supply=T_SUPPLY_S, states=" ".join("".join(map(str, s)) for s in states),
            inputs=" ".join(ins), t_hold=f"{hold:g}", t_edge=f"{LEAK_EDGE_S:g}",
            model_card=corner.model_card, layer=layer.LAYER_TEMPLATE, temp=corner.temperature_C,
            netlist=net, sources="\n".join(src), ports=" ".join(nodes), subckt=cell,
            altermod=altermod(tunnelling), t_step=f"{LEAK_EDGE_S / 10:.6e}", t_stop=f"{t_stop:.9e}",
            t_max=f"{min(hold / 1000, LEAK_TMAX_S):.6e}", load=f"{LEAK_LOAD_F:g}",
            loads="\n".join(f"CLOAD_{o} n_{o} 0 {LEAK_LOAD_F:g}" for o in outs),
            out_vectors=" ".join(f"v(n_{o})" for o in outs))
        w = run(deck, net, ["i(VVDD)"] + [f"v(n_{o})" for o in outs])
        for o in outs:
            bad = _check(w, f"v(n_{o})", CELL_BOUNDS, vdd)
            if bad:
                raise IcmilError(f"{cell} leakage run, t={t_nm} nm, supply {vdd:g} V: {bad}")
        t, supply = w["scale"], -w["i(VVDD)"]
        vals = {}
        for j, st in enumerate(states):
            end = t0 + (j + 1) * hold
            m = (t >= end - LEAK_TAIL * hold) & (t <= end)
            if m.sum() < 2:
                raise IcmilError(f"{cell}: leakage run has fewer than 2 samples in state {st}")
            vals[",".join(f"{p}={b}" for p, b in zip(ins, st))] = float(
                np.trapezoid(supply[m], t[m]) / (t[m][-1] - t[m][0]))
        if prev is not None and all(abs(vals[k] - prev[k]) <= max(LEAK_CONVERGED_REL * abs(prev[k]),
                                                                   LEAK_CONVERGED_ABS_A) for k in vals):
            return vals, hold
        prev, hold = vals, hold * 2
    raise IcmilError(f"{cell} t={t_nm} nm: the leakage did not settle within {LEAK_HOLDS} holds "
                     f"(last {prev})")
