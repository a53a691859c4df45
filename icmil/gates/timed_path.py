"""Timed-path gate: whole paths of the cells timed by OpenSTA with the written library, against a
transistor-level ngspice run of the same paths (Icmil specification, [accuracy] timed_path_rel).

The paths are structural Verilog (tests/cases/path_*.v) with two kinds of comment lines:
  // icmil-hold PORT VALUE         a primary input held at 0 or 1 (its side inputs' value)
  // icmil-path NAME INPUT OUTPUT  a timed path from a primary input to a primary output
OpenSTA (sta/timed_path.tcl) reads the Liberty, the netlist and sta/icmil.sdc (input transition,
output load, derates: Icmil specification, [sta]), holds the held inputs with set_case_analysis
and reports the latest arrival at each path output for a rising and a falling input; it then
writes SDF, reads it back and times the paths again (no warning allowed, every arc annotated,
the same arrivals).
ngspice runs each whole path at transistor level in its own run folder (one deck per path: its
stages from the kit's cell netlists, connected by port name; one deck holding all three paths of
tests/cases/path_three_cells.v took about 8 minutes here, one per path about 2-15 s): the path
input is an ideal ramp whose 10-90 % time is the [sta] input transition (full ramp = slew / 0.8),
held inputs are DC sources, the path output carries the [sta] output load; delay = input 50 % to
output 50 %, for both input edges.
Pass: |STA - SPICE| <= timed_path_rel * SPICE for every path and edge. Any run that fails, any
warning or error of OpenSTA, a waveform that does not switch cleanly or settle, or a path whose
output edge differs between STA and SPICE fails the gate.

CLI: python -m icmil.gates.timed_path --liberty L --netlist extracted --corner TT [--design V ...]
"""
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import IcmilError
from .. import kit, liberty_io, netlist, ngspice, spec, verilog
from ..reference import measure
from . import tools

GATE = "timed_path"
SCRIPT = tools.repo_path("sta", "timed_path.tcl")
SDC = tools.repo_path("sta", "icmil.sdc")
TEMPLATE = tools.repo_path("templates", "path_tran.sp")
DESIGN_GLOB = "path_*.v"
STA_TIMEOUT_S = 600
SPICE_TIMEOUT_S = 1800
MIN_STAGES = 3
MAX_WORKERS = 2             # OpenSTA and ngspice processes at once (each single-threaded)

# Reference run timing (ps). The first input edge starts at T0, the second HALF later; each half
# must hold the whole path's response (the output is checked to have settled before the next edge).
T0_PS = 50.0
HALF_PS = 500.0
TSTEP_PS = 0.1
TMAX_PS = 0.5
SETTLE_FRAC = 0.05          # settled: within 5 % of the supply from the rail
SDF_MATCH_PS = 1e-3         # SDF is written with 6 decimals in ps; read-back arrivals agree to this

# The measurement above assumes these Liberty header values; a library stating others is refused.
HEADER_EXPECTED = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 10.0,
    "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 90.0,
    "slew_derate_from_library": 1.0,
}
SLEW_FRACTION = 0.8         # (90 - 10) / 100 of the header above

_HOLD_RE = re.compile(r"^\s*//\s*icmil-hold\s+([A-Za-z_]\w*)\s+([01])\s*$")
_PATH_RE = re.compile(r"^\s*//\s*icmil-path\s+([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*$")


@dataclass
class TimedPath:
    name: str
    inp: str
    out: str
    stages: list = field(default_factory=list)   # (instance, cell, input pin, output pin)


@dataclass
class Design:
    file: str
    top: str
    module: object
    holds: dict
    paths: list


def sta_values():
    """[sta] of the Icmil specification (input transition, load, derates)."""
    s = spec.load().get("sta")
    if not s:
        raise IcmilError("Icmil specification has no [sta] section")
    return s


def timed_path_rel():
    acc = spec.accuracy()
    if "timed_path_rel" not in acc:
        raise IcmilError("Icmil specification, [accuracy] has no timed_path_rel")
    return float(acc["timed_path_rel"])


# ---------------------------------------------------------------- design ---------------------

