"""Running ngspice for the reference: its own decks (templates/reference_*.sp), one run folder each.

Every run folder gets a `.spiceinit` with `set num_threads=1`, `set ngbehavior=hsa` and
`osdi <the kit's OSDI model>`; the deck includes the corner's model card and sets `.temp` and the
supply from the Icmil specification, [corners] (all found by kitloc, the reference's own reading
of [kit] and [corners]). A run that exits non-zero, prints an error, times out or
writes no waveform raises IcmilError.

Operating-point aids, chosen for the reference by its own measurement (see RSHUNT_OHM): a shunt
of 1e13 ohm from every node to ground (with_aids writes it in place of the templates' rshunt), the
retries of RETRY_OPTIONS (another solver or Newton tolerance, the circuit unchanged), and the
extracted netlists' 1e-5 ohm resistors written as shorts (cell.short_tiny_resistors).
"""
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import REPO, IcmilError
from . import kitloc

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
    c = kitloc.corner(corner_name)
    return Env(corner_name, c.vdd, c.temp_c, str(c.model_card), str(kitloc.osdi()))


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
# it moved no figure of the four cells then built (NAND2xp5, OR2x2, INVx8, BUFx4) by more than 3.8e-5 relative, see above); vntol
# (default 1 uV) is the absolute voltage step below which a Newton iteration counts as converged.
# A shunt resistor from every node to ground (rshunt) is no such option: it sets the DC level of
# nodes that no transistor drives; the reference's own is RSHUNT_OHM (below), on every deck.
# The counts below were measured with rshunt=1e12 on every deck, as the reference then had it.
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


def run_deck(deck_text, run_dir, outfile, timeout=None, env=None, stop_expected=False,
             validate=None):
    """Write deck + .spiceinit into run_dir, run ngspice in batch, return the path of `outfile`.

    stop_expected: the deck sets a `stop when` breakpoint (tran_deck with stop=...), so the
    line "tran simulation interrupted" that ngspice prints when it is reached is no error.
    validate: a function of the written file that raises IcmilError when the operating point the
    run started from is not one (see check_start); such a run counts as one whose operating point
    failed. A run whose operating point fails is run again with RETRY_OPTIONS (see there)."""
    timeout = RUN_TIMEOUT_S if timeout is None else timeout   # read at each call, not at import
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


