"""Writes tests/cases/wired_<block>.paths: the worst paths of a routed block (tests/cases/<block>.v
with its SPEF <block>.spef), chosen once by OpenSTA and committed, for the timed-path gate
(icmil/gates/timed_path.py; read by icmil.reference.path.load_paths).

How the paths are chosen (every step deterministic for the same inputs):
1. OpenSTA (`sta`) reads the library given (--liberty, Icmil's TT library), the block's netlist,
   its SPEF (read_spef) and the timed-path gate's SDC sta/icmil.sdc (Icmil specification, [sta]:
   30 ps input transition on every input, 3 fF on every output, no case analysis), and gives the
   latest path to each output (find_timing_paths -unconstrained -path_delay max
   -endpoint_path_count 1, OpenSTA's default calculator dmp_ceff_elmore). The outputs are taken
   in the order of their arrival, latest first.
2. Per stage of such a path, its side inputs are held in the side state of the timing group
   OpenSTA gives the largest delay for the stage's edges (report_dcalc of every timing group
   between the stage's pins, without case analysis, as the worst path was timed); a group without
   `when` is the pin's only group where the pin switches the output in one side state (that state
   is taken). Per fan-out receiver (an instance input on a path net or a stage's other output), its
   other inputs are held in the first side state (inputs in the cell's order, 0 before 1) in which
   the receiver's input switches one of its outputs.
3. A path the reference's reader refuses (reconvergence: a cell with two inputs on the path's
   nets) is left out and named in the file's header; the next output is taken, until --count
   paths are written.
   Then (--in-scope, default 2) the latest further outputs' paths with every stage inside its
   grid (input slew in index_1, load and Ceff in index_2 of the chosen group's tables), then
   (--in-scope-all, default 1) the latest further ones inside with every library: with
   --also-inside LIB ..., OpenSTA's latest path to that output with each further library must be
   the same path and, with the same timing group per stage, every stage inside its grid there too
   (the TT plain library: its pins load less, so few paths are inside with both).
Run (from the project folder):
  .venv/bin/python tests/cases/wired_block_select.py --block block_dp4 \
      --liberty build/icmil_TT_extracted.lib --also-inside build/icmil_TT_plain.lib
"""
import argparse
import itertools
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from icmil import IcmilError  # noqa: E402
from icmil.reference import judge, libread, logic  # noqa: E402
from icmil.reference import path as rpath  # noqa: E402

CASES = REPO / "tests" / "cases"
CANDIDATES = 40         # outputs asked of OpenSTA (more than any block's path count here)

TCL = r"""
fconfigure stdout -buffering line
read_liberty $::env(SEL_LIBERTY)
read_verilog $::env(SEL_VERILOG)
link_design $::env(SEL_TOP)
read_spef $::env(SEL_SPEF)
set ::icmil_holds [dict create]
read_sdc $::env(SEL_SDC)
set found {}
foreach pe [find_timing_paths -unconstrained -path_delay max -group_path_count %d \
              -endpoint_path_count 1] {
  set p [$pe path]
  set pins {}
  foreach pin [$p pins] { lappend pins [get_full_name $pin] }
  lappend found [list [expr {[$p arrival] * 1e12}] [lreverse $pins]]
}
# the path objects are not used after this point (a report recomputes them)
foreach f $found {
  lassign $f arrival pins
  puts "SEL PATH [format %%.6f $arrival] [join $pins { }]"
  puts "SEL REPORT"
  report_checks -unconstrained -path_delay max -from [get_ports [lindex $pins 0]] \
    -through [get_pins [lindex $pins 1]] -to [get_ports [lindex $pins end]] -digits 6 \
    -fields {cap slew input_pins} -no_line_splits
  puts "SEL REPORT_END"
  for {set k 1} {$k + 1 < [llength $pins] - 1} {incr k 2} {
    set from [lindex $pins $k]
    set to [lindex $pins [expr {$k + 1}]]
    foreach e [get_timing_edges -from [get_pins $from] -to [get_pins $to]] {
      puts "SEL EDGE $from $to {[$e cond]}"
      sta::report_edge_dcalc $e [sta::cmd_scene] max 6
      puts "SEL EDGE_END"
    }
  }
}
puts "SEL DONE"
"""