def _pin_dir(lib_cells, cell, pin, where):
    pins = lib_cells[cell]["pins"]
    if pin not in pins:
        raise IcmilError(f"{where}: cell {cell} has no pin {pin} in the Liberty")
    d = pins[pin].get("direction")
    if d not in ("input", "output"):
        raise IcmilError(f"{where}: pin {cell}/{pin} has direction {d!r} (input or output expected)")
    return d


def trace(module, lib_cells, holds, p, where):
    """The stages of path p from its input to its output: each net on the path drives exactly one
    cell input, every other input of that cell is a held port, every cell has one output."""
    net, stages, seen = p.inp, [], set()
    while net != p.out:
        sinks = [(inst, pin) for inst in module.instances for pin, n in inst.conns.items()
                 if n == net and _pin_dir(lib_cells, inst.cell, pin, where) == "input"]
        if len(sinks) != 1:
            raise IcmilError(f"{where}: path {p.name}: net {net} drives {len(sinks)} cell inputs "
                             f"(one expected)")
        inst, pin = sinks[0]
        if inst.name in seen:
            raise IcmilError(f"{where}: path {p.name} loops through {inst.name}")
        seen.add(inst.name)
        outs = [q for q in lib_cells[inst.cell]["pins"]
                if _pin_dir(lib_cells, inst.cell, q, where) == "output"]
        if len(outs) != 1:
            raise IcmilError(f"{where}: cell {inst.cell} has {len(outs)} outputs (one expected)")
        for q, n in inst.conns.items():
            if q != pin and q != outs[0] and n not in holds:
                raise IcmilError(f"{where}: path {p.name}: side input {inst.name}/{q} is on net "
                                 f"{n}, not on a held primary input")
        if outs[0] not in inst.conns:
            raise IcmilError(f"{where}: output {inst.name}/{outs[0]} is not connected")
        stages.append((inst.name, inst.cell, pin, outs[0]))
        net = inst.conns[outs[0]]
    return stages


def load_design(path, lib_cells):
    path = Path(path)
    if not path.is_file():
        raise IcmilError(f"timed-path design not found: {path}")
    text = path.read_text()
    holds, paths = {}, []
    for n, line in enumerate(text.splitlines(), 1):
        if not re.match(r"^\s*//\s*icmil-", line):
            continue
        m = _HOLD_RE.match(line)
        if m:
            if m.group(1) in holds:
                raise IcmilError(f"{path}:{n}: {m.group(1)} held twice")
            holds[m.group(1)] = int(m.group(2))
            continue
        m = _PATH_RE.match(line)
        if m:
            paths.append(TimedPath(*m.groups()))
            continue
        raise IcmilError(f"{path}:{n}: cannot read {line.strip()!r} "
                         f"(// icmil-hold PORT 0|1 or // icmil-path NAME INPUT OUTPUT)")
    mods = verilog.parse_text(text, src=str(path))
    if len(mods) != 1:
        raise IcmilError(f"{path}: {len(mods)} modules (one expected)")
    top, mod = next(iter(mods.items()))
    if not paths:
        raise IcmilError(f"{path}: no // icmil-path line")
    names = [p.name for p in paths]
    if len(set(names)) != len(names):
        raise IcmilError(f"{path}: a path name is used twice")
    for port in holds:
        if port not in mod.inputs:
            raise IcmilError(f"{path}: held port {port} is not an input of {top}")
    path_inputs = set()
    for p in paths:
        if p.inp not in mod.inputs or p.inp in holds:
            raise IcmilError(f"{path}: path {p.name}: {p.inp} is not a free input of {top}")
        if p.out not in mod.outputs:
            raise IcmilError(f"{path}: path {p.name}: {p.out} is not an output of {top}")
        if p.inp in path_inputs:
            raise IcmilError(f"{path}: input {p.inp} starts two paths")
        path_inputs.add(p.inp)
    loose = [i for i in mod.inputs if i not in holds and i not in path_inputs]
    if loose:
        raise IcmilError(f"{path}: input(s) {', '.join(loose)} neither held nor a path input")
    for inst in mod.instances:
        if inst.cell not in lib_cells:
            raise IcmilError(f"{path}: cell {inst.cell} of {inst.name} is not in the Liberty")
    for p in paths:
        p.stages = trace(mod, lib_cells, holds, p, str(path))
        if len(p.stages) < MIN_STAGES:
            raise IcmilError(f"{path}: path {p.name} has {len(p.stages)} stages "
                             f"(at least {MIN_STAGES})")
    return Design(str(path), top, mod, holds, paths)


