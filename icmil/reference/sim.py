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
_STOPPED_RE = re.compile(r"^\s*tran simulation interrupted\s*$", re.I | re.M)
_OP_FAILED_RE = re.compile(r"transient op failed|operating point could not be simulated|"
                           r"timestep too small", re.I)
_OPTIONS_RE = re.compile(r"^(\.options\b[^\n]*)$", re.I | re.M)


# When ngspice's operating point (or its first time steps) fails, the same deck is run again with
# another linear solver or a looser Newton voltage tolerance (the options below added to its
# .options line, in this order), in the same run folder; every attempt's log is kept
# (ngspice_<n>.log), and solver.txt names the options of the run whose results are read. None of
# them changes the circuit: KLU is another exact direct solver (against the default sparse solver
# it moved no figure of the four issue-5 cells by more than 3.8e-5 relative, see above); vntol
# (default 1 uV) is the absolute voltage step below which a Newton iteration counts as converged.
# A larger rshunt conductance is no such option: it sets the DC level of nodes that no transistor
# drives. Measured (ngspice 45, TT, FAx1_ASAP7_75t_R plain, A falling from A=B=CI=1, where every
# input-driven pMOS is off): the pin capacitance was 1.069, 1.048, 1.021 fF with rshunt 1e9, 1e10,
# 3e10 ohm and 0.9854 to 0.9861 fF with rshunt 1e12, 1e13 or none (vntol=3e-5, or klu and
# vntol=3e-5, or reltol=1e-3), so the reference keeps rshunt=1e12.
# Measured (ngspice 45, TT, the 1e-5 ohm resistors shorted by icmil.reference.cell.
# short_tiny_resistors): pin-capacitance runs of every sensitising state of the nine cells,
# extracted (172 runs): the default solver failed the operating point in 6 (FAx1_ASAP7_75t_R, all
# inputs high at the start), each of which ran with klu. The unseen and pin-capacitance gates on
# the product's libraries of 2026-12-17 (runs of FAx1 only, besides 2 DC runs of NAND2 at FF):
# TT plain, 15 of 724 runs with vntol=1e-5 (all inputs high at the start); TT extracted, 18 of
# 724 with klu; FF plain, 18 of 520 with klu, 12 with klu vntol=3e-5, 29 with vntol=1e-5, 3 with
# vntol=1e-4; FF extracted, 12 of 520 with klu vntol=3e-5, 47 with vntol=1e-5, 3 with vntol=1e-4;
# SS: every run as written. FF, plain, FAx1 falling from A=B=CI=1 with its outputs loaded: every
# option up to "klu vntol=3e-5" failed; vntol=1e-4 (0.013 % of VDD) gave 1.2173 fF, as did the
# default reltol=1e-3. An operating point that ngspice accepts but that is none (check_start)
# counts as a failed one.
RETRY_OPTIONS = ("klu", "vntol=1e-5", "klu vntol=1e-5", "vntol=3e-5", "klu vntol=3e-5", "vntol=1e-4",
                 "klu vntol=1e-4")


def run_deck(deck_text, run_dir, outfile, timeout=RUN_TIMEOUT_S, env=None, stop_expected=False,
             validate=None):
    """Write deck + .spiceinit into run_dir, run ngspice in batch, return the path of `outfile`.

    stop_expected: the deck sets a `stop when` breakpoint (tran_deck with stop=...), so the
    line "tran simulation interrupted" that ngspice prints when it is reached is no error.
    validate: a function of the written file that raises IcmilError when the operating point the
    run started from is not one (see check_start); such a run counts as one whose operating point
    failed. A run whose operating point fails is run again with RETRY_OPTIONS (see there)."""
    run_dir = Path(run_dir)
    texts = [deck_text]
    m = _OPTIONS_RE.search(deck_text)
    if m:
        for extra in RETRY_OPTIONS:
            texts.append(_OPTIONS_RE.sub(lambda mm: _with_options(mm.group(1), extra), deck_text,
                                         count=1))
    logs, why = [], None
    for n, text in enumerate(texts):
        try:
            out = _run_once(text, run_dir, outfile, timeout, env, stop_expected)
            if validate is not None:
                try:
                    validate(out)
                except IcmilError as e:
                    raise _OpFailed(f"ngspice in {run_dir}: {e}") from None
        except _OpFailed as e:
            logs.append((run_dir / "ngspice.log").read_text() + f"\n* icmil.reference: {e}\n")
            why = e
            continue
        for k, log in enumerate(logs):
            (run_dir / f"ngspice_{k}.log").write_text(log)
        (run_dir / "solver.txt").write_text(
            (_OPTIONS_RE.search(text).group(1) if m else "(no .options line)") + "\n")
        return out
    for k, log in enumerate(logs):
        (run_dir / f"ngspice_{k}.log").write_text(log)
    tried = "; ".join(["as written"] + list(RETRY_OPTIONS[:len(texts) - 1]))
    raise IcmilError(f"{why} (options tried: {tried})")


def _with_options(line, extra):
    """The .options line with each key=value of `extra` replacing that key, others appended."""
    for tok in extra.split():
        k = tok.split("=")[0].lower()
        pat = re.compile(rf"(?i)\b{re.escape(k)}(=\S+)?(?=\s|$)")
        line = pat.sub(tok, line) if pat.search(line) else f"{line} {tok}"
    return line


class _OpFailed(IcmilError):
    pass


SUPPLY_SANE_A = 1e-2        # no cell of the kit draws this at an operating point (leakage: nA;
                            # a short through a driven output, e.g. a 5 kOhm load: 0.1 mA)