def run_sta(liberty, netlist, spef, top):
    with tempfile.TemporaryDirectory() as d:
        script = Path(d) / "select.tcl"
        script.write_text(TCL % CANDIDATES)
        env = dict(os.environ, SEL_LIBERTY=str(liberty), SEL_VERILOG=str(netlist),
                   SEL_SPEF=str(spef), SEL_TOP=top, SEL_SDC=str(REPO / "sta" / "icmil.sdc"))
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], env=env,
                           capture_output=True, text=True, timeout=600)
    out = r.stdout + r.stderr
    bad = [l for l in out.splitlines() if re.search(r"warning|error", l, re.I)]
    if r.returncode != 0 or bad or "SEL DONE" not in out:
        raise SystemExit(f"OpenSTA run failed (exit {r.returncode}): {bad[:5]}\n{out[-2000:]}")
    return out


def parse(out):
    """[{arrival, pins, edges {pin: rise|fall}, groups {(from, to): [(when, {(in, out): delay})]}}]"""
    paths, cur, block, edge = [], None, None, None
    for line in out.splitlines():
        if line.startswith("SEL PATH "):
            t = line.split()
            cur = {"arrival": float(t[2]), "pins": t[3:], "edges": {}, "groups": {}, "slew": {},
                   "cap": {}, "ceff": {}}
            paths.append(cur)
        elif line == "SEL REPORT":
            block = "report"
        elif line == "SEL REPORT_END":
            block = None
        elif line.startswith("SEL EDGE "):
            m = re.fullmatch(r"SEL EDGE (\S+) (\S+) \{(.*)\}", line)
            edge = (m.group(3).strip() or None, {}, {})
            cur["groups"].setdefault((m.group(1), m.group(2)), []).append(edge)
            block, pair = "edge", None
        elif line == "SEL EDGE_END":
            block = None
        elif block == "report":
            m = re.match(r"^\s*((?:\S+\s+){3,4})([\^v])\s+(\S+)\s+\(", line)
            if m:
                nums = [float(x) for x in m.group(1).split()]
                cur["edges"][m.group(3)] = "rise" if m.group(2) == "^" else "fall"
                cur["slew"][m.group(3)] = nums[-3]
                if len(nums) == 4:
                    cur["cap"][m.group(3)] = nums[0]
        elif block == "edge":
            m = re.fullmatch(r"\S+ ([\^v]) -> \S+ ([\^v])", line.strip())
            if m:
                pair = tuple("rise" if x == "^" else "fall" for x in m.groups())
            m = re.fullmatch(r"Delay = (\S+)", line.strip())
            if m and pair is not None:
                edge[1][pair] = float(m.group(1))
            m = re.match(r"Pi model .*Ceff=(\S+)", line.strip())
            if m and pair is not None:
                edge[2][pair] = float(m.group(1))
    return paths


def functions(lib, cell):
    c = lib["cells"][cell]
    ins = [p for p, v in c["pins"].items() if v.get("direction") == "input"]
    outs = {p: logic.parse_function(v["function"]) for p, v in c["pins"].items()
            if v.get("direction") == "output"}
    return ins, outs


def switching_states(ins, exprs, pin):
    """Side states (dicts over the other inputs, 0 before 1 in input order) in which pin switches
    one of exprs."""
    side = [q for q in ins if q != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(side)):
        st = dict(zip(side, bits))
        if any(e.evaluate({**st, pin: 0}) != e.evaluate({**st, pin: 1}) for e in exprs):
            out.append(st)
    return out


def choose(lib, mod, cand):
    """(path name, input, output, instances, holds [(inst, pin, value)], inside, whens) of one
    candidate: inside, every stage inside its grid in this run; whens, per stage the chosen timing
    group's `when` (None: the group without one)."""
    pins = cand["pins"]
    inp, outp = pins[0], pins[-1]
    insts = {i.name: i for i in mod.instances}
    stages, holds, inside, whens = [], [], True, []
    for k in range(1, len(pins) - 1, 2):
        i_name, in_pin = pins[k].rsplit("/", 1)
        _, out_pin = pins[k + 1].rsplit("/", 1)
        inst = insts[i_name]
        ins, outs = functions(lib, inst.cell)
        e = outs[out_pin]
        states = switching_states(ins, [e], in_pin)
        pair = (cand["edges"][pins[k]], cand["edges"][pins[k + 1]])
        all_groups = cand["groups"][(pins[k], pins[k + 1])]
        groups = [g for g in all_groups if g[0] is not None and pair in g[1]]
        w = None
        if groups:
            w, _d, ceff = max(((g[0], g[1][pair], g[2].get(pair)) for g in groups),
                              key=lambda x: x[1])
            we = logic.parse_function(w)
            states = [st for st in states if we.evaluate({**st, in_pin: 0}) == 1]
        else:
            ceff = next((g[2].get(pair) for g in all_groups if g[0] is None), None)
        if len(states) != 1:
            raise IcmilError(f"stage {i_name}: {len(states)} side states for {in_pin}->{out_pin}")
        inside = inside and in_grid(lib, inst.cell, in_pin, out_pin, w, pair[1],
                                    cand["slew"][pins[k]], cand["cap"][pins[k + 1]], ceff)
        stages.append(i_name)
        whens.append(w)
        for q, v in states[0].items():
            n = inst.conns[q]
            if n not in rpath.CONSTANTS:
                holds.append((i_name, q, v))
    name = re.sub(r"[^A-Za-z0-9]", "", inp) + "_" + re.sub(r"[^A-Za-z0-9]", "", outp)
    return name, inp, outp, stages, holds, inside, whens