def default_designs():
    return sorted(tools.repo_path("tests", "cases").glob(DESIGN_GLOB))


def check_header(header, corner_name):
    """Reasons why the library's header does not fit this gate's measurement and corner."""
    c = spec.corner(corner_name)
    bad = []
    for k, v in HEADER_EXPECTED.items():
        got = header.get(k)
        if not isinstance(got, float) or got != v:
            bad.append(f"{k} = {got!r} (the measurement uses {v:g})")
    for k, v in (("nom_voltage", float(c["vdd_V"])), ("nom_temperature", float(c["temperature_C"]))):
        got = header.get(k)
        if not isinstance(got, float) or abs(got - v) > 1e-9:
            bad.append(f"{k} = {got!r}, corner {corner_name} has {v:g} (Icmil specification, [corners])")
    return bad


def loads_outside_tables(path, lib_cells, output_load_fF):
    """Information only (not a verdict): stages whose load, taken as the next input pin's
    Liberty `capacitance` (the [sta] output load for the last stage), lies outside the index_2
    range of the stage arc's cell_rise table, where OpenSTA extrapolates."""
    notes = []
    for k, (inst, cell, ip, op) in enumerate(path.stages):
        if k + 1 < len(path.stages):
            _n, ncell, nip, _o = path.stages[k + 1]
            load = lib_cells[ncell]["pins"][nip].get("capacitance")
        else:
            load = output_load_fF
        arcs = [a for a in lib_cells[cell]["arcs"] if a["pin"] == op and a["related_pin"] == ip]
        idx = arcs[0]["tables"].get("cell_rise", {}).get("index_2") if arcs else None
        if not isinstance(load, float) or not idx:
            notes.append(f"{inst} ({cell} {ip}->{op}): load or table not read")
        elif not idx[0] <= load <= idx[-1]:
            notes.append(f"{inst} ({cell} {ip}->{op}): load {load:.4g} fF outside the table's "
                         f"{idx[0]:g}..{idx[-1]:g} fF")
    return notes


# ---------------------------------------------------------------- OpenSTA --------------------

_ARR_RE = re.compile(r"^ICMIL ARRIVAL (sta|sdf) (\S+) (rise|fall) (\S+) (\^|v) (.*)$")
_NPATH_RE = re.compile(r"^ICMIL PATHS (sta|sdf) (\S+) (rise|fall) (\d+)\s*$")
_PHASE_RE = re.compile(r"^ICMIL PHASE (\w+)\s*$")


def parse_sta_output(text, redact=()):
    """(arrivals {(stage, path, edge): {...}}, problems [(phase, line)], phases seen, done,
    annotation not-annotated count or None, path-count lines)."""
    arrivals, problems, phases, counts = {}, [], [], []
    phase, done, ann_lines = "start", False, []
    for line in text.splitlines():
        m = _PHASE_RE.match(line)
        if m:
            phase = m.group(1)
            phases.append(phase)
            continue
        if line.strip() == "ICMIL DONE":
            done = True
            continue
        m = _ARR_RE.match(line)
        if m:
            stage, name, edge, val, end, pins = m.groups()
            try:
                arr_ps = float(val) * 1e12
            except ValueError:
                problems.append((phase, f"arrival does not parse: {line}"))
                continue
            if not math.isfinite(arr_ps):
                problems.append((phase, f"arrival not finite: {line}"))
                continue
            arrivals[(stage, name, edge)] = {"arrival_ps": arr_ps,
                                             "end_edge": "rise" if end == "^" else "fall",
                                             "pins": list(reversed(pins.split()))}
            continue
        m = _NPATH_RE.match(line)
        if m:
            counts.append(line)
            continue
        if phase == "annotation":
            ann_lines.append(line)
        for p in tools.problem_lines(line, redact):
            problems.append((phase, p))
    rows = [l.split() for l in ann_lines if re.fullmatch(r"\s*\d+\s+\d+\s+\d+\s*", l)]
    not_annotated = int(rows[-1][2]) if rows else None
    return arrivals, problems, phases, done, not_annotated, counts