# The reference's operating-point aids, chosen for the reference by its own measurement: the
# retries above (RETRY_OPTIONS: other solver or Newton tolerance, no change of the circuit), the
# 1e-5 ohm resistors of the extracted netlists written as shorts (cell.short_tiny_resistors), and
# a shunt of RSHUNT_OHM from every node to ground (ngspice's rshunt), which with_aids writes on
# the .options line of every deck the reference runs (tran_deck, op_deck, path.deck) in place of
# the rshunt the templates write.
# Measured (ngspice 45, reltol=1e-4 as the templates set it, the reference's own runs; TT, FF, SS;
# plain and extracted netlists; no shunt, and rshunt 1e13, 1e12, 1e11, 1e10 ohm):
# - DC truth tables (CellRef.truth) of the nine cells of the specification's first list: every
#   input combination found its operating point as written, with no shunt and with each rshunt.
# - Pin-capacitance runs (CellRef.pin_cap_run, 40 ps, every output loaded with 0.72 fF, every
#   side state of every pin, holding ones included, both edges): 164 runs per corner and kind,
#   984 per value. Every run ran with no shunt (9 with a retry, FAx1_ASAP7_75t_R at FF), with
#   1e13 (14 with a retry: FAx1 at FF, XOR2xp5 plain at SS) and with 1e12 (24: FAx1 at TT and
#   FF). Against the runs with no shunt, in pin-capacitance bounds (5 % or 0.02 fF): 1e13 moved
#   no value by more than 0.015 of a bound (FAx1 FF extracted, B falling with A=CI=1: 1.9987
#   against 1.9972 fF; no other cell above 0.007); 1e12 by up to 0.30 (FAx1 FF extracted, A
#   falling with B=CI=1: 1.9729 against 1.9441 fF); 1e11 by up to 1.55 (FAx1, the only cell run
#   with it); 1e10 by up to 5.8 (NOR3xp33_ASAP7_75t_L FF extracted, B rising in the holding state
#   A=C=1: 0.2827 against 0.3987 fF; OR2x2 2.7, MAJIxp5 2.0, FAx1 1.65, XOR2xp5 1.3).
# - Timing points (CellRef.timing_point) of FAx1_ASAP7_75t_R, NOR3xp33_ASAP7_75t_L and
#   OR2x2_ASAP7_75t_R, every output, pin, switching side state and edge, at 5 ps / 0.72 fF and
#   80 ps / 5.76 fF, TT and FF, both kinds (368 runs per value): every run ran (retries: 22 with
#   no shunt, 24 with 1e13, 56 with 1e12, all FAx1). Against no shunt, in unseen bounds (5 % or
#   2 ps): 1e13 moved no delay or transition by more than 0.027 of a bound, 1e12 by up to 0.14
#   (both FAx1 FF extracted, CI->SN fall transition at 5 ps / 0.72 fF with A=B=1: 16.78 and 17.00
#   against 16.73 ps).
# - Timed paths (path.run_path) of every path of tests/cases/path_*.v, both edges and kinds, TT,
#   FF and SS (72 runs per value): every run ran with no shunt, 1e13 and 1e12; against no shunt,
#   path delays within 0.022 % and stage delays within 0.016 ps for both.
# The kit's cells need no shunt. A node with no DC path to a rail or a source does: Y of the
# capacitor-only test circuit of tests/test_reference.py (Y between two capacitors, A at VDD) was
# left at 0.2308 V by ngspice with no shunt, and is at 0 V with 1e13 ohm. So the reference takes
# 1e13 ohm: it gives such a node a DC level and stays within 0.015 of a pin-capacitance bound and
# 0.027 of an unseen bound of the runs with no shunt, where the product's 1e12 ohm moved them by
# up to 0.30 and 0.14.
RSHUNT_OHM = 1e13


def with_aids(text):
    """The deck text with its .options line carrying the reference's operating-point aid: the
    rshunt the template writes is replaced by rshunt=RSHUNT_OHM in its place (appended when the
    line has none; None: no rshunt at all). A deck without an .options line is an error (the
    retries of run_deck extend that line)."""
    m = _OPTIONS_RE.search(text)
    if not m:
        raise IcmilError("reference deck has no .options line")
    toks, done = [], False
    for t in m.group(1).split()[1:]:
        if t.split("=")[0].lower() != "rshunt":
            toks.append(t)
        elif RSHUNT_OHM is not None and not done:
            toks.append(f"rshunt={RSHUNT_OHM:g}")          # in the place the template gives it
            done = True
    if RSHUNT_OHM is not None and not done:
        toks.append(f"rshunt={RSHUNT_OHM:g}")
    line = " ".join([".options"] + toks)
    return text[:m.start()] + line + text[m.end():]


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
    osdi = env.osdi if env else str(kitloc.osdi())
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
    text = template("reference_tran.sp").format(
        model_card=env.model_card, temp_c=f"{env.temp_c:g}", netlist=netlist.text,
        vdd=f"{env.vdd:.9g}", in_net=net(in_pin), pwl=pwl(v0, v1, T0_S, t_ramp),
        side_sources=side_src, ports=instance_ports(netlist.ports), cell=netlist.cell,
        load=load, tstep=f"{tmax:.6g}", tstop=f"{tstop:.9g}", tmax=f"{tmax:.6g}",
        outfile=outfile, vectors=" ".join(vectors), stop=stop_line)
    return with_aids(text), vectors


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
    text = template("reference_op.sp").format(
        model_card=env.model_card, temp_c=f"{env.temp_c:g}", netlist=netlist.text,
        vdd=f"{env.vdd:.9g}", body="\n".join(body), outfile=outfile,
        vectors=" ".join(vectors))
    return with_aids(text), vectors