def check_start(data, vdd, nodes, supply="i(vvdd)", row=0):
    """IcmilError unless, at sample `row` of the written data, every named node voltage lies within
    [-0.1, 1.1] x VDD and the supply current is below SUPPLY_SANE_A. ngspice 45 accepted, at FF
    (plain NAND2xp5_ASAP7_75t_R, output pulled to VDD through 10 MOhm, default sparse solver), an
    operating point with an internal drain node at -5305 V, 1.1e7 A from VDD and the output at
    0.435 V; klu, noopiter or reltol=1e-4 found the true one (output 0.770 V, 77 nA)."""
    bad = [f"{n} = {float(data[n][row]):.4g} V" for n in nodes
           if not -0.1 * vdd <= float(data[n][row]) <= 1.1 * vdd]
    i = float(data[supply][row])
    if bad or not abs(i) < SUPPLY_SANE_A:
        raise IcmilError(f"operating point is no solution of a static cell: "
                         f"{', '.join(bad + [f'{supply} = {i:.4g} A'])}")


def _run_once(deck_text, run_dir, outfile, timeout, env, stop_expected):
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
    checked = _STOPPED_RE.sub("", log) if stop_expected else log
    m = _ERROR_RE.search(checked)
    if p.returncode != 0 or m:
        what = m.group(0).strip() if m else f"exit code {p.returncode}"
        op = _OP_FAILED_RE.search(log)
        if op:
            raise _OpFailed(f"ngspice failed in {run_dir}: {op.group(0)}")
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


def tran_deck(env, netlist, in_pin, v0, v1, t_ramp, side, loads, tstop, outfile, tmax=TMAX_S,
              stop=None):
    """Deck text of one transient run: `in_pin` ramps from v0 to v1 (full swing in t_ramp,
    starting at T0_S), `side` pins held at DC volts, `loads` {output pin: farad} to ground.
    tmax: the largest time step. stop: None, or (t_after, pin, rising, level): the run ends at
    the first time point after t_after at which v(pin) is above (rising) or below `level`
    (an ngspice `stop when` breakpoint; run the deck with run_deck(..., stop_expected=True)),
    or at tstop if that never happens."""
    side_src = "\n".join(f"V_{p} {net(p)} 0 {v:.9g}" for p, v in side.items())
    load = "\n".join(f"C_{p} {net(p)} 0 {c:.9g}" for p, c in loads.items())
    vectors = [f"v({net(in_pin)})"] + [f"v({net(p)})" for p in loads] + ["i(vin)", "i(vvdd)"]
    if not tmax > 0:
        raise IcmilError(f"largest time step {tmax!r} is not > 0")
    stop_line = ""
    if stop is not None:
        t_after, pin, rising, level = stop
        stop_line = (f"stop when time > {t_after:.9g} when v({net(pin)}) "
                     f"{'>' if rising else '<'} {level:.9g}")
    return template("reference_tran.sp").format(
        model_card=env.model_card, temp_c=f"{env.temp_c:g}", netlist=netlist.text,
        vdd=f"{env.vdd:.9g}", in_net=net(in_pin), pwl=pwl(v0, v1, T0_S, t_ramp),
        side_sources=side_src, ports=instance_ports(netlist.ports), cell=netlist.cell,
        load=load, tstep=f"{tmax:.6g}", tstop=f"{tstop:.9g}", tmax=f"{tmax:.6g}",
        outfile=outfile, vectors=" ".join(vectors), stop=stop_line), vectors


def op_vector(k, pin, pull):
    """Name of the written DC voltage of output `pin` in copy `pull` ('dn' or 'up') of
    combination k (op_deck with pull_ohm), or in the one copy of k (pull None)."""
    return f"v(c{k}{pull or ''}_{pin.lower()})"


def op_deck(env, netlist, combos, inputs, outputs, outfile, pull_ohm=None):
    """Deck text of one DC run: per input combination (tuple of 0/1 in the order of `inputs`)
    one copy of the cell with its outputs unloaded (pull_ohm None), or two copies: 'dn' with
    every output pulled to VSS and 'up' with every output pulled to VDD, each through a resistor
    of pull_ohm. Returns (text, vectors); see op_vector for the names; the last vector is the
    supply current i(vvdd)."""
    body, vectors = [], []
    pulls = (None,) if pull_ohm is None else ("dn", "up")
    if pull_ohm is not None and not pull_ohm > 0:
        raise IcmilError(f"pull resistor {pull_ohm!r} ohm is not > 0")
    for k, combo in enumerate(combos):
        for pull in pulls:
            tag = f"c{k}{pull or ''}"
            for p, b in zip(inputs, combo):
                body.append(f"V{tag}_{p} {tag}_{p.lower()} 0 {env.vdd * b:.9g}")
            nodes = []
            for p in netlist.ports:
                u = p.upper()
                nodes.append("vdd_r" if u == "VDD" else "vss_r" if u == "VSS" else f"{tag}_{p.lower()}")
            body.append(f"X{tag} {' '.join(nodes)} {netlist.cell}")
            for p in outputs:
                if pull is not None:
                    rail = "vss_r" if pull == "dn" else "vdd_r"
                    body.append(f"R{tag}_{p} {tag}_{p.lower()} {rail} {pull_ohm:.9g}")
                vectors.append(op_vector(k, p, pull))
    vectors.append("i(vvdd)")
    return template("reference_op.sp").format(
        model_card=env.model_card, temp_c=f"{env.temp_c:g}", netlist=netlist.text,
        vdd=f"{env.vdd:.9g}", body="\n".join(body), outfile=outfile,
        vectors=" ".join(vectors)), vectors