def run_sta(lib, design, work_dir, timeout_s=STA_TIMEOUT_S):
    tools.require_tool("sta")
    for f in (SCRIPT, SDC):
        if not f.is_file():
            raise IcmilError(f"OpenSTA input missing: {f}")
    sdf = Path(work_dir) / f"{design.top}.sdf"
    if sdf.exists():
        sdf.unlink()
    env = {"ICMIL_LIBERTY": str(Path(lib).resolve()), "ICMIL_VERILOG": str(Path(design.file).resolve()),
           "ICMIL_TOP": design.top, "ICMIL_SDC": str(SDC),
           "ICMIL_HOLDS": "\n".join(f"{k} {v}" for k, v in design.holds.items()),
           "ICMIL_PATHS": "\n".join(f"{p.name} {p.inp} {p.out}" for p in design.paths),
           "ICMIL_SDF_OUT": str(sdf.resolve())}
    run = tools.run_tool(["sta", "-no_init", "-no_splash", "-exit", SCRIPT], cwd=work_dir,
                         timeout_s=timeout_s, env=env, merge=True,
                         log_path=Path(work_dir) / f"{design.top}_sta.log")
    redact = [env["ICMIL_LIBERTY"], env["ICMIL_VERILOG"], env["ICMIL_SDF_OUT"], str(SCRIPT),
              str(SDC), str(lib), design.file, str(work_dir)]
    arrivals, problems, phases, done, not_ann, counts = parse_sta_output(run.output, redact)
    reasons = []
    failure = tools.run_failure(run, "OpenSTA")
    if failure:
        reasons.append(failure)
    if not done:
        reasons.append("the script did not reach its end"
                       + (f" (last step: {phases[-1]})" if phases else ""))
    if problems:
        reasons.append(f"{len(problems)} warning/error line(s): "
                       + "; ".join(f"[{ph}] {ln}" for ph, ln in problems[:5]))
    if counts:
        reasons.append("path ends found not one: " + "; ".join(counts))
    if done and not_ann != 0:
        reasons.append("report_annotated_delay total not read" if not_ann is None
                       else f"{not_ann} delay arc(s) not annotated from the SDF")
    if done and not sdf.is_file():
        reasons.append("write_sdf wrote no file")
    return {"arrivals": arrivals, "reasons": reasons, "problems": problems,
            "log": run.log_path, "seconds": round(run.seconds, 2), "sdf": str(sdf)}


# ---------------------------------------------------------------- ngspice --------------------

def _node(net):
    return "n_" + net


def spice_deck(design, path, corner_name, kind, outfile):
    """The reference deck of one path (its stages, the held inputs, the load) and its vectors."""
    sv = sta_values()
    c = spec.corner(corner_name)
    vdd = float(c["vdd_V"])
    slew = float(sv["input_transition_ps"])
    ramp = slew / SLEW_FRACTION
    load = float(sv["output_load_fF"])
    if not (slew > 0 and load >= 0):
        raise IcmilError(f"Icmil specification, [sta]: unusable input_transition_ps {slew} "
                         f"or output_load_fF {load}")
    if ramp >= HALF_PS / 4:
        raise IcmilError(f"input ramp {ramp} ps too long for the {HALF_PS} ps half period")
    on_path = {inst for inst, _c, _i, _o in path.stages}
    insts = [i for i in design.module.instances if i.name in on_path]
    cells = sorted({i.cell for i in insts})
    nets = {cell: netlist.cell_netlist(cell, kind) for cell in cells}
    inst_lines = []
    for inst in insts:
        nl = nets[inst.cell]
        extra = set(inst.conns) - set(nl.ports)
        if extra:
            raise IcmilError(f"{design.file}: {inst.name} connects pin(s) {sorted(extra)} that the "
                             f"{kind} netlist of {inst.cell} does not have")
        nodes = []
        for port in nl.ports:
            if port == "VDD":
                nodes.append("vdd")
            elif port == "VSS":
                nodes.append("0")
            elif port in inst.conns:
                nodes.append(_node(inst.conns[port]))
            else:
                raise IcmilError(f"{design.file}: port {port} of {inst.name} ({inst.cell}) "
                                 f"is not connected")
        inst_lines.append(f"X{inst.name} {' '.join(nodes)} {inst.cell}")
    t1 = T0_PS + HALF_PS
    used = {n for i in insts for n in i.conns.values()}
    sources = [f"VIN_{path.inp} {_node(path.inp)} 0 PWL(0 0 {T0_PS}p 0 {T0_PS + ramp}p {vdd} "
               f"{t1}p {vdd} {t1 + ramp}p 0)"]
    for port, val in design.holds.items():
        if port in used:
            sources.append(f"VHOLD_{port} {_node(port)} 0 {vdd if val else 0}")
    vectors = [f"v({_node(path.inp)})", f"v({_node(path.out)})"]
    deck = TEMPLATE.read_text().format(
        design=f"{Path(design.file).name} path {path.name}", corner=corner_name, kind=kind,
        slew_ps=slew, ramp_ps=ramp, load_fF=load, model_card=kit.model_card(corner_name),
        temp_c=c["temperature_C"], subckts="".join(nets[cell].text for cell in cells), vdd=vdd,
        sources="\n".join(sources), instances="\n".join(inst_lines),
        loads=f"CLOAD_{path.out} {_node(path.out)} 0 {load}f", tstep=f"{TSTEP_PS}p",
        tstop=f"{T0_PS + 2 * HALF_PS}p", tmax=f"{TMAX_PS}p", outfile=outfile,
        vectors=" ".join(vectors))
    return deck, vectors, {"vdd": vdd, "t0": T0_PS, "t1": t1, "ramp": ramp,
                           "tstop": T0_PS + 2 * HALF_PS}


