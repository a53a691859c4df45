"""The reference of the ferroelectric gate-layer study (Icmil specification, [ferroelectric]).

Layer: a Landau-Khalatnikov ferroelectric in series with each transistor gate, from the gate net G
of the cell (or device) to the transistor's internal gate GI ("Evaluation of Negative
Capacitance Ferroelectric Field-Effect Transistors For Low Power Circuit Applications",
Section 2, equation (1)):

    zeta*t*dP/dt + 2*alpha*t*P + 4*beta*t*P^3 = V_FE = V(G) - V(GI),   P = Q/A,

Q the charge that flowed through the layer from G into GI, A the layer's area over that one
device: A = nfin * (2*HFIN + TFIN) * L, HFIN and TFIN read from the device's `.model` in the
corner's model card, L and nfin from the transistor instance. alpha, beta (and the zeta values
of the study) are read from the specification; the thickness t is given in nm and converted to
metres here (NM_TO_M).

Circuit form of the transient runs (state-equation form, not a VCVS with a resistor; see
layer_lines): per device an integrator node p_<dev> whose voltage is P (a capacitor of zeta*t
farad to ground fed by a B current source I = V(G) - V(GI) - t*(2*alpha*P + 4*beta*P^3), so
that its voltage obeys equation (1)), and a B current source of A/(zeta*t) times the same
expression (the layer current A*dP/dt) from G into GI. Every source is at 0 V at t=0 and
every P at 0 (.ic); the supplies then ramp up.

Every run: no `.options rshunt` (a resistor on GI would charge the layer), and the devices' gate
tunnelling (model card igcmod = 1) switched off with `altermod <model> igcmod=0` before the
analysis (its current would flow through the layer and charge it).

static_device: the plain device's DC sweep (gate charge qg, channel current, cgg) composed in
Python with the layer's static equation V_G = V_GI + t*(2*alpha*P + 4*beta*P^3), P = qg/A; the
gain formula A_V = |C_fe| / (|C_fe| - C_int), C_fe = 1/(2*alpha*t) ("NCFET to Rescue Technology
Scaling: Opportunities and Challenges", Section I, equation (1)).
transfer_gap: up and down input sweeps of a cell with layers; the largest input-voltage gap at
equal output voltage. delay: propagation delays of a cell with (or without) layers.
v_match: the supply at which the device with its layer has the plain device's on-current at the
corner's nominal supply ("NCFET to Rescue Technology Scaling: Opportunities and Challenges",
Section III-B), from one ngspice run of nested .dc sweeps of the plain devices (internal gate x
supply) composed with the layer's static equation as in static_device (see v_match).
pin_cap: input pin capacitance of a cell with (or without) layers, per the Icmil specification,
[pin_capacitance] (see pin_cap).
delay also gives the supply energy per output edge and the leakage after each edge; leakage: the
supply current of every input state of a cell, one run per state (see leakage).

Runs go to folders under $ICMIL_BUILD/reference_fe when ICMIL_BUILD is set, else to a new
temporary folder; each run folder gets a `.spiceinit` with `set num_threads=1`,
`set ngbehavior=hsa` and `osdi <kit osdi>`.
"""
import dataclasses
import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .. import REPO, IcmilError
from .. import spec
from . import kitloc, kitread, measure

TEMPLATE_DIR = REPO / "templates"
NM_TO_M = 1e-9                 # the thickness argument is in nm
RUN_TIMEOUT_S = 1800           # a safety net only; every run's length is set by counts below

# Device of static_device: one fin, l=20n, as the study's device-level figures.
DEVICE_MODEL = {"n": "nmos_rvt", "p": "pmos_rvt"}
DEVICE_L = "20n"
DEVICE_NFIN = 1
STATIC_MARGIN_V = 0.5          # the DC sweep of V_GI runs from -margin to VDD + margin
STATIC_POINTS = 1701           # 1 mV steps over that range at TT

# Transient runs. tau_ref = zeta * t * C_REF is an upper bound of the layer's time constant
# zeta*t*C_int/(1 - C_int/|C_fe|) away from a fold: the plain one-fin devices' largest
# dqg/dV_GI / A over |Vgs| = -0.5 V .. VDD + 0.5 V at TT was 0.046 F/m^2 (n) and 0.044 F/m^2 (p).
C_REF_F_PER_M2 = 0.1
SETTLE_TAUS = 50               # settle and wait times: this many tau_ref, at least the floors below
SUPPLY_RAMP_S = 100e-12        # the supplies (and side inputs) ramp from 0 V over this time
SETTLE_MIN_S = 1e-9            # transfer_gap: least settle time before the sweep and at its top
DELAY_SETTLE_MIN_S = 300e-12   # delay: least settle time after the supply ramp
DELAY_WAIT_MIN_S = 1e-9        # delay: least time from an input edge's start to the next edge/end
LOAD_SETTLE_S_PER_F = 2e5      # delay: settle and wait at least 0.2 ns per fF of load
TRANSFER_STEPS_PER_RAMP = 10000
DELAY_STEPS = 20000            # the largest time step of a delay run is its length / this count
TRANSFER_LEVELS = 801          # output levels (10 % .. 90 % of VDD) at which the gap is taken
# Integration: Gear with trtol=1 (truncation-error control 7 times tighter than ngspice's default
# trtol=7). Measured (ngspice 45, TT, INVx1_ASAP7_75t_R, zeta = 1e-3 Ohm*m, up/down sweeps with
# 10000 steps per ramp): with the trapezoidal rule the run jumped at the switching point to a
# state with an internal gate at 40 V and the output at 73 V (2 nm, 10 us ramps: trtol 7 and 1,
# and trtol 7 with the largest step cut to 0.3 ns; 3 nm, 1 us ramps: trtol 1); Gear with trtol=1
# ran every case of plain/2/3 nm x 0.1/1/10 us ramps. Against the trapezoidal rule where both ran:
# transfer gaps 1.7872 against 1.7914 mV (2 nm, 100 ns; 1.7950 with 40000 steps per ramp),
# 5.9132 against 5.9061 mV (3 nm), the plain cell's 0.1805 mV alike; delays (slew 40 ps,
# 1.44 fF) equal to 0.001 ps plain and at zeta = 1e-3, 737.18 against 737.29 ps at 2 nm,
# zeta = 10. Gear too jumped once in a scan of INVx1, BUFx2 and NAND2xp5 (A and B) over
# 0.5 .. 7 nm at 100 and 200 ns ramps: INVx1, 7 nm, 200 ns (output at 403 V); the rerun with a
# tenth of the step (below) gave 28.45 mV (28.74 mV at 100 ns).
OPTIONS = "reltol=1e-4 method=gear trtol=1"
# A cell run whose waveforms leave these bounds is no solution of the circuit (see OPTIONS); it is
# run once more with a tenth of the largest time step, then an error.
OUT_BOUND_FRAC = 0.5           # output within -0.5 .. 1.5 x VDD
GI_BOUND_FRAC = 2.0            # internal gates within -2 .. 3 x VDD
P_BOUND_PR = 2.0               # |P| below twice the remanent polarisation sqrt(-alpha/(2*beta))


# ---- inputs -------------------------------------------------------------------------------------
def _number(x, what):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise IcmilError(f"{what} {x!r} is not a finite number")
    return float(x)


def _positive(x, what):
    v = _number(x, what)
    if not v > 0:
        raise IcmilError(f"{what} {x!r} is not > 0")
    return v


def thickness_m(t_nm):
    """The layer thickness in metres from the caller's nm; IcmilError unless > 0."""
    return _positive(t_nm, "ferroelectric thickness t_nm (nm)") * NM_TO_M


def landau():
    """(alpha in m/F, beta in m^5/F/C^2) of the Icmil specification, [ferroelectric]."""
    fe = spec.load().get("ferroelectric") or {}
    try:
        a = _number(fe["alpha_m_per_F"], "Icmil specification, [ferroelectric] alpha_m_per_F")
        b = _number(fe["beta_m5_per_F_per_C2"],
                    "Icmil specification, [ferroelectric] beta_m5_per_F_per_C2")
    except KeyError as e:
        raise IcmilError(f"Icmil specification, [ferroelectric]: no {e.args[0]}") from None
    return a, b


def c_fe(t_nm):
    """C_fe = 1/(2*alpha*t) in F/m^2 ("NCFET to Rescue Technology Scaling: Opportunities and
    Challenges", Section I, equation (1)); negative for the specification's alpha."""
    a, _ = landau()
    return 1.0 / (2.0 * a * thickness_m(t_nm))


# ---- model card and layer area ------------------------------------------------------------------
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15, "a": 1e-18}
_NUM_RE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix (20n -> 2e-8, 3.2e-008, 1meg)."""
    m = _NUM_RE.match(str(text).strip())
    if not m:
        raise IcmilError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


@lru_cache(maxsize=16)
def _model_cards(path):
    """{model name (lower case): {parameter (lower case): text}} of every .model in the file:
    a `.model NAME TYPE key = value ...` line, its `+` continuation lines, `*` comment lines
    between them skipped."""
    models, cur = {}, None
    for raw in Path(path).read_text().splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.lower().startswith(".model"):
            toks = s.split()
            if len(toks) < 3:
                raise IcmilError(f"{path}: .model line without name or type: {s!r}")
            cur = {}
            models[toks[1].lower()] = cur
            rest = " ".join(toks[3:])
        elif s.startswith("+") and cur is not None:
            rest = s[1:]
        else:
            cur = None
            continue
        for k, v in re.findall(r"([A-Za-z_]\w*)\s*=\s*([^\s=]+)", rest):
            cur[k.lower()] = v
    return models


def model_params(model, corner="TT"):
    """{parameter: text} of `model` in the corner's model card."""
    card = str(kitloc.model_card(corner))
    models = _model_cards(card)
    if model.lower() not in models:
        raise IcmilError(f"model {model!r} not found in the model card {card}")
    return models[model.lower()]


