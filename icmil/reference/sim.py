"""Running ngspice for the reference: its own decks (templates/reference_*.sp), one run folder each.

Every run folder gets a `.spiceinit` with `set num_threads=1`, `set ngbehavior=hsa` and
`osdi <kit.osdi()>`; the deck includes the corner's model card and sets `.temp` and the supply
from the Icmil specification, [corners]. A run that exits non-zero, prints an error, times out or
writes no waveform raises IcmilError.
"""
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import REPO, IcmilError
from .. import kit, spec

TEMPLATE_DIR = REPO / "templates"
RUN_TIMEOUT_S = 300
MAX_WORKERS = 3            # ngspice processes at once (each single-threaded)
TMAX_S = 0.2e-12           # largest time step of every transient run
# Linear solver: ngspice's default sparse solver. KLU (`.options klu`) was measured on the same
# timing and pin-capacitance runs of NAND2xp5_ASAP7_75t_R, OR2x2_ASAP7_75t_R, INVx8_ASAP7_75t_R and
# BUFx4_ASAP7_75t_SL at TT (ngspice 45): on the plain netlists it moved no figure by more than
# 3.8e-5 relative and took the same time (17.8 s against 17.9 s); on the extracted netlists the
# BUFx4_ASAP7_75t_SL rising pin-capacitance run with its output held by a voltage source stopped
# with "Timestep too small", so the reference keeps the default solver.
T0_S = 10e-12              # the input ramp starts here, after the DC operating point at t=0


@dataclass(frozen=True)
class Env:
    corner: str
    vdd: float
    temp_c: float
    model_card: str
    osdi: str


def env_for(corner_name):
    c = spec.corner(corner_name)
    return Env(corner_name, float(c["vdd_V"]), float(c["temperature_C"]),
               str(kit.model_card(corner_name)), str(kit.osdi()))


def ngspice_exe():
    exe = shutil.which("ngspice")
    if not exe:
        raise IcmilError("ngspice not found on PATH: the reference cannot run (no result)")
    return exe


def template(name):
    p = TEMPLATE_DIR / name
    if not p.is_file():
        raise IcmilError(f"reference deck template missing: {p}")
    return p.read_text()


_ERROR_RE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|aborted|"
                       r"is not a valid .*line", re.I | re.M)   # ngspice drops such lines and goes on


def run_deck(deck_text, run_dir, outfile, timeout=RUN_TIMEOUT_S, env=None):
    """Write deck + .spiceinit into run_dir, run ngspice in batch, return the path of `outfile`."""
    exe = ngspice_exe()
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    osdi = env.osdi if env else str(kit.osdi())
    (run_dir / ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hsa\nosdi {osdi}\n")
    (run_dir / "deck.sp").write_text(deck_text)
    try:
        p = subprocess.run([exe, "-b", "deck.sp"], cwd=run_dir, capture_output=True, text=True,
                           timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise IcmilError(f"ngspice timed out after {timeout} s in {run_dir}") from e
    log = p.stdout + "\n" + p.stderr
    (run_dir / "ngspice.log").write_text(log)
    m = _ERROR_RE.search(log)
    if p.returncode != 0 or m:
        what = m.group(0).strip() if m else f"exit code {p.returncode}"
        raise IcmilError(f"ngspice failed in {run_dir}: {what}")
    out = run_dir / outfile
    if not out.is_file():
        raise IcmilError(f"ngspice wrote no {outfile} in {run_dir}")
    return out


def run_many(fn, jobs, workers=MAX_WORKERS):
    """[(job, result or IcmilError)] of fn(job) over jobs, at most `workers` at once."""
    def one(job):
        try:
            return job, fn(job)
        except IcmilError as e:
            return job, e
    with ThreadPoolExecutor(max_workers=max(1, min(workers, MAX_WORKERS))) as ex:
        return list(ex.map(one, jobs))


def pwl(v0, v1, t_start, t_ramp):
    return f"0 {v0:.9g} {t_start:.9g} {v0:.9g} {t_start + t_ramp:.9g} {v1:.9g}"


def safe_name(s):
    return re.sub(r"[^A-Za-z0-9_.-]+", "_", s)


def net(pin):
    return "p_" + pin.lower()


def instance_ports(ports):
    out = []
    for p in ports:
        u = p.upper()
        out.append("vdd_r" if u == "VDD" else "vss_r" if u == "VSS" else net(p))
    return " ".join(out)


def tran_deck(env, netlist, in_pin, v0, v1, t_ramp, side, loads, tstop, outfile):
    """Deck text of one transient run: `in_pin` ramps from v0 to v1 (full swing in t_ramp,
    starting at T0_S), `side` pins held at DC volts, `loads` {output pin: farad} to ground."""
    side_src = "\n".join(f"V_{p} {net(p)} 0 {v:.9g}" for p, v in side.items())
    load = "\n".join(f"C_{p} {net(p)} 0 {c:.9g}" for p, c in loads.items())
    vectors = [f"v({net(in_pin)})"] + [f"v({net(p)})" for p in loads] + ["i(vin)"]
    return template("reference_tran.sp").format(
        model_card=env.model_card, temp_c=f"{env.temp_c:g}", netlist=netlist.text,
        vdd=f"{env.vdd:.9g}", in_net=net(in_pin), pwl=pwl(v0, v1, T0_S, t_ramp),
        side_sources=side_src, ports=instance_ports(netlist.ports), cell=netlist.cell,
        load=load, tstep=f"{TMAX_S:.6g}", tstop=f"{tstop:.9g}", tmax=f"{TMAX_S:.6g}",
        outfile=outfile, vectors=" ".join(vectors)), vectors


def op_deck(env, netlist, combos, inputs, outputs, outfile):
    """Deck text of one DC run: one copy of the cell per input combination (tuple of 0/1 in the
    order of `inputs`), outputs unloaded. Returns (text, vectors)."""
    body, vectors = [], []
    for k, combo in enumerate(combos):
        for p, b in zip(inputs, combo):
            body.append(f"V{k}_{p} c{k}_{p.lower()} 0 {env.vdd * b:.9g}")
        nodes = []
        for p in netlist.ports:
            u = p.upper()
            nodes.append("vdd_r" if u == "VDD" else "vss_r" if u == "VSS" else f"c{k}_{p.lower()}")
        body.append(f"X{k} {' '.join(nodes)} {netlist.cell}")
        vectors += [f"v(c{k}_{p.lower()})" for p in outputs]
    return template("reference_op.sp").format(
        model_card=env.model_card, temp_c=f"{env.temp_c:g}", netlist=netlist.text,
        vdd=f"{env.vdd:.9g}", body="\n".join(body), outfile=outfile,
        vectors=" ".join(vectors)), vectors