_SPICE_BAD_RE = re.compile(r"^\s*(error|fatal)\b|\berror\b|simulation interrupted|timestep too small|"
                           r"singular matrix|no convergence|doAnalyses", re.I)


def measure_edges(data, vin_name, vout_name, timing, what):
    """{'rise': {...}, 'fall': {...}} keyed by the input edge: delay (ps) and output edge."""
    t = data["time"] * 1e12
    vin, vout = data[vin_name], data[vout_name]
    vdd = timing["vdd"]
    half, tol = vdd / 2, SETTLE_FRAC * vdd
    out = {}
    windows = {"rise": (timing["t0"], timing["t1"]), "fall": (timing["t1"], timing["tstop"])}
    for edge, (a, b) in windows.items():
        tin = measure.crossings(t, vin, half, edge == "rise")
        tin = tin[(tin > a) & (tin < b)]
        if len(tin) != 1:
            raise IcmilError(f"{what}: input {edge}: {len(tin)} crossings of {half:g} V (one expected)")
        up = measure.crossings(t, vout, half, True)
        dn = measure.crossings(t, vout, half, False)
        up, dn = up[(up > a) & (up < b)], dn[(dn > a) & (dn < b)]
        if len(up) + len(dn) != 1:
            raise IcmilError(f"{what}: input {edge}: output crosses {half:g} V {len(up)} time(s) "
                             f"up and {len(dn)} time(s) down (once expected)")
        oedge = "rise" if len(up) else "fall"
        tout = float(up[0] if len(up) else dn[0])
        before = float(vout[t <= a + 1e-9][-1])
        end = float(vout[t <= b][-1])
        start_rail, end_rail = (0.0, vdd) if oedge == "rise" else (vdd, 0.0)
        if abs(before - start_rail) > tol or abs(end - end_rail) > tol:
            raise IcmilError(f"{what}: input {edge}: output {before:.4g} V before and {end:.4g} V "
                             f"at the end of its window (rails {start_rail:g} -> {end_rail:g} V "
                             f"within {tol:.3g} V expected)")
        if tout <= float(tin[0]):
            raise IcmilError(f"{what}: input {edge}: output crosses before the input")
        out[edge] = {"delay_ps": tout - float(tin[0]), "out_edge": oedge}
    return out