def inside_with(lib, mod, cand, whens):
    """Every stage of cand (a run with another library) inside its grid, each stage's timing
    group the one of `whens` (compared by logic)."""
    pins = cand["pins"]
    insts = {i.name: i for i in mod.instances}
    for j, k in enumerate(range(1, len(pins) - 1, 2)):
        i_name, in_pin = pins[k].rsplit("/", 1)
        _, out_pin = pins[k + 1].rsplit("/", 1)
        cell = insts[i_name].cell
        ins, _outs = functions(lib, cell)
        pair = (cand["edges"][pins[k]], cand["edges"][pins[k + 1]])
        ceff = None
        for g in cand["groups"][(pins[k], pins[k + 1])]:
            if (g[0] is None) != (whens[j] is None):
                continue
            if g[0] is not None and not same_function(g[0], whens[j], ins):
                continue
            ceff = g[2].get(pair)
        if not in_grid(lib, cell, in_pin, out_pin, whens[j], pair[1], cand["slew"][pins[k]],
                       cand["cap"][pins[k + 1]], ceff):
            return False
    return True


def same_function(a, b, ins):
    ea, eb = logic.parse_function(a), logic.parse_function(b)
    return all(ea.evaluate(dict(zip(ins, v))) == eb.evaluate(dict(zip(ins, v)))
               for v in itertools.product((0, 1), repeat=len(ins)))


def in_grid(lib, cell, in_pin, out_pin, when, out_edge, slew, load, ceff):
    """True when the input slew lies in index_1 and the load and Ceff in index_2 of both tables
    of the output edge (cell_<edge>, <edge>_transition) of the timing group in_pin -> out_pin
    with that `when` (compared by logic; None: the group without `when`)."""
    ins, _outs = functions(lib, cell)
    arcs = []
    for a in lib["cells"][cell]["arcs"]:
        if a["pin"] != out_pin or a["related_pin"] != in_pin:
            continue
        if (a["when"] is None) != (when is None):
            continue
        if when is not None and not same_function(a["when"], when, ins):
            continue
        arcs.append(a)
    if len(arcs) != 1:
        raise IcmilError(f"{cell} {in_pin}->{out_pin} when {when}: {len(arcs)} timing groups")
    for t in (f"cell_{out_edge}", f"{out_edge}_transition"):
        s_idx, l_idx, _v = judge.table_axes(lib["header"], arcs[0]["tables"][t])
        if not (s_idx[0] <= slew <= s_idx[-1] and l_idx[0] <= load <= l_idx[-1]):
            return False
        if ceff is not None and not l_idx[0] <= ceff <= l_idx[-1]:
            return False
    return True


def text_of(block, lib_path, chosen, refused, receiver_holds, also=()):
    lines = [f"// Icmil timed paths of the routed block {block} (tests/cases/{block}.v, "
             f"{block}.spef), chosen by",
             f"// tests/cases/wired_block_select.py (OpenSTA with {Path(lib_path).name}, the SPEF and "
             f"sta/icmil.sdc): the latest",
             "// path to each output, latest first, then the latest further ones with every stage "
             "inside its grid, then the latest",
             "// further ones with every stage inside its grid with each library"
             + (f" (also {', '.join(Path(x).name for x in also)})" if also else "") + ";",
             "// side inputs and fan-out receivers' other inputs held as that script says.",
             f"// icmil-netlist {block}.v", f"// icmil-spef {block}.spef"]
    for r in refused:
        lines.append(f"// left out (the reference refuses it): {r}")
    for name, inp, outp, stages, holds, arrival, inside in chosen:
        lines.append(f"// {name}: OpenSTA arrival {arrival:.2f} ps at {outp} in the selection run; "
                     + ("every stage inside its grid there" if inside else
                        "a stage outside its grid there"))
        lines.append(f"// icmil-path {name} {inp} {outp} {' '.join(stages)}")
        for i, q, v in holds + receiver_holds.get(name, []):
            lines.append(f"// icmil-hold-pin {name} {i} {q} {v}")
    return "\n".join(lines) + "\n"