def fin_geometry(model, corner="TT"):
    """(HFIN, TFIN) in metres from the model card's .model of `model`."""
    p = model_params(model, corner)
    try:
        return spice_number(p["hfin"]), spice_number(p["tfin"])
    except KeyError as e:
        raise IcmilError(f"model {model!r}: no {e.args[0]} in the model card") from None


def layer_area(model, l, nfin, corner="TT"):
    """A = nfin * (2*HFIN + TFIN) * L in m^2; l as in the instance (20n or metres), nfin a count."""
    hfin, tfin = fin_geometry(model, corner)
    l_m = spice_number(l) if isinstance(l, str) else _positive(l, "gate length")
    n = spice_number(nfin) if isinstance(nfin, str) else _positive(nfin, "nfin")
    if not (l_m > 0 and n > 0):
        raise IcmilError(f"gate length {l!r} or nfin {nfin!r} is not > 0")
    return n * (2.0 * hfin + tfin) * l_m


# ---- ngspice ------------------------------------------------------------------------------------
@dataclass(frozen=True)
class _Env:
    corner: str
    vdd: float
    temp_c: float
    model_card: str
    osdi: str


def _env(corner):
    c = kitloc.corner(corner)
    return _Env(corner, c.vdd, c.temp_c, str(c.model_card), str(kitloc.osdi()))


def _template(name):
    p = TEMPLATE_DIR / name
    if not p.is_file():
        raise IcmilError(f"reference deck template missing: {p}")
    return p.read_text()


def _run_base():
    b = os.environ.get("ICMIL_BUILD")
    if b:
        base = Path(b) / "reference_fe"
        base.mkdir(parents=True, exist_ok=True)
        return base
    return None


_ERROR_RE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|aborted|"
                       r"singular matrix|is not a valid .*line|unknown parameter|no such vector|"
                       r"could not find", re.I | re.M)