def run_spice(design, path, corner_name, kind, work_dir, timeout_s=SPICE_TIMEOUT_S):
    """One ngspice run of one path in its own run folder; {'delays': {edge: {...}}, ...}."""
    tools.require_tool("ngspice")
    run_dir = Path(work_dir) / f"{design.top}_{path.name}_spice"
    ngspice.prepare(run_dir)
    outfile = "waves.txt"
    if (run_dir / outfile).exists():
        (run_dir / outfile).unlink()
    deck, vectors, timing = spice_deck(design, path, corner_name, kind, outfile)
    (run_dir / "deck.sp").write_text(deck)
    run = tools.run_tool(["ngspice", "-b", "deck.sp"], cwd=run_dir, timeout_s=timeout_s,
                         env={"OMP_NUM_THREADS": "1"}, log_path=run_dir / "ngspice.log")
    failure = tools.run_failure(run, "ngspice")
    bad = [l.strip() for l in run.output.splitlines() if _SPICE_BAD_RE.search(l)]
    if failure or bad:
        raise IcmilError(f"ngspice run of {design.file} path {path.name} failed: "
                         + "; ".join(([failure] if failure else []) + bad[:3])
                         + f" (log {run.log_path})")
    if not (run_dir / outfile).is_file():
        raise IcmilError(f"ngspice wrote no waveform for {design.file} path {path.name} "
                         f"(log {run.log_path})")
    data = measure.read_wrdata(run_dir / outfile, vectors)
    delays = measure_edges(data, vectors[0], vectors[1], timing,
                           f"{Path(design.file).name} path {path.name}")
    return {"delays": delays, "seconds": round(run.seconds, 2), "log": run.log_path,
            "deck": str(run_dir / "deck.sp")}


# ---------------------------------------------------------------- judge ----------------------

def judge(rows, rel):
    """rows: dicts with 'item', 'sta_ps', 'spice_ps' (and anything else, kept). Each passes when
    |sta - spice| <= rel * spice. Returns (figure = worst |sta - spice| / spice, passed, items,
    worst item)."""
    if not rows:
        raise IcmilError("no timed path to judge")
    if not (isinstance(rel, float) and rel > 0):
        raise IcmilError(f"unusable limit {rel!r}")
    items = []
    for r in rows:
        it = dict(r)
        sta, ref = r.get("sta_ps"), r.get("spice_ps")
        ok_nums = all(isinstance(x, (int, float)) and math.isfinite(x) for x in (sta, ref))
        if not ok_nums or ref <= 0:
            reasons = [f"no usable pair of delays (STA {sta!r}, SPICE {ref!r})"]
            it.update(value=None, passed=False, verdict="; ".join(reasons + r.get("reasons", [])))
        else:
            err = (sta - ref) / ref
            it["value"] = err
            reasons = list(r.get("reasons", []))
            if abs(sta - ref) > rel * ref:
                reasons.insert(0, f"STA {'slower' if sta > ref else 'faster'} than SPICE by "
                                  f"{abs(err):.2%} (limit {rel:.0%})")
            it["passed"] = not reasons
            it["verdict"] = "pass" if not reasons else "; ".join(reasons)
        items.append(it)
    judged = [i for i in items if i["value"] is not None]
    worst = max(judged, key=lambda i: abs(i["value"])) if judged else None
    figure = abs(worst["value"]) if worst else None
    passed = all(i["passed"] for i in items)
    return figure, passed, items, worst


# ---------------------------------------------------------------- gate -----------------------

def parser():
    ap = tools.base_parser(GATE, __doc__.splitlines()[0])
    ap.add_argument("--design", nargs="+", type=Path,
                    help=f"path netlists (default: tests/cases/{DESIGN_GLOB})")
    return ap


def _outcome(future):
    """A run's result dict, or {'error': message} when it raised IcmilError (the item fails)."""
    try:
        return future.result()
    except IcmilError as e:
        return {"error": str(e)}