def receiver_holds(lib, mod, inp, stages, pins):
    """Holds of the fan-out receivers of a path: every instance input on the path input's net, a
    stage's output net or a stage's other output's net that is not the next stage's own input
    pin; per receiver, its other inputs in the first side state in which its input switches one
    of its outputs (those on a constant are left as they are)."""
    insts = {i.name: i for i in mod.instances}
    own = {tuple(pins[k].rsplit("/", 1)) for k in range(1, len(pins) - 1, 2)}
    loaded = {inp}
    for name in stages:
        inst = insts[name]
        _ins, outs = functions(lib, inst.cell)
        loaded |= {inst.conns[q] for q in outs}
    holds = []
    for inst in mod.instances:
        ins, outs = functions(lib, inst.cell)
        for q in ins:
            if inst.conns.get(q) in loaded and (inst.name, q) not in own:
                st = switching_states(ins, list(outs.values()), q)[0]
                holds += [(inst.name, x, v) for x, v in st.items()
                          if inst.conns[x] not in rpath.CONSTANTS]
    return holds


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--block", default="block_dp4")
    ap.add_argument("--liberty", type=Path, required=True)
    ap.add_argument("--count", type=int, default=3, help="the latest outputs' paths")
    ap.add_argument("--in-scope", type=int, default=2,
                    help="then the latest further outputs' paths with every stage inside its grid")
    ap.add_argument("--in-scope-all", type=int, default=1,
                    help="then the latest further ones with every stage inside its grid under "
                         "every library (--liberty and --also-inside)")
    ap.add_argument("--also-inside", type=Path, nargs="*", default=[],
                    help="further libraries (e.g. the other netlist kind's) for --in-scope-all")
    a = ap.parse_args(argv)
    netlist, spef = CASES / f"{a.block}.v", CASES / f"{a.block}.spef"
    mod = rpath.read_verilog(netlist.read_text(), str(netlist))
    lib = libread.read(a.liberty)
    cands = sorted(parse(run_sta(a.liberty.resolve(), netlist, spef, mod.name)),
                   key=lambda c: (-c["arrival"], c["pins"][-1]))
    others = []
    for extra in a.also_inside:
        runs = {tuple(c["pins"]): c for c in parse(run_sta(extra.resolve(), netlist, spef, mod.name))}
        others.append((libread.read(extra), runs))
    out = CASES / f"wired_{a.block}.paths"
    chosen, refused, rholds = [], [], {}
    for want_inside, count, every in ((False, a.count, False), (True, a.in_scope, False),
                                      (True, a.in_scope_all, True)):
        taken = 0
        for cand in cands:
            if taken == count:
                break
            name, inp, outp, stages, holds, inside, whens = choose(lib, mod, cand)
            if want_inside and inside and every:
                # the same path under every further library (OpenSTA's latest path to each
                # output there; a path that is not one of those is not taken)
                inside = all(tuple(cand["pins"]) in runs and
                             inside_with(lib2, mod, runs[tuple(cand["pins"])], whens)
                             for lib2, runs in others)
            if any(c[0] == name for c in chosen) or (want_inside and not inside):
                continue
            rec = receiver_holds(lib, mod, inp, stages, cand["pins"])
            one = (name, inp, outp, stages, holds, cand["arrival"], inside)
            with tempfile.TemporaryDirectory() as d:
                tmp = Path(d) / out.name
                for f in (netlist, spef):
                    (Path(d) / f.name).symlink_to(f)
                tmp.write_text(text_of(a.block, a.liberty, [one], [], {name: rec}))
                try:
                    rpath.load_paths(tmp)
                except IcmilError as e:
                    why = f"{name} ({inp} -> {outp}): {str(e).split(': ', 1)[-1]}"
                    if why not in refused:
                        refused.append(why)
                    continue
            chosen.append(one)
            rholds[name] = rec
            taken += 1
    out.write_text(text_of(a.block, a.liberty, chosen, refused, rholds, a.also_inside))
    rpath.load_paths(out)
    print(f"wrote {out.relative_to(REPO)}: {len(chosen)} paths "
          f"({', '.join(c[0] for c in chosen)}); {len(refused)} left out")


if __name__ == "__main__":
    main()