def run_deck(deck, tag, vectors, scale="time"):
    """Write deck + .spiceinit into a new run folder, run ngspice in batch, return the written
    columns (read_columns) and the folder. Errors of any kind raise IcmilError."""
    exe = shutil.which("ngspice")
    if not exe:
        raise IcmilError("ngspice not found on PATH: the reference cannot run")
    prefix = "ref_fe_" + re.sub(r"[^A-Za-z0-9_.-]+", "_", tag) + "_"
    run_dir = Path(tempfile.mkdtemp(prefix=prefix, dir=_run_base()))
    (run_dir / ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hsa\nosdi {kitloc.osdi()}\n")
    (run_dir / "deck.sp").write_text(deck)
    try:
        p = subprocess.run([exe, "-b", "deck.sp"], cwd=run_dir, capture_output=True, text=True,
                           timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired as e:
        raise IcmilError(f"ngspice timed out after {RUN_TIMEOUT_S} s in {run_dir}") from e
    log = p.stdout + "\n" + p.stderr
    (run_dir / "ngspice.log").write_text(log)
    m = _ERROR_RE.search(log)
    if p.returncode != 0 or m:
        what = m.group(0).strip() if m else f"exit code {p.returncode}"
        raise IcmilError(f"ngspice failed in {run_dir}: {what}")
    out = run_dir / "out.txt"
    if not out.is_file():
        raise IcmilError(f"ngspice wrote no out.txt in {run_dir}")
    return read_columns(out, vectors, scale), run_dir


def read_columns(path, names, scale="time"):
    """{'time': array, name: array} of a wrdata file (wr_singlescale, wr_vecnames) whose header
    is the scale and then `names` (scale None: any scale name). Transient files: a row whose
    time is not above the previous row's is dropped (measured, ngspice 45: after an input
    breakpoint it wrote several time points less than 1e-21 s apart, equal at the 12 digits
    written, their values equal to 1e-9 relative)."""
    try:
        with open(path) as f:
            head = f.readline().split()
            rows = [line.split() for line in f if line.strip()]
    except OSError as e:
        raise IcmilError(f"reference waveform file not readable: {path}: {e}") from e
    want = [h.lower() for h in ["time"] + list(names)]
    got = [h.lower() for h in head]
    if scale is None and got:
        got[0] = "time"
    if got != want:
        raise IcmilError(f"reference waveform file {path}: header {head} is not {want}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as e:
        raise IcmilError(f"reference waveform file {path}: a value does not parse ({e})") from e
    if data.ndim != 2 or data.shape[1] != len(want) or len(data) < 3:
        raise IcmilError(f"reference waveform file {path}: {len(rows)} rows, or rows of "
                         f"unequal length")
    if not np.all(np.isfinite(data)):
        raise IcmilError(f"reference waveform file {path}: non-finite values")
    if scale:
        t = data[:, 0]
        data = data[np.concatenate(([True], t[1:] > np.maximum.accumulate(t)[:-1]))]
    return {w: data[:, k] for k, w in enumerate(["time"] + list(names))}


def _pwl(points):
    return " ".join(f"{t:.12g} {v:.12g}" for t, v in points)


# ---- static composition -------------------------------------------------------------------------
def compose(vgi, qg, area, t_nm):
    """V_G = V_GI + t*(2*alpha*P + 4*beta*P^3), P = qg/area: the gate voltage in front of the
    layer at which the layer is in its static state (dP/dt = 0) with the device at V_GI."""
    a, b = landau()
    t = thickness_m(t_nm)
    area = _positive(area, "layer area (m^2)")
    p = np.asarray(qg, float) / area
    return np.asarray(vgi, float) + t * (2.0 * a * p + 4.0 * b * p ** 3)


def fold_of(vg):
    """(fold, width, clipped): fold is True when vg (over increasing V_GI) is not monotonic
    increasing; width is the largest drop of vg after a higher earlier value (the local maximum
    minus the local minimum of a single fold), 0 without a fold; clipped is True when that maximum
    or minimum lies at an end of the curve (the fold reaches past the sweep: width is a lower
    bound)."""
    vg = np.asarray(vg, float)
    if not np.any(np.diff(vg) <= 0):
        return False, 0.0, False
    runmax = np.maximum.accumulate(vg)
    drop = runmax - vg
    j = int(np.argmax(drop))
    i = int(np.argmax(vg[:j + 1]))
    return True, float(drop[j]), i == 0 or j == len(vg) - 1


@dataclass
class StaticDevice:
    """Static composition of one device with its layer. Voltages in gate-to-source magnitude
    terms (|Vgs|; for the p device VDD - V(gate)); charge q the gate charge in the same sign
    convention (for the p device -qg); ids the channel current magnitude (A)."""
    kind: str
    t_nm: float
    corner: str
    vdd: float
    area: float                  # m^2
    vgi: np.ndarray              # |Vgs| at the internal gate, increasing
    q: np.ndarray                # C
    ids: np.ndarray              # A
    vg: np.ndarray               # |Vgs| in front of the layer
    c_int: np.ndarray            # (dq/dV_GI)/A, F/m^2
    fold: bool
    fold_width_V: float          # V_G at the fold's local max minus at its local min; 0 without
    fold_clipped: bool           # the fold reaches past the sweep: fold_width_V is a lower bound
    c_fe: float                  # 1/(2*alpha*t), F/m^2
    cgg: np.ndarray = None       # the device's own cgg (F) where the sweep saved it
    run_dir: Path = None

    def at(self, vg, branch="up"):
        """At gate voltage vg (|Vgs|, V): the solved V_GI, Id, the simulated-static gain
        dV_GI/dV_G, C_int (F/m^2) and the formula gain |C_fe|/(|C_fe| - C_int). branch 'up':
        the lowest V_GI solution (the state reached from below), 'down': the highest."""
        vg = _number(vg, "gate voltage")
        if branch not in ("up", "down"):
            raise IcmilError(f"branch {branch!r} is not 'up' or 'down'")
        d = self.vg - vg
        idx = np.nonzero((d[:-1] <= 0) & (d[1:] >= 0) | (d[:-1] >= 0) & (d[1:] <= 0))[0]
        if len(idx) == 0:
            raise IcmilError(f"gate voltage {vg} V lies outside the composed range "
                             f"[{self.vg.min():.4g}, {self.vg.max():.4g}] V of the sweep")
        k = int(idx[0] if branch == "up" else idx[-1])
        den = d[k] - d[k + 1]
        f = 0.5 if den == 0 else d[k] / den
        vgi = float(self.vgi[k] + f * (self.vgi[k + 1] - self.vgi[k]))
        dvg = np.gradient(self.vg, self.vgi)
        slope = float(np.interp(vgi, self.vgi, dvg))
        cint = float(np.interp(vgi, self.vgi, self.c_int))
        pos = self.ids > 0
        ids = float(np.exp(np.interp(vgi, self.vgi[pos], np.log(self.ids[pos])))) if pos.sum() > 1 \
            else float(np.interp(vgi, self.vgi, self.ids))
        cf = abs(self.c_fe)
        return {"vg": vg, "vgi": vgi, "ids": ids, "gain_sim": 1.0 / slope, "c_int": cint,
                "gain_formula": cf / (cf - cint)}


def static_from_curve(kind, t_nm, vgi, q, ids, area, vdd, corner="TT", cgg=None, run_dir=None):
    """StaticDevice of a device curve (|Vgs| at the internal gate increasing, gate charge q in
    the same sign convention, current magnitude ids) with a layer of t_nm over `area`."""
    vgi = np.asarray(vgi, float)
    q = np.asarray(q, float)
    if vgi.ndim != 1 or len(vgi) < 3 or q.shape != vgi.shape or np.any(np.diff(vgi) <= 0):
        raise IcmilError("static curve: V_GI must increase over at least 3 points, q alike")
    vg = compose(vgi, q, area, t_nm)
    fold, width, clipped = fold_of(vg)
    return StaticDevice(kind, float(t_nm), corner, float(vdd), float(area), vgi, q,
                        np.asarray(ids, float), vg, np.gradient(q, vgi) / area, fold, width,
                        clipped, c_fe(t_nm), None if cgg is None else np.asarray(cgg, float),
                        run_dir)


def static_device(kind, t_nm, corner="TT", points=STATIC_POINTS, margin_V=STATIC_MARGIN_V):
    """One device (kind 'n': nmos_rvt, source = bulk = 0, drain = VDD; 'p': pmos_rvt, source =
    bulk = VDD, drain = 0; one fin, l=20n) with a layer of t_nm: one ngspice .dc sweep of the
    plain device's gate (-margin .. VDD + margin in |Vgs|), qg, ids and cgg saved, composed with
    the layer's static equation (see compose). Returns a StaticDevice."""
    if kind not in DEVICE_MODEL:
        raise IcmilError(f"device kind {kind!r} is not 'n' or 'p'")
    thickness_m(t_nm)
    if isinstance(points, bool) or not isinstance(points, int) or points < 11:
        raise IcmilError(f"sweep points {points!r} is not an integer >= 11")
    margin = _positive(margin_V, "sweep margin (V)")
    env = _env(corner)
    model = DEVICE_MODEL[kind]
    area = layer_area(model, DEVICE_L, DEVICE_NFIN, corner)
    lo, hi = -margin, env.vdd + margin
    step = (hi - lo) / (points - 1)
    vectors = ["v(gi)", "@n1[qg]", "@n1[ids]", "@n1[cgg]"]
    vd, vs = (env.vdd, 0.0) if kind == "n" else (0.0, env.vdd)
    if kind == "p":                                   # the gate sweeps VDD - |Vgs|
        lo, hi = env.vdd - hi, env.vdd - lo
    deck = _template("reference_fe_device.sp").format(
        model_card=env.model_card, temp_c=f"{env.temp_c:g}", vd=f"{vd:.9g}", vs=f"{vs:.9g}",
        model=model, l=DEVICE_L, nfin=DEVICE_NFIN, vectors=" ".join(vectors),
        v_lo=f"{lo:.9g}", v_hi=f"{hi:.9g}", v_step=f"{step:.9g}", outfile="out.txt")
    data, run_dir = run_deck(deck, f"static_{kind}_{corner}", vectors, scale=None)
    v = data["v(gi)"]
    if len(v) != points:
        raise IcmilError(f"static sweep in {run_dir}: {len(v)} points written, {points} asked")
    if kind == "n":
        x, q, ids = v, data["@n1[qg]"], data["@n1[ids]"]
    else:
        x, q, ids = vs - v, -data["@n1[qg]"], -data["@n1[ids]"]
    order = np.argsort(x)
    return static_from_curve(kind, t_nm, x[order], q[order], ids[order], area, env.vdd, corner,
                             data["@n1[cgg]"][order], run_dir)


# ---- cells with layers --------------------------------------------------------------------------
def _check_zeta(zeta):
    return _positive(zeta, "ferroelectric damping zeta (Ohm*m)")


def layer_lines(tag, g, gi, p, area, t_nm, zeta):
    """SPICE lines of one layer from node g to node gi over `area` (m^2), its state P on node p:
    a capacitor of zeta*t farad from p to ground fed by a B current source
    I = V(g,gi) - t*(2*alpha*P + 4*beta*P^3), so that zeta*t*dP/dt = V_FE - t*(2*alpha*P +
    4*beta*P^3); and a B current source of A/(zeta*t) times the same expression (= A*dP/dt)
    from g into gi.
    The same equation with a 1 F capacitor fed by I/(zeta*t) was tried first and dropped:
    measured (ngspice 45, INVx1_ASAP7_75t_R with 3 nm layers, zeta = 1e-3 Ohm*m, input ramps of
    1 us) it jumped at the switching point to P = 1.8 C/m^2 and an output of -1162 V (matrix
    entries of 1/(zeta*t) = 3e11 S beside the transistors'); the form here ran the same case
    with the output ending each sweep within 1 uV of its rail."""
    a, b = landau()
    t = thickness_m(t_nm)
    zt = t * _check_zeta(zeta)
    area = _positive(area, "layer area (m^2)")
    k1, k3 = 2.0 * a * t, 4.0 * b * t
    drive = f"(V({g},{gi}) - ({k1:.12g})*V({p}) - ({k3:.12g})*V({p})*V({p})*V({p}))"
    return [f"* A = {area:.6g} m^2, t = {t:.6g} m, zeta = {zeta:.6g} Ohm*m",
            f"CP_{tag} {p} 0 {zt:.12g}",
            f"BP_{tag} 0 {p} I = {drive}",
            f"BQ_{tag} {g} {gi} I = ({area / zt:.12g}) * {drive}"]


def check_nfin_scale(nfin_scale):
    """The n-fin scale factor s as a float; IcmilError unless a finite number > 0."""
    return _positive(nfin_scale, "n-fin scale factor nfin_scale")


def device_kind(model):
    """'n' or 'p' of a transistor from its model name as the netlist writes it (nmos_rvt ->
    'n', pmos_rvt -> 'p': the first letter, as switch_level reads it); IcmilError otherwise."""
    k = str(model).strip().lower()[:1]
    if k not in ("n", "p"):
        raise IcmilError(f"model {model!r} is neither an n nor a p device")
    return k


def scaled_nfin(nfin, nfin_scale):
    """floor(s * nfin + 0.5), at least 1: the fin count of an n device scaled by s
    ("NCFET to Rescue Technology Scaling: Opportunities and Challenges", Section IV: the n
    devices' fins scaled per cell). nfin as the netlist writes it (text or number)."""
    s = check_nfin_scale(nfin_scale)
    n = spice_number(nfin) if isinstance(nfin, str) else _positive(nfin, "nfin")
    if not (n > 0 and float(n).is_integer()):
        raise IcmilError(f"nfin {nfin!r} is not a positive whole number")
    return max(1, int(math.floor(s * n + 0.5)))


def _device_params(model, params, nfin_scale):
    """The instance parameters of one device with its fins scaled: n devices (device_kind) get
    nfin = scaled_nfin(nfin, s); p devices, and n devices whose count does not change, keep the
    parameters as read. w is not written to the deck at all (the kit's BSIM-CMG OSDI model
    rejects it; the device's width is its fin count), so there is no w to scale."""
    if device_kind(model) != "n":
        return dict(params)
    n = scaled_nfin(params["nfin"], nfin_scale)
    if n == spice_number(params["nfin"]):
        return dict(params)
    return dict(params, nfin=str(n))


def _cell_text(net, t_nm, zeta, top, corner, nfin_scale=1.0):
    """Lines of the flattened cell: the plain netlist's transistors at top level (ports mapped by
    `top` {port: node}, internal nets renamed c_<net>), each with its own layer in front of its gate
    when t_nm is given; and the integrator nodes (for .ic). nfin_scale s: every n device's nfin
    becomes floor(s*nfin + 0.5), at least 1 (_device_params), and its layer's area follows the
    new count; p devices as read."""
    check_nfin_scale(nfin_scale)

    def node(n):
        return top[n] if n in top else "c_" + n.lower()
    lines, pnodes = [], []
    for name, d, g, s, bb, model, params in net.devices:
        dev = name.lower()
        params = _device_params(model, params, nfin_scale)
        kept = " ".join(f"{k}={v}" for k, v in params.items() if k != "w")
        if t_nm is None:
            gi = node(g)
        else:
            gi, p = "gi_" + dev, "p_" + dev
            area = layer_area(model, params["l"], params["nfin"], corner)
            lines.append(f"* layer of {name}")
            lines += layer_lines(dev, node(g), gi, p, area, t_nm, zeta)
            pnodes.append(p)
        lines.append(f"{name}_x {node(d)} {gi} {node(s)} {node(bb)} {model} {kept}")
    return "\n".join(lines), pnodes


def _cell_run(env, net, t_nm, zeta, top, sources, load, vin, vout, tstop, tmax, tag, extra=(),
              nfin_scale=1.0):
    """Run the cell deck; check the waveforms against the bounds above (output, every internal
    gate, every P); out of bounds, or ngspice stopped with "Timestep too small": once more with
    tmax/10, then IcmilError. Returns (data, dir). Measured (the full study's gate, 2026-12-17):
    NAND2xp5_ASAP7_75t_R pin B at 3 nm (25.6 us ramps) and 5 nm (3.2 us), zeta = 1e-3, stopped
    with "Timestep too small" at the first step. extra: further vectors written (after vin and
    vout), e.g. a source current i(v_a). nfin_scale: the n devices' fin scale (_cell_text)."""
    why, run_dir = None, None
    for step in (tmax, tmax / 10):
        deck, gis, pnodes = _cell_deck(env, net, t_nm, zeta, top, sources, load,
                                       [vin, vout, *extra], tstop, step, nfin_scale)
        vectors = [vin, vout, *extra] + [f"v({n})" for n in gis + pnodes]
        try:
            data, run_dir = run_deck(deck, tag, vectors, scale="time")
        except IcmilError as e:
            if "timestep too small" not in str(e).lower():
                raise
            why = str(e)
            continue
        why = _out_of_bounds(env, data, vout, gis, pnodes)
        if why is None:
            return data, run_dir
        (run_dir / "out_of_bounds.txt").write_text(why + "\n")
    raise IcmilError(f"{tag}: the waveforms leave the bounds of a solution ({why}) with the "
                     f"largest time step {tmax:.4g} s and {tmax / 10:.4g} s (last run: {run_dir})")


def _out_of_bounds(env, data, vout, gis, pnodes):
    bad = []
    v = data[vout]
    if v.min() < -OUT_BOUND_FRAC * env.vdd or v.max() > (1 + OUT_BOUND_FRAC) * env.vdd:
        bad.append(f"{vout} {v.min():.4g} .. {v.max():.4g} V")
    for n in gis:
        v = data[f"v({n})"]
        if v.min() < -GI_BOUND_FRAC * env.vdd or v.max() > (1 + GI_BOUND_FRAC) * env.vdd:
            bad.append(f"v({n}) {v.min():.4g} .. {v.max():.4g} V")
    if pnodes:
        a, b = landau()
        pr = math.sqrt(-a / (2 * b)) if a < 0 < b else math.inf
        for n in pnodes:
            v = data[f"v({n})"]
            if np.abs(v).max() > P_BOUND_PR * pr:
                bad.append(f"P = v({n}) reaches {np.abs(v).max():.4g} C/m^2")
    return "; ".join(bad) or None


def _cell_deck(env, net, t_nm, zeta, top, sources, load, vectors, tstop, tmax, nfin_scale=1.0):
    """(deck text, internal gate nodes, P nodes); the deck saves `vectors` and those nodes."""
    cell, pnodes = _cell_text(net, t_nm, zeta, top, env.corner, nfin_scale)
    gis = ["gi_" + p[2:] for p in pnodes]
    vectors = list(vectors) + [f"v({n})" for n in gis + pnodes]
    models = sorted({m for _, _, _, _, _, m, _ in net.devices})
    return _template("reference_fe_cell.sp").format(
        model_card=env.model_card, temp_c=f"{env.temp_c:g}", options=OPTIONS,
        vdd_pwl=_pwl([(0, 0), (SUPPLY_RAMP_S, env.vdd)]), sources="\n".join(sources), cell=cell,
        load=load, ic=(".ic " + " ".join(f"v({p})=0" for p in pnodes)) if pnodes else "",
        altermod="\n".join(f"altermod {m} igcmod=0" for m in models), vectors=" ".join(vectors),
        tstep=f"{tmax:.6g}", tstop=f"{tstop:.9g}", tmax=f"{tmax:.6g}", outfile="out.txt"), \
        gis, pnodes


def _cell_setup(cell, pin, side, out):
    net = kitread.read_cell(cell, "plain")
    inputs, outputs = kitread.port_roles(cell)
    if pin not in inputs:
        raise IcmilError(f"{cell}: {pin!r} is not an input pin (inputs: {', '.join(inputs)})")
    out = out or outputs[0]
    if out not in outputs:
        raise IcmilError(f"{cell}: {out!r} is not an output pin (outputs: {', '.join(outputs)})")
    top = {p: ("vdd" if p.upper() == "VDD" else "vss" if p.upper() == "VSS" else "n_" + p.lower())
           for p in net.ports}
    side = dict(side or {})
    for p in side:
        if p not in inputs or p == pin:
            raise IcmilError(f"{cell}: side input {p!r} is not another input pin")
    return net, inputs, out, top, side


def _tau_ref(t_nm, zeta):
    if t_nm is None:
        return 0.0
    return _check_zeta(zeta) * thickness_m(t_nm) * C_REF_F_PER_M2


def _side_sources(env, inputs, pin, side, top):
    """Other inputs: the given volts (default VDD), reached with the supply ramp."""
    src = []
    for p in inputs:
        if p == pin:
            continue
        v = _number(side.get(p, env.vdd), f"side input {p} voltage")
        src.append(f"V_{p.lower()} {top[p]} 0 PWL({_pwl([(0, 0), (SUPPLY_RAMP_S, v)])})")
    return src


@dataclass
class TransferGap:
    cell: str
    pin: str
    out: str
    t_nm: float                  # None: the plain cell
    zeta: float
    ramp_s: float
    gap_V: float                 # largest |Vin_up - Vin_down| at equal output, 10 % .. 90 % VDD
    level_V: float               # the output level where it occurs
    levels: np.ndarray
    gaps: np.ndarray             # Vin_up - Vin_down per level (signed)
    vin_up: np.ndarray
    vout_up: np.ndarray
    vin_down: np.ndarray
    vout_down: np.ndarray
    run_dir: Path = None


def _vin_at_levels(t, vin, vout, levels, what):
    """Input voltage at the first time the output crosses each level (in its direction)."""
    rising = vout[-1] > vout[0]
    res = np.empty(len(levels))
    for k, lv in enumerate(levels):
        c = measure.crossings(t, vout, lv, rising)
        if len(c) == 0:
            raise IcmilError(f"{what}: the output never crosses {lv:.6g} V")
        res[k] = np.interp(c[0], t, vin)
    return res


def transfer_gap(cell, pin, t_nm, zeta, ramp_s, side=None, corner="TT", out=None,
                 steps_per_ramp=TRANSFER_STEPS_PER_RAMP):
    """Input `pin` of the cell (plain netlist, one layer per transistor) swept 0 -> VDD -> 0 with
    linear ramps of ramp_s each, after the supplies ramped up and a settle time (also held at the
    top); other inputs at VDD unless `side` {pin: V} says otherwise; t_nm None: the plain cell
    (zeta not used). Returns a TransferGap: the largest input-voltage gap at equal output voltage
    over output levels 10 % .. 90 % of VDD."""
    if t_nm is not None:
        thickness_m(t_nm)
        _check_zeta(zeta)
    ramp = _positive(ramp_s, "ramp time ramp_s (s)")
    if isinstance(steps_per_ramp, bool) or not isinstance(steps_per_ramp, int) \
            or steps_per_ramp < 100:
        raise IcmilError(f"steps_per_ramp {steps_per_ramp!r} is not an integer >= 100")
    env = _env(corner)
    net, inputs, out, top, side = _cell_setup(cell, pin, side, out)
    settle = max(SETTLE_MIN_S, SETTLE_TAUS * _tau_ref(t_nm, zeta))
    t1 = SUPPLY_RAMP_S + settle                       # up ramp starts
    t2 = t1 + ramp                                    # top reached
    t3 = t2 + settle                                  # down ramp starts
    t4 = t3 + ramp
    sources = _side_sources(env, inputs, pin, side, top)
    wave = _pwl([(0, 0), (t1, 0), (t2, env.vdd), (t3, env.vdd), (t4, 0)])
    sources.append(f"V_{pin.lower()} {top[pin]} 0 PWL({wave})")
    vin, vout = f"v({top[pin]})", f"v({top[out]})"
    tmax = ramp / steps_per_ramp
    data, run_dir = _cell_run(env, net, t_nm, zeta, top, sources, "", vin, vout, t4, tmax,
                              f"transfer_{cell}_{pin}_{t_nm}nm")
    t = data["time"]
    up = (t >= t1) & (t <= t2)
    dn = (t >= t3) & (t <= t4)
    levels = np.linspace(0.1 * env.vdd, 0.9 * env.vdd, TRANSFER_LEVELS)
    for sel, what in ((up, "up sweep"), (dn, "down sweep")):
        swing = abs(data[vout][sel][-1] - data[vout][sel][0])
        if swing < 0.8 * env.vdd:
            raise IcmilError(f"{cell} {pin} {what} in {run_dir}: the output swings {swing:.4g} V "
                             f"only (side inputs {side or 'at VDD'})")
    vu = _vin_at_levels(t[up], data[vin][up], data[vout][up], levels, f"{cell} up sweep")
    vd = _vin_at_levels(t[dn], data[vin][dn], data[vout][dn], levels, f"{cell} down sweep")
    gaps = vu - vd
    k = int(np.argmax(np.abs(gaps)))
    return TransferGap(cell, pin, out, None if t_nm is None else float(t_nm),
                       None if t_nm is None else float(zeta), ramp, float(abs(gaps[k])),
                       float(levels[k]), levels, gaps, data[vin][up], data[vout][up],
                       data[vin][dn], data[vout][dn], run_dir)


@dataclass
class Delay:
    cell: str
    pin: str
    out: str
    t_nm: float                  # None: the plain cell
    zeta: float
    slew_s: float
    load_F: float
    rise_s: float                # output rising: input 50 % to output 50 %
    fall_s: float                # output falling
    input_for_rise: str          # 'rise' or 'fall': the input edge that makes the output rise
    run_dir: Path = None
    vdd: float = None            # the supply (V) of the run
    rise_transition_s: float = None  # output rising: its last 10 % to its last 90 % crossing
    fall_transition_s: float = None  # output falling: its last 90 % to its last 10 % crossing
    nfin_scale: float = 1.0      # the n devices' fin scale of the run (see _cell_text)
    # supply energy per OUTPUT edge (J) and the supply current after it (A): see delay and
    # _edge_energy; None where not computed
    energy_rise_J: float = None
    energy_fall_J: float = None
    leak_after_rise_A: float = None  # mean supply current over the last ENERGY_TAIL_FRAC of the
    leak_after_fall_A: float = None  # window of the output rise / fall
    window_rise_s: float = None      # the window of each output edge: its input edge's start to
    window_fall_s: float = None      # the next input edge's start (or the run's end)
    # the energy the side-input sources deliver over the same windows, reckoned as the supply's
    # (their voltage times their charge, less their own current at the window's end times the
    # window): not part of the supply energy above; written so that a caller can see what the cell
    # draws through inputs held high (a circuit that ties such inputs to its supply counts it)
    side_energy_rise_J: float = None
    side_energy_fall_J: float = None


# Supply energy of delay (per output edge) and the leakage after each edge. The supply source of
# the cell deck is VVDD (templates/reference_fe_cell.sp); ngspice's i(vvdd) is the current into
# its + node through the source, so the current the supply delivers to the cell is -i(vvdd).
SUPPLY_CURRENT = "i(vvdd)"
ENERGY_TAIL_FRAC = 0.1         # the leakage after an edge: the mean over this last part of its window

# Output transitions of delay: between the output's crossings of these fractions of the supply
# (the kit's Liberty header: slew_lower/upper_threshold 10 % / 90 %, slew_derate_from_library 1).
SLEW_LOWER_FRAC = 0.1
SLEW_UPPER_FRAC = 0.9


def _transition(t, v, lo, hi, rising, what):
    """Output transition time of one edge's window: the LAST crossing of each threshold in the
    output's direction (rising: lo then hi; falling: hi then lo), so that a bump of the output
    coupled from a fast input edge before the transition is not taken as its start."""
    first, second = (lo, hi) if rising else (hi, lo)
    c1 = measure.crossings(t, v, first, rising)
    c2 = measure.crossings(t, v, second, rising)
    if len(c1) == 0 or len(c2) == 0:
        raise IcmilError(f"{what}: the output does not cross {first:.4g} V and {second:.4g} V "
                         f"{'upward' if rising else 'downward'}")
    a, b = float(c1[-1]), float(c2[-1])
    if not b > a:
        raise IcmilError(f"{what}: the output's last crossing of {second:.4g} V ({b:.6g} s) is not "
                         f"after its last crossing of {first:.4g} V ({a:.6g} s)")
    return b - a


def delay(cell, pin, t_nm, zeta, slew_ps, load_fF, corner="TT", side=None, out=None, vdd=None,
          nfin_scale=1.0):
    """Rise and fall propagation delay (input 50 % to output 50 %) of the cell with a layer of
    t_nm in front of every gate (t_nm None: the plain cell), input a linear ramp with 10-90 % time
    slew_ps (full ramp slew/0.8), output loaded with load_fF to ground, other inputs at VDD
    (unless `side`, in volts). One run: supplies ramp up, settle, input rises, wait, input falls,
    wait; settle and wait scale with zeta*t (SETTLE_TAUS * tau_ref), the largest time step is the
    run's length / DELAY_STEPS. vdd: the supply in volts (None: the corner's nominal supply;
    temperature and model card from the corner in either case), used for the supply source, the
    input swing, the default side-input level, the 50 % thresholds, the settled-rail check and
    the waveform bounds. nfin_scale s: every n device's nfin becomes floor(s*nfin + 0.5), at
    least 1, its layer's area following (_cell_text); p devices as read. Also the output
    transitions (rise_transition_s, fall_transition_s): the time between the output's crossings
    of SLEW_LOWER_FRAC and SLEW_UPPER_FRAC of vdd, the last crossing of each in the output's
    direction within that edge's window (_transition). Returns a Delay (seconds).

    Energy (energy_rise_J, energy_fall_J, per OUTPUT edge): vdd times the charge the supply source
    VVDD delivers from the start of the input edge that makes that output edge to the end of its
    window (the next input edge's start, or the run's end), less the leakage after the edge (the
    mean supply current over the window's last ENERGY_TAIL_FRAC: leak_after_rise_A,
    leak_after_fall_A) times the window's length (_edge_energy). The side inputs have sources of
    their own, so their current is not the supply's; the energy those sources deliver over the
    same windows is side_energy_rise_J / side_energy_fall_J. Measured (ngspice 45, TT,
    NAND2xp5_ASAP7_75t_R pin A, B at 0.7 V, plain, 0.7 V, slew 320 ps, load 0.36 fF) at the least
    wait DELAY_WAIT_MIN_S of 1 ns and 4 ns (windows 1.4 and 4.4 ns): energy of the output rise
    0.43334 and 0.43539 fJ (0.0021 fJ, 0.47 %; the supply current after the rise was still falling,
    1.84 and 0.47 nA at the windows' ends, against 0.046 nA of the state's settled leakage), of the
    fall 0.058696 and 0.058701 fJ; the side input B's source delivered -0.0691 fJ on the output rise
    and +0.0692 fJ on the fall (its gate's coupling to the switching nodes)."""
    nfin_scale = check_nfin_scale(nfin_scale)
    if vdd is not None:
        vdd = _positive(vdd, "supply vdd (V)")
    if t_nm is not None:
        thickness_m(t_nm)
        _check_zeta(zeta)
    slew = _positive(slew_ps, "input slew slew_ps (ps)") * 1e-12
    load = _number(load_fF, "output load load_fF (fF)") * 1e-15
    if load < 0:
        raise IcmilError(f"output load {load_fF!r} fF is negative")
    env = _env(corner)
    if vdd is not None:
        env = dataclasses.replace(env, vdd=vdd)
    net, inputs, out, top, side = _cell_setup(cell, pin, side, out)
    full = slew / 0.8
    tau = _tau_ref(t_nm, zeta)
    # the output's own settling through the cell into its load: LOAD_SETTLE_S_PER_F per farad
    # (measured: NAND2xp5 with 23.04 fF, the kit's largest index_2, was 0.62 V of 0.70 V after the
    # 300 ps settle floor, so every run at that load failed its rail check)
    load_settle = LOAD_SETTLE_S_PER_F * load_fF * 1e-15
    settle = max(DELAY_SETTLE_MIN_S, SETTLE_TAUS * tau, load_settle)
    wait = max(DELAY_WAIT_MIN_S, SETTLE_TAUS * tau, load_settle) + full
    e1 = SUPPLY_RAMP_S + settle
    e2 = e1 + wait
    tstop = e2 + wait
    sources = _side_sources(env, inputs, pin, side, top)
    wave = _pwl([(0, 0), (e1, 0), (e1 + full, env.vdd), (e2, env.vdd), (e2 + full, 0)])
    sources.append(f"V_{pin.lower()} {top[pin]} 0 PWL({wave})")
    vin, vout = f"v({top[pin]})", f"v({top[out]})"
    load_line = f"CLOAD {top[out]} 0 {load:.9g}" if load > 0 else ""
    tmax = tstop / DELAY_STEPS
    # side inputs away from 0 V: their sources' currents too (side_energy_*_J, not the supply's)
    side_v = {p: _number(side.get(p, env.vdd), f"side input {p} voltage") for p in inputs if p != pin}
    side_i = {p: f"i(v_{p.lower()})" for p, v in side_v.items() if v != 0}
    data, run_dir = _cell_run(env, net, t_nm, zeta, top, sources, load_line, vin, vout, tstop,
                              tmax, f"delay_{cell}_{pin}_{t_nm}nm",
                              extra=[SUPPLY_CURRENT, *side_i.values()], nfin_scale=nfin_scale)
    t, vo = data["time"], data[vout]
    supply = -data[SUPPLY_CURRENT]
    half = 0.5 * env.vdd
    res, power = {}, {}
    for e, nxt, in_edge in ((e1, e2, "rise"), (e2, tstop, "fall")):
        v0 = float(np.interp(e, t, vo))
        if not (v0 < 0.05 * env.vdd or v0 > 0.95 * env.vdd):
            raise IcmilError(f"{cell} {pin} in {run_dir}: output at {v0:.4g} V when the input "
                             f"{in_edge} starts: not settled at a rail")
        out_rising = v0 < half
        sel = (t >= e) & (t <= nxt)
        c = measure.crossings(t[sel], vo[sel], half, out_rising)
        if len(c) == 0:
            raise IcmilError(f"{cell} {pin} in {run_dir}: the output does not cross 50 % after the "
                             f"input {in_edge} within {nxt - e:.4g} s")
        tr = _transition(t[sel], vo[sel], SLEW_LOWER_FRAC * env.vdd, SLEW_UPPER_FRAC * env.vdd,
                         out_rising, f"{cell} {pin} in {run_dir}, input {in_edge}")
        res["rise" if out_rising else "fall"] = (float(c[0] - (e + 0.5 * full)), in_edge, tr)
        t_end = min(nxt, float(t[-1]))
        power["rise" if out_rising else "fall"] = _edge_energy(t, supply, env.vdd, e, t_end) + (
            sum(_edge_energy(t, -data[i], side_v[p], e, t_end)[0] for p, i in side_i.items()),)
    if set(res) != {"rise", "fall"}:
        raise IcmilError(f"{cell} {pin}: both input edges moved the output the same way")
    return Delay(cell, pin, out, None if t_nm is None else float(t_nm),
                 None if t_nm is None else float(zeta), slew, load, res["rise"][0],
                 res["fall"][0], res["rise"][1], run_dir, env.vdd, res["rise"][2],
                 res["fall"][2], nfin_scale,
                 energy_rise_J=power["rise"][0], energy_fall_J=power["fall"][0],
                 leak_after_rise_A=power["rise"][1], leak_after_fall_A=power["fall"][1],
                 window_rise_s=power["rise"][2], window_fall_s=power["fall"][2],
                 side_energy_rise_J=power["rise"][3], side_energy_fall_J=power["fall"][3])


def _edge_energy(t, supply, vdd, t0, t1):
    """(energy J, leakage A, window s) of one output edge whose window is [t0, t1] (its input
    edge's start to the next input edge's start or the run's end): the leakage after the edge is
    the mean supply current over the window's last ENERGY_TAIL_FRAC; the energy is vdd times
    (the supply's charge over the window less that leakage times the window's length)."""
    w = t1 - t0
    ta = t1 - ENERGY_TAIL_FRAC * w
    leak = measure.integrate(t, supply, ta, t1) / (t1 - ta)
    q = measure.integrate(t, supply, t0, t1)
    return float(vdd * (q - leak * w)), float(leak), float(w)


# ---- V_match: I_ON matching of one device type ------------------------------------------------
# "NCFET to Rescue Technology Scaling: Opportunities and Challenges", Section III-B: the supply at
# which the device with its layer carries the plain device's on-current at nominal VDD, the
# on-current taken at |Vgs| = |Vds| = supply. Static method: one ngspice run of nested .dc sweeps
# of the plain one-fin devices (inner: |V_GI| at the internal gate; outer: the supply, which is
# |Vds|), both types in one circuit; per supply V the sweep of V_GI is composed with the layer
# (compose) and solved for V_G = V (the lowest V_GI solution), I_ON(V) = ids there. The plain
# sweep does not depend on the thickness, so it is run once per corner (cached) and composed for
# every thickness in Python.
VMATCH_V_LO = 0.30             # the supply grid reaches down to (at least) this
VMATCH_STEP_V = 0.005          # supply grid step, anchored at the corner's VDD
VMATCH_ABOVE_STEPS = 2         # grid points above VDD (a V_match at VDD stays inside the grid)
VMATCH_VGI_LO = -0.2           # the internal-gate sweep (|Vgs|) runs from here ...
VMATCH_VGI_ABOVE_V = 0.5       # ... to the grid's top supply + this
VMATCH_VGI_STEP = 0.001
# Measured (ngspice 45, TT, n and p at 0.5 and 2 nm): against a 1 mV supply grid with 0.5 mV V_GI
# steps, this grid's V_match differed by less than 0.5 uV (2 mV V_GI steps: less than 2 uV); the
# run (both types, 81 + 2 supplies x 1411 points) took 6 s. I_ON with the layer at V = VDD equals
# static_device's at V_G = VDD (its own deck) within 5e-6 relative.


def _vmatch_deck(env, s_lo, s_hi):
    """Deck of the nested .dc sweep: node g = |V_GI| (VGI), node s = the supply V (VSUP). n device:
    drain s, gate g, source = bulk = 0. p device: source = bulk = s, drain 0, gate V(s) - V(g) (an
    ideal VCVS), so that its |Vgs| = V(g) and |Vds| = V(s). Gate tunnelling off (igcmod=0) as in
    static_device."""
    vectors = ["v(g)", "v(s)", "@nn[qg]", "@nn[ids]", "@np[qg]", "@np[ids]"]
    n_model, p_model = DEVICE_MODEL["n"], DEVICE_MODEL["p"]
    lines = [
        "* Icmil reference (icmil.reference.fe.v_match): plain one-fin devices, nested DC sweep of",
        "* the internal gate |Vgs| (inner) and the supply |Vds| (outer); qg and ids written.",
        f'.include "{env.model_card}"',
        f".temp {env.temp_c:g}",
        f"VSUP s 0 {s_hi:.9g}",
        "VGI g 0 0",
        f"NN s g 0 0 {n_model} l={DEVICE_L} nfin={DEVICE_NFIN}",
        "EGP gp 0 s g 1",
        f"NP 0 gp s s {p_model} l={DEVICE_L} nfin={DEVICE_NFIN}",
        ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        f"altermod {n_model} igcmod=0", f"altermod {p_model} igcmod=0",
        "save " + " ".join(vectors),
        f"dc VGI {VMATCH_VGI_LO:.9g} {s_hi + VMATCH_VGI_ABOVE_V:.9g} {VMATCH_VGI_STEP:.9g} "
        f"VSUP {s_lo:.9g} {s_hi:.9g} {VMATCH_STEP_V:.9g}",
        "wrdata out.txt " + " ".join(vectors), "quit", ".endc", ".end", ""]
    return "\n".join(lines), vectors


@lru_cache(maxsize=4)
def _vmatch_sweep(corner):
    """The plain devices' nested sweep of the corner: (supplies (ns,), vgi (nv,), {kind: (q, ids)}
    each (ns, nv) in |Vgs| terms as static_device (p: -qg, -ids), run folder)."""
    env = _env(corner)
    n_below = int(math.floor((env.vdd - VMATCH_V_LO) / VMATCH_STEP_V + 1e-9))
    s_lo = env.vdd - n_below * VMATCH_STEP_V
    s_hi = env.vdd + VMATCH_ABOVE_STEPS * VMATCH_STEP_V
    ns = n_below + VMATCH_ABOVE_STEPS + 1
    nv = int(round((s_hi + VMATCH_VGI_ABOVE_V - VMATCH_VGI_LO) / VMATCH_VGI_STEP)) + 1
    deck, vectors = _vmatch_deck(env, s_lo, s_hi)
    data, run_dir = run_deck(deck, f"vmatch_{corner}", vectors, scale=None)
    if len(data["v(g)"]) != ns * nv:
        raise IcmilError(f"V_match sweep in {run_dir}: {len(data['v(g)'])} points written, "
                         f"{ns} x {nv} asked")
    vg = data["v(g)"].reshape(ns, nv)
    vs = data["v(s)"].reshape(ns, nv)
    supplies, vgi = vs[:, 0], vg[0]
    if np.any(np.abs(vs - supplies[:, None]) > 1e-9) or np.any(np.abs(vg - vgi[None, :]) > 1e-9) \
            or np.any(np.diff(vgi) <= 0) or np.any(np.diff(supplies) <= 0):
        raise IcmilError(f"V_match sweep in {run_dir}: the written points are not the nested grid")
    if np.min(np.abs(supplies - env.vdd)) > 1e-9:
        raise IcmilError(f"V_match sweep in {run_dir}: VDD {env.vdd} V is not a grid supply")
    curves = {"n": (data["@nn[qg]"].reshape(ns, nv), data["@nn[ids]"].reshape(ns, nv)),
              "p": (-data["@np[qg]"].reshape(ns, nv), -data["@np[ids]"].reshape(ns, nv))}
    return supplies, vgi, curves, run_dir


def _lowest_solution(x, y, target):
    """(x, index k) at the first crossing of y = target over increasing x (linear between
    samples); None when y never reaches target."""
    d = np.asarray(y, float) - target
    idx = np.nonzero((d[:-1] <= 0) & (d[1:] >= 0) | (d[:-1] >= 0) & (d[1:] <= 0))[0]
    if len(idx) == 0:
        return None
    k = int(idx[0])
    den = d[k] - d[k + 1]
    f = 0.5 if den == 0 else d[k] / den
    return float(x[k] + f * (x[k + 1] - x[k])), k


def _log_interp(x, xs, ys):
    """ys (positive currents) at x, interpolated linearly in log(ys)."""
    return float(np.exp(np.interp(x, xs, np.log(ys))))


@dataclass
class VMatch:
    """I_ON matching of one device type with its layer (see v_match). Currents in A (magnitude),
    voltages in V (magnitude)."""
    kind: str
    t_nm: float
    corner: str
    vdd: float                   # the corner's nominal supply
    v_match: float               # I_ON(v_match) = i_on_plain
    i_on_plain: float            # plain device at |Vgs| = |Vds| = VDD
    supplies: np.ndarray         # the supply grid V
    i_on: np.ndarray             # with the layer: at |V_G| = |Vds| = V (V in supplies)
    i_on_plain_v: np.ndarray     # the plain device at |Vgs| = |Vds| = V
    vgi_on: np.ndarray           # the solved internal gate |V_GI| at |V_G| = V
    fold: bool                   # the composed V_G(V_GI) folds at some grid supply
    run_dir: Path = None
    _spline: object = dataclasses.field(default=None, repr=False)

    def i_on_at(self, v):
        """I_ON (A) of this type with its layer at supply v (|V_G| = |Vds| = v): a cubic spline
        of log(I_ON) over the supply grid; IcmilError outside the grid."""
        v = _number(v, "supply voltage")
        if not self.supplies[0] <= v <= self.supplies[-1]:
            raise IcmilError(f"supply {v} V lies outside the V_match grid "
                             f"[{self.supplies[0]:.4g}, {self.supplies[-1]:.4g}] V")
        return float(np.exp(self._spline(v)))


def v_match(kind, t_nm, corner="TT"):
    """V_match of device type `kind` ('n': nmos_rvt, 'p': pmos_rvt; one fin, l=20n; n: source =
    bulk = 0, p: source = bulk = supply) with a layer of t_nm (nm): the supply V at which its
    on-current (|V_G| = |Vds| = V, V_G in front of the layer) equals the plain device's at
    |Vgs| = |Vds| = the corner's VDD. Per grid supply V (VMATCH_STEP_V steps from VDD down to
    VMATCH_V_LO, and VMATCH_ABOVE_STEPS above VDD): the plain sweep at |Vds| = V composed with
    the layer (compose), solved for V_G = V at its lowest V_GI, I_ON(V) = ids there (linear in
    log(ids)); V_match: the root of a cubic spline of log(I_ON) over the grid at
    log(i_on_plain). Returns a VMatch (i_on_at(v) reads I_ON of this type at any grid v)."""
    if kind not in DEVICE_MODEL:
        raise IcmilError(f"device kind {kind!r} is not 'n' or 'p'")
    thickness_m(t_nm)
    env = _env(corner)
    supplies, vgi, curves, run_dir = _vmatch_sweep(corner)
    q, ids = curves[kind]
    area = layer_area(DEVICE_MODEL[kind], DEVICE_L, DEVICE_NFIN, corner)
    vg = compose(vgi[None, :], q, area, t_nm)
    i_on, vgi_on, i_plain, fold = [], [], [], False
    for k, v in enumerate(supplies):
        if np.any(ids[k] <= 0):
            raise IcmilError(f"V_match sweep in {run_dir}: {kind} current not positive at "
                             f"supply {v:.4g} V")
        fold = fold or fold_of(vg[k])[0]
        if vg[k][0] >= v:
            raise IcmilError(f"{kind} device, {t_nm} nm: V_G at the sweep's lowest V_GI "
                             f"({vgi[0]:.4g} V) is already {vg[k][0]:.4g} V >= {v:.4g} V")
        sol = _lowest_solution(vgi, vg[k], v)
        if sol is None:
            raise IcmilError(f"{kind} device, {t_nm} nm: V_G never reaches {v:.4g} V over V_GI "
                             f"{vgi[0]:.4g} .. {vgi[-1]:.4g} V (run {run_dir})")
        vgi_on.append(sol[0])
        i_on.append(_log_interp(sol[0], vgi, ids[k]))
        i_plain.append(_log_interp(v, vgi, ids[k]))
    i_on, vgi_on, i_plain = np.array(i_on), np.array(vgi_on), np.array(i_plain)
    k_vdd = int(np.argmin(np.abs(supplies - env.vdd)))
    i_on_plain = float(i_plain[k_vdd])
    if np.any(np.diff(i_on) <= 0):
        raise IcmilError(f"{kind} device, {t_nm} nm: I_ON does not rise with the supply")
    spline = CubicSpline(supplies, np.log(i_on))
    roots = [float(r) for r in spline.solve(math.log(i_on_plain), extrapolate=False)
             if supplies[0] <= r <= supplies[-1]]
    if len(roots) != 1:
        raise IcmilError(f"{kind} device, {t_nm} nm: I_ON reaches the plain device's "
                         f"{i_on_plain:.4g} A at {len(roots)} supplies in "
                         f"[{supplies[0]:.4g}, {supplies[-1]:.4g}] V (one expected)")
    return VMatch(kind, float(t_nm), corner, env.vdd, roots[0], i_on_plain, supplies, i_on,
                  i_plain, vgi_on, bool(fold), run_dir, spline)


# ---- pin capacitance with layers ----------------------------------------------------------------
# Icmil specification, [pin_capacitance]: |integral of the input source current| between the
# input's crossings of the lower and upper slew thresholds, divided by that swing. The kit's
# Liberty thresholds are 10 % and 90 % with slew_derate_from_library 1, so the input's full ramp
# is slew / 0.8.
PIN_CAP_LOWER_FRAC = 0.1
PIN_CAP_UPPER_FRAC = 0.9
PIN_CAP_SETTLE_MIN_S = 1e-6    # least settle time after the supply ramp (see pin_cap)
PIN_CAP_EDGE_SEGMENTS = 50     # the input ramp written as this many collinear PWL segments
PIN_CAP_TAIL_S = 10e-12        # the run goes on this long after the input ramp ends
START_TOL_FRAC = 0.05          # a loaded output starts within 5 % of VDD of its logic level


def switch_level(net, values):
    """{node: 0/1} of the plain netlist at the inputs `values` {port: 0/1}: switch-level
    evaluation (an nMOS conducts with its gate at 1, a pMOS at 0; a node joined by conducting
    devices to VDD is 1, to VSS 0), repeated until no node changes (multi-stage cells). A node
    joined to both is an IcmilError; nodes joined to neither are left out."""
    def find(parent, a):
        parent.setdefault(a, a)
        while parent[a] != a:
            a = parent[a]
        return a

    polarity = {}
    for name, d, g, s, b, model, params in net.devices:
        if model.lower()[:1] not in ("n", "p"):
            raise IcmilError(f"{net.cell}: device {name} model {model!r} is neither n nor p")
        polarity[name] = 1 if model.lower().startswith("n") else 0    # gate level turning it on
    known = {"VDD": 1, "VSS": 0}
    known.update({p: int(v) for p, v in values.items()})
    fixed = set(known)
    for _ in range(len(net.devices) + 2):
        parent = {}
        for name, d, g, s, b, model, params in net.devices:
            rd, rs = find(parent, d), find(parent, s)
            if known.get(g) == polarity[name] and rd != rs:
                parent[rd] = rs
        level = {}
        for node in parent:
            if node in fixed:
                r = find(parent, node)
                if level.get(r, known[node]) != known[node]:
                    raise IcmilError(f"{net.cell}: inputs {values}: conducting path between "
                                     f"nodes at 0 and 1 (through {node})")
                level[r] = known[node]
        new = dict(known)
        for node in parent:
            if node not in fixed and find(parent, node) in level:
                new[node] = level[find(parent, node)]
        if new == known:
            return known
        known = new
    raise IcmilError(f"{net.cell}: inputs {values}: switch-level evaluation does not settle")


@dataclass
class PinCap:
    cell: str
    pin: str
    edge: str                    # 'rise' or 'fall' of the input
    side: dict                   # {other input: 0/1}
    t_nm: float                  # None: the plain cell
    zeta: float
    vdd: float
    slew_s: float
    load_F: float                # on every output (0 when held)
    held: bool
    switching: bool              # some output changes its logic level with the edge
    cap_fF: float
    charge_C: float              # the integral of the input source current (signed)
    run_dir: Path = None


def pin_cap(cell, pin, side, edge, t_nm, zeta, vdd, slew_ps, load_fF, held=False, corner="TT",
            detail=False, nfin_scale=1.0):
    """Pin capacitance (fF) of input `pin` of the cell (plain netlist, one layer in front of every
    transistor's gate; t_nm None: the plain cell, zeta not used) on the input edge `edge`
    ('rise'/'fall'), other inputs at the logic levels `side` {pin: 0/1} (every other input named),
    supply `vdd` (V, in place of the corner's nominal one; temperature and model card from the
    corner), input a linear ramp with 10-90 % time slew_ps (full ramp slew / 0.8), every output
    loaded with load_fF, or (held=True) driven instead by an ideal source at its starting logic
    level (switch_level). One run: every source at 0 V at t = 0, the supplies, side inputs, held
    outputs and the input at its starting level ramp up over SUPPLY_RAMP_S, the cell and its
    layers settle (max(PIN_CAP_SETTLE_MIN_S, SETTLE_TAUS * zeta*t*C_REF)), then the edge, and
    PIN_CAP_TAIL_S after it. The value: |integral of the input source current| between the
    input's crossings of 10 % and 90 % of vdd, / (0.8 * vdd). Returns the value in fF, or a
    PinCap with detail=True. nfin_scale s: every n device's nfin becomes floor(s*nfin + 0.5), at
    least 1, its layer's area following (_cell_text); p devices as read.

    Settle time: the specification starts each edge from the DC operating point of its initial
    state; a run that starts at 0 V reaches it only once the internal nodes that leakage alone
    drives have settled. Measured (ngspice 45, TT, plain cells, slew 40 ps, against
    icmil.reference.cell, which starts from the DC operating point): with 300 ps of settling,
    NAND2xp5_ASAP7_75t_R A rise with B=1 (the node between the nMOS, passed high through the
    B device) read 2.4 % low and OR2x2_ASAP7_75t_R A fall with B=0 2.4 % low; 1 ns 1.8 %, 3 ns
    1.2 %, 10 ns 0.6 %, 30 ns 0.2 %, 100 ns 0.01 %, but NAND2 A rise with B=0 (the node between
    two off nMOS) still 0.2 % low at 100 ns; with 1 us and 10 us every one of INVx1 A rise,
    NAND2 A rise (B=0, B=1) and OR2x2 A fall (B=0, B=1) within 0.07 % (the 2 nm values, zeta
    1e-3, moved by 0.002 % between 1 and 10 us).
    Time step: the largest step is the run's length / DELAY_STEPS (50 ps over 1 us); the input
    ramp is written as PIN_CAP_EDGE_SEGMENTS collinear PWL segments, whose breakpoints make
    ngspice step at most a tenth of a segment after each. Measured (NAND2 A rise B=1 plain and
    OR2x2 A rise B=0 at 2 nm, 100 ns settle): 1, 10, 25, 50, 100 segments gave 0.28168,
    0.28150, 0.28111, 0.28106, 0.28106 fF and 0.30258, 0.30252, 0.30246, 0.30246, 0.30245 fF;
    the same runs with the largest step cut to 0.2 ps (ramp / 250): 0.28108 and 0.30246 fF."""
    if t_nm is not None:
        thickness_m(t_nm)
        _check_zeta(zeta)
    nfin_scale = check_nfin_scale(nfin_scale)
    if edge not in ("rise", "fall"):
        raise IcmilError(f"input edge {edge!r} is not 'rise' or 'fall'")
    if not isinstance(held, bool):
        raise IcmilError(f"held {held!r} is not True or False")
    vdd = _positive(vdd, "supply vdd (V)")
    slew = _positive(slew_ps, "input slew slew_ps (ps)") * 1e-12
    load = _number(load_fF, "output load load_fF (fF)") * 1e-15
    if load < 0:
        raise IcmilError(f"output load {load_fF!r} fF is negative")
    env = dataclasses.replace(_env(corner), vdd=vdd)
    net, inputs, _, top, side = _cell_setup(cell, pin, side, None)
    outputs = kitread.port_roles(cell)[1]
    others = [p for p in inputs if p != pin]
    if set(side) != set(others):
        raise IcmilError(f"{cell}: side state {side} does not name every other input of {pin} "
                         f"({', '.join(others) or 'none'})")
    for p, b in side.items():
        if isinstance(b, bool) or b not in (0, 1):
            raise IcmilError(f"{cell}: side input {p} = {b!r} is not 0 or 1")
    rising = edge == "rise"
    start = switch_level(net, dict(side, **{pin: 0 if rising else 1}))
    end = switch_level(net, dict(side, **{pin: 1 if rising else 0}))
    for o in outputs:
        if o not in start or o not in end:
            raise IcmilError(f"{cell}: output {o} has no logic level with {pin} "
                             f"{'0' if o not in start else '1'} and side inputs {side}")
    switching = any(start[o] != end[o] for o in outputs)
    v0, v1 = (0.0, vdd) if rising else (vdd, 0.0)
    full = slew / (PIN_CAP_UPPER_FRAC - PIN_CAP_LOWER_FRAC)
    settle = max(PIN_CAP_SETTLE_MIN_S, SETTLE_TAUS * _tau_ref(t_nm, zeta))
    e1 = SUPPLY_RAMP_S + settle
    e2 = e1 + full
    tstop = e2 + PIN_CAP_TAIL_S
    sources = _side_sources(env, inputs, pin, {p: vdd * b for p, b in side.items()}, top)
    src = f"V_{pin.lower()}"
    nseg = PIN_CAP_EDGE_SEGMENTS
    edge_pts = [(e1 + full * k / nseg, v0 + (v1 - v0) * k / nseg) for k in range(nseg + 1)]
    sources.append(f"{src} {top[pin]} 0 PWL("
                   f"{_pwl([(0, 0), (SUPPLY_RAMP_S, v0)] + edge_pts)})")
    if held:
        for o in outputs:
            sources.append(f"VHOLD_{o.lower()} {top[o]} 0 PWL("
                           f"{_pwl([(0, 0), (SUPPLY_RAMP_S, vdd * start[o])])})")
        load_lines = ""
    else:
        load_lines = "\n".join(f"CLOAD_{o.lower()} {top[o]} 0 {load:.9g}" for o in outputs
                               if load > 0)
    vin, vout = f"v({top[pin]})", f"v({top[outputs[0]]})"
    extra = [f"v({top[o]})" for o in outputs[1:]] + [f"i({src})"]
    tmax = tstop / DELAY_STEPS
    tag = f"pincap_{cell}_{pin}_{edge}_{t_nm}nm"
    data, run_dir = _cell_run(env, net, t_nm, zeta, top, sources, load_lines, vin, vout, tstop,
                              tmax, tag, extra=extra, nfin_scale=nfin_scale)
    t = data["time"]
    what = f"{cell} {pin} {edge} side {side} ({run_dir})"
    if not held:
        for o in outputs:
            v = float(np.interp(e1, t, data[f"v({top[o]})"]))
            if abs(v - vdd * start[o]) > START_TOL_FRAC * vdd:
                raise IcmilError(f"{what}: output {o} at {v:.4g} V when the edge starts, not at "
                                 f"its logic level {vdd * start[o]:.4g} V")
    vi = data[vin]
    ta = measure.edge_time(t, vi, PIN_CAP_LOWER_FRAC * vdd, rising, what + " lower threshold")
    tb = measure.edge_time(t, vi, PIN_CAP_UPPER_FRAC * vdd, rising, what + " upper threshold")
    q = measure.integrate(t, data[f"i({src})"], min(ta, tb), max(ta, tb))
    cap_f = abs(q) / ((PIN_CAP_UPPER_FRAC - PIN_CAP_LOWER_FRAC) * vdd)
    if not detail:
        return cap_f * 1e15
    return PinCap(cell, pin, edge, dict(side), None if t_nm is None else float(t_nm),
                  None if t_nm is None else float(zeta), vdd, slew, 0.0 if held else load, held,
                  switching, cap_f * 1e15, q, run_dir)


# ---- leakage: the supply current of each input state -------------------------------------------
# One run per input state: every source at 0 V at t = 0, the supply and the inputs (at the state's
# levels) ramp up over SUPPLY_RAMP_S, then nothing moves; every output carries LEAK_LOAD_FF. The
# leakage at a settle time S (from the end of the ramps) is the mean supply current over
# [S - LEAK_TAIL_FRAC * S, S]; S doubles from LEAK_SETTLE0_S until the value moves by less than
# LEAK_REL or LEAK_ABS_A, all settle times read from one run of the longest
# (LEAK_SETTLE0_S * 2**LEAK_DOUBLINGS): a state held constant is the same circuit whatever its
# length, so a longer run holds each shorter one's waveform. Measured (ngspice 45, TT,
# NAND2xp5_ASAP7_75t_R at 0.7 V plain and at 0.6596 V with 2 nm layers, zeta 1e-3, s = 1 and 1.5):
# A=1 states settled at 20 ns, A=0,B=1 at 320 ns, A=0,B=0 (the node between the two off n devices)
# at 640 ns; with `gmin=1e-15 abstol=1e-15` added to OPTIONS every state moved by less than 0.8 %
# (0.19 pA) of the values with ngspice's defaults.
LEAK_LOAD_FF = 1.0
LEAK_SETTLE0_S = 10e-9
LEAK_DOUBLINGS = 8             # settle times 10 ns x 1, 2, 4, ..., 256 (2.56 us)
LEAK_REL = 0.01
LEAK_ABS_A = 1e-12
LEAK_TAIL_FRAC = 0.1


def state_text(inputs, bits):
    """'A=0,B=1': the state's text in the cell's input order."""
    return ",".join(f"{p}={int(b)}" for p, b in zip(inputs, bits))


def leakage(cell, t_nm, zeta, vdd, nfin_scale=1.0, corner="TT", detail=False):
    """Supply current (A) of the cell (plain netlist, a layer of t_nm in front of every gate; t_nm
    None: the plain cell, zeta not used; n fins scaled by nfin_scale as in delay) in every input
    state at supply vdd (V; temperature and model card from the corner), every output loaded with
    LEAK_LOAD_FF: {state text 'A=0,B=1' (inputs in kitread.port_roles order, states in binary
    order, the first input the most significant): amps}. One run per state (see the constants
    above); IcmilError when no doubling of the settle time within the run moves the value by less
    than LEAK_REL or LEAK_ABS_A. detail=True: {state: (amps, settle s, run folder)}."""
    if t_nm is not None:
        thickness_m(t_nm)
        _check_zeta(zeta)
    nfin_scale = check_nfin_scale(nfin_scale)
    vdd = _positive(vdd, "supply vdd (V)")
    env = dataclasses.replace(_env(corner), vdd=vdd)
    net = kitread.read_cell(cell, "plain")
    inputs, outputs = kitread.port_roles(cell)
    top = {p: ("vdd" if p.upper() == "VDD" else "vss" if p.upper() == "VSS" else "n_" + p.lower())
           for p in net.ports}
    s0 = max(LEAK_SETTLE0_S, SETTLE_TAUS * _tau_ref(t_nm, zeta))
    settles = [s0 * 2 ** k for k in range(LEAK_DOUBLINGS + 1)]
    tstop = SUPPLY_RAMP_S + settles[-1]
    tmax = tstop / DELAY_STEPS
    loads = "\n".join(f"CLOAD_{o.lower()} {top[o]} 0 {LEAK_LOAD_FF * 1e-15:.9g}" for o in outputs)
    vin, vout = f"v({top[inputs[0]]})", f"v({top[outputs[0]]})"
    out = {}
    for k in range(2 ** len(inputs)):
        bits = [(k >> (len(inputs) - 1 - j)) & 1 for j in range(len(inputs))]
        state = state_text(inputs, bits)
        sources = _side_sources(env, inputs, None, {p: vdd * b for p, b in zip(inputs, bits)}, top)
        data, run_dir = _cell_run(env, net, t_nm, zeta, top, sources, loads, vin, vout, tstop,
                                  tmax, f"leak_{cell}_{t_nm}nm_{state}", extra=[SUPPLY_CURRENT],
                                  nfin_scale=nfin_scale)
        t, supply = data["time"], -data[SUPPLY_CURRENT]
        vals = []
        for s in settles:
            end = min(SUPPLY_RAMP_S + s, float(t[-1]))
            a = end - LEAK_TAIL_FRAC * s
            vals.append(measure.integrate(t, supply, a, end) / (end - a))
        hit = next((j for j in range(1, len(vals))
                    if abs(vals[j] - vals[j - 1]) <= max(LEAK_REL * abs(vals[j - 1]), LEAK_ABS_A)),
                   None)
        if hit is None:
            raise IcmilError(f"{cell} state {state}, t={t_nm} nm, vdd {vdd:g} V: the leakage did not "
                             f"settle within {settles[-1]:.4g} s (values at each doubling: "
                             + ", ".join(f"{v:.4g}" for v in vals) + f" A; run {run_dir})")
        out[state] = (float(vals[hit]), settles[hit], run_dir)
    return out if detail else {k: v[0] for k, v in out.items()}