def check(lib, designs, corner_name, kind, work_dir):
    """Run OpenSTA and ngspice on every design; returns (figure, passed, items, worst, extra)."""
    rel = timed_path_rel()
    tools.require_tool("sta")
    tools.require_tool("ngspice")
    library = liberty_io.read_file(lib)
    bad_header = check_header(library["header"], corner_name)
    if bad_header:
        raise IcmilError(f"{lib}: library header does not fit: " + "; ".join(bad_header))
    loaded = [load_design(d, library["cells"]) for d in designs]
    if not loaded:
        raise IcmilError("no timed-path design given or found")
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    rows, extra = [], {"sta": [], "spice": []}
    with ThreadPoolExecutor(max_workers=MAX_WORKERS) as pool:
        sta_jobs = {d.file: pool.submit(run_sta, lib, d, work_dir) for d in loaded}
        spice_jobs = {(d.file, p.name): pool.submit(run_spice, d, p, corner_name, kind, work_dir)
                      for d in loaded for p in d.paths}
        sta_res = {k: _outcome(f) for k, f in sta_jobs.items()}
        spice_res = {k: _outcome(f) for k, f in spice_jobs.items()}
    for d in loaded:
        sres = sta_res[d.file]
        extra["sta"].append({"design": d.file, **{k: sres.get(k) for k in
                                                  ("log", "seconds", "sdf", "error")}})
        for p in d.paths:
            pres = spice_res[(d.file, p.name)]
            extra["spice"].append({"design": d.file, "path": p.name, **{
                k: pres.get(k) for k in ("log", "seconds", "deck", "error")}})
            outside = loads_outside_tables(p, library["cells"], float(sta_values()["output_load_fF"]))
            expect = [p.inp] + [x for (inst, _c, ip, op) in p.stages
                                for x in (f"{inst}/{ip}", f"{inst}/{op}")] + [p.out]
            for edge in ("rise", "fall"):
                a = sres.get("arrivals", {}).get(("sta", p.name, edge))
                b = sres.get("arrivals", {}).get(("sdf", p.name, edge))
                sp = pres.get("delays", {}).get(edge)
                reasons = list(sres.get("reasons", []))
                if "error" in sres:
                    reasons.append(f"OpenSTA run: {sres['error']}")
                if "error" in pres:
                    reasons.append(f"ngspice run: {pres['error']}")
                if a is None:
                    reasons.append("OpenSTA gave no arrival")
                else:
                    if a["pins"] != expect:
                        reasons.append(f"OpenSTA path {a['pins']} is not the netlist path {expect}")
                    if sp is not None and a["end_edge"] != sp["out_edge"]:
                        reasons.append(f"output edge: OpenSTA {a['end_edge']}, SPICE {sp['out_edge']}")
                if b is None:
                    reasons.append("no arrival after read_sdf")
                elif a is not None and abs(b["arrival_ps"] - a["arrival_ps"]) > SDF_MATCH_PS:
                    reasons.append(f"arrival after read_sdf {b['arrival_ps']:.6f} ps differs from "
                                   f"{a['arrival_ps']:.6f} ps")
                rows.append({"item": f"{Path(d.file).name} path {p.name} input {edge}",
                             "design": d.file, "path": p.name, "input_edge": edge,
                             "output_edge": sp["out_edge"] if sp else None,
                             "stages": [f"{inst}:{cell}.{ip}->{op}" for inst, cell, ip, op in p.stages],
                             "sta_ps": a["arrival_ps"] if a else None,
                             "sta_sdf_ps": b["arrival_ps"] if b else None,
                             "spice_ps": sp["delay_ps"] if sp else None, "reasons": reasons,
                             "loads_outside_tables": outside})
    figure, passed, items, worst = judge(rows, rel)
    return figure, passed, items, worst, extra


def run(args):
    libs = tools.check_inputs(args)
    if len(libs) != 1:
        raise IcmilError("the timed-path gate takes one Liberty file")
    designs = args.design or default_designs()
    work = tools.gates_dir() / f"{GATE}_{args.corner}_{args.netlist}"
    rel = timed_path_rel()
    figure, passed, items, worst, extra = check(libs[0], designs, args.corner, args.netlist, work)
    n_ok = sum(i["passed"] for i in items)
    w = (f" ({worst['item']}: STA {worst['sta_ps']:.2f} ps, SPICE {worst['spice_ps']:.2f} ps)"
         if worst else "")
    summary = ("worst |STA - SPICE| / SPICE = "
               + (f"{figure:.2%}" if figure is not None else "n/a") + w
               + f", limit {rel:.0%} (Icmil specification, [accuracy] timed_path_rel); "
               f"{n_ok}/{len(items)} path edges pass")
    if not passed:
        bad = [i for i in items if not i["passed"]]
        summary += "; failing: " + "; ".join(f"{i['item']}: {i['verdict']}" for i in bad[:4])
    return figure, rel, passed, items, summary, extra


def main(argv=None):
    try:
        limit = timed_path_rel()
    except IcmilError:
        limit = None
    return tools.gate_main(GATE, parser(), run, argv, limit_for_failure=limit)


if __name__ == "__main__":
    sys.exit(main())
