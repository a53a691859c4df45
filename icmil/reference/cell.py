"""Transistor-level reference of one cell: DC truth table, side-input states, one timing point,
one pin-capacitance run. Uses only the reference's own netlist reader, decks and measurement.

Conventions (Liberty, read from the header of the Liberty under test):
- input slew s (library units): the ramp's time between the slew thresholds of its edge is
  s * slew_derate_from_library; the ramp is linear, so its full swing takes that / (upper-lower).
- delay: input crossing input_threshold_pct_<input edge> to output crossing
  output_threshold_pct_<output edge>.
- output transition: time between the slew thresholds of the output edge / slew_derate_from_library.
- pin capacitance: |integral of the input source current| between the input's crossings of the
  slew thresholds of its edge, divided by (upper - lower) * VDD (Icmil specification, [pin_capacitance]).
  One run per pin, edge and side-input state, each from the DC operating point of its initial
  state; every output carries the load asked for it, or (held-output runs) every output is driven
  by an ideal voltage source at its starting level.

Cells with several outputs (FAx1_ASAP7_75t_R: CON and SN): in a timing run every output carries
the same load, the one asked for the measured output; the delay and transition are those of the
output asked for. Side states of a pin over all outputs (pin_states): switching if any output
switches when the pin toggles, holding if none does; per output (side_states): the states in which
that output follows or opposes the pin.

DC truth table (truth): one operating point per input combination (one deck each, so that a
combination whose operating point needs sim.RETRY_OPTIONS is run again alone: FAx1_ASAP7_75t_R at
FF, plain, failed every option set with all eight combinations in one deck), in two copies of the
cell, one with every output pulled to VSS and one with every output pulled to VDD through
PULL_OHM. A driven output reads the same logic level in both (within LOGIC_TOL_FRAC of VDD of a
rail); an output that differs between the two copies floats, and one off both rails is no logic
level: either is an IcmilError naming the cell, the netlist kind, the output and the input state.
"""
import dataclasses
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .. import IcmilError
from . import kitread, measure, sim

SETTLE_TOL_FRAC = 0.02       # an output counts as settled within 2 % of VDD of its rail
LOGIC_TOL_FRAC = 0.10        # DC output within 10 % of VDD of a rail reads as that logic value
SHORT_BELOW_OHM = 1e-3       # resistors of the extracted netlists below this are written as shorts
PULL_OHM = 10e6              # pull of each output in the DC runs: a driven output moves by
                             # R_on / PULL_OHM of VDD, a floating one goes to the pull's rail
TSTOP_BOUND_FACTOR = 16      # a timing run that has not settled by 16 times the estimate below fails


def tstop_bound_s(t_ramp, load_f):
    """The time bound of a timing run: 16 x (ramp start + ramp + 100 ps + 20 ps per fF of load).
    The run itself stops once its output has settled (CellRef.timing_point)."""
    return TSTOP_BOUND_FACTOR * (sim.T0_S + t_ramp + 100e-12 + 20e-12 * (load_f / 1e-15))


TIMING_TMAX_S = 1e-12         # largest time step of a timing run (pin-capacitance runs: sim.TMAX_S)
# Measured (ngspice 45, TT): the unseen gate's points on the kit's shipped TT Liberty cut to the nine
# cells of the first list, run with the largest time step 0.2 ps and 1 ps: plain netlists, 920
# values (454 runs), the largest change 0.069 ps (0.35 of 0.5 % or 0.2 ps, a tenth of the unseen
# limit), ngspice CPU 548 s -> 146 s; extracted netlists of BUFx4, NOR3, XOR2, INVx8 and OR2x2, 188
# values, the largest change 0.050 ps, 50 s -> 17 s. The step is still set shorter by ngspice's
# truncation-error control on the edges (reltol=1e-4).


def step_bound_s(t_ramp):
    """The largest time step of a timing run (TIMING_TMAX_S, whatever the ramp)."""
    return TIMING_TMAX_S


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    lower_fall: float
    upper_rise: float
    upper_fall: float
    derate: float

    @classmethod
    def from_header(cls, h):
        keys = dict(input_rise="input_threshold_pct_rise", input_fall="input_threshold_pct_fall",
                    output_rise="output_threshold_pct_rise", output_fall="output_threshold_pct_fall",
                    lower_rise="slew_lower_threshold_pct_rise",
                    lower_fall="slew_lower_threshold_pct_fall",
                    upper_rise="slew_upper_threshold_pct_rise",
                    upper_fall="slew_upper_threshold_pct_fall",
                    derate="slew_derate_from_library")
        vals = {}
        for k, hk in keys.items():
            v = h.get(hk)
            if not isinstance(v, (int, float)):
                raise IcmilError(f"Liberty header has no numeric {hk} (got {v!r})")
            vals[k] = float(v)
        for k in keys:
            if k != "derate" and not 0 < vals[k] < 100:
                raise IcmilError(f"Liberty header {keys[k]} = {vals[k]} is not a percentage in (0, 100)")
        if not vals["derate"] > 0:
            raise IcmilError(f"Liberty header slew_derate_from_library = {vals['derate']} is not > 0")
        for e in ("rise", "fall"):
            if not vals["lower_" + e] < vals["upper_" + e]:
                raise IcmilError(f"Liberty header slew thresholds of {e}: lower not below upper")
        return cls(**vals)

    def slew_levels(self, rising):
        e = "rise" if rising else "fall"
        return getattr(self, "lower_" + e) / 100.0, getattr(self, "upper_" + e) / 100.0

    def ramp_time(self, slew_s, rising):
        lo, hi = self.slew_levels(rising)
        return slew_s * self.derate / (hi - lo)


_RES_RE = re.compile(r"^([Rr]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def short_tiny_resistors(netlist, below=SHORT_BELOW_OHM):
    """The netlist with each resistor line `R.. a b value` whose value is below `below` ohm
    written as a 0 V source `VSHORT_R.. a b 0` (a short through which ngspice solves the current).

    The kit's extracted netlists of OR2x2_ASAP7_75t_R, BUFx4_ASAP7_75t_SL, NOR3xp33_ASAP7_75t_L and
    FAx1_ASAP7_75t_R hold 1e-5 ohm resistors (a conductance of 1e5 S). Measured
    once (ngspice 45, TT, reltol=1e-4) on the pin-capacitance runs of every sensitising state of
    the nine cells, extracted (172 runs): with them as written, every solver and option set tried
    (sparse, klu, rshunt=1e10, vntol=3e-5, klu with rshunt=1e10) failed the transient operating
    point, or stalled in its time steps until the 300 s time-out, in 3 to 20 runs, and no one of
    them ran all; with them shorted, the default solver failed 6 (FAx1, all inputs high), each of
    which ran with klu (sim.RETRY_OPTIONS), and none stalled. A 1e-5 ohm resistor carrying 1 mA
    drops 10 nV."""
    lines, n = [], 0
    for line in netlist.text.splitlines():
        m = _RES_RE.match(line)
        if m:
            try:
                value = float(m.group(4))
            except ValueError:
                value = None            # a parameter or unit: kept as written
            if value is not None and 0 <= value < below:
                lines.append(f"VSHORT_{m.group(1)} {m.group(2)} {m.group(3)} 0")
                n += 1
                continue
        lines.append(line)
    if not n:
        return netlist
    return dataclasses.replace(netlist, text="\n".join(lines) + "\n")


class CellRef:
    """Reference runs of one cell, netlist kind and corner; run folders under run_root."""

    def __init__(self, cell, kind, corner, run_root, netlist_path=None):
        self.cell, self.kind = cell, kind
        self.env = sim.env_for(corner)
        self.netlist = short_tiny_resistors(kitread.read_cell(cell, kind, netlist_path))
        self.inputs, self.outputs = kitread.port_roles(cell)
        names = {p.upper() for p in self.netlist.ports} - set(kitread.SUPPLY_PORTS)
        if names != {p.upper() for p in self.inputs + self.outputs}:
            raise IcmilError(f"{cell}: {kind} netlist ports {sorted(names)} differ from the plain "
                             f"netlist's {sorted(self.inputs + self.outputs)}")
        self.run_root = Path(run_root) / sim.safe_name(cell) / kind
        self._truth = None

    # ---- logic ----------------------------------------------------------------------------
    def truth(self):
        """{input combination (tuple of 0/1 in self.inputs order): {output: 0/1}} from one DC run
        (see the module text: every output pulled down in one copy and up in another)."""
        if self._truth is None:
            sim.ngspice_exe()              # a missing ngspice is named as such, not as a state
            combos = list(itertools.product((0, 1), repeat=len(self.inputs)))
            table = {}
            for combo in combos:
                row = {}
                state = ",".join(f"{p}={b}" for p, b in zip(self.inputs, combo))
                text, vectors = sim.op_deck(self.env, self.netlist, [combo], self.inputs,
                                            self.outputs, "op.txt", pull_ohm=PULL_OHM)
                outs = [v for v in vectors if v.startswith("v(")]

                def valid(path, vectors=vectors, outs=outs):
                    sim.check_start(measure.read_wrdata(path, vectors, scale=None),
                                    self.env.vdd, outs)
                try:
                    out = sim.run_deck(text, self.run_root / "truth" / sim.safe_name(state),
                                       "op.txt", env=self.env, validate=valid)
                except IcmilError as e:
                    raise IcmilError(f"{self.cell} {self.kind}: no DC operating point at inputs "
                                     f"{state}, so the cell's function cannot be read in this "
                                     f"state ({e})") from None
                data = measure.read_wrdata(out, vectors, scale=None)
                for p in self.outputs:
                    v_dn = float(data[sim.op_vector(0, p, "dn")][0])
                    v_up = float(data[sim.op_vector(0, p, "up")][0])
                    levels = [self._logic(v) for v in (v_dn, v_up)]
                    what = (f"{self.cell} {self.kind}: output {p} at inputs {state}: {v_dn:.4g} V "
                            f"pulled to VSS, {v_up:.4g} V pulled to VDD through "
                            f"{PULL_OHM / 1e6:g} MOhm")
                    if levels[0] is not None and levels[0] == levels[1]:
                        row[p] = levels[0]
                    elif levels[0] is not None and levels[1] is not None:
                        raise IcmilError(f"{what}: the output floats (follows the pull), so the "
                                         f"cell's function cannot be read in this state")
                    else:
                        raise IcmilError(f"{what}: not a logic level (within "
                                         f"{LOGIC_TOL_FRAC * 100:g} % of VDD of a rail), so the "
                                         f"cell's function cannot be read in this state")
                table[combo] = row
            self._truth = table
        return self._truth

    def _logic(self, v):
        if v > (1 - LOGIC_TOL_FRAC) * self.env.vdd:
            return 1
        if v < LOGIC_TOL_FRAC * self.env.vdd:
            return 0
        return None

    def _value(self, pin, side, value):
        full = dict(side, **{pin: value})
        return self.truth()[tuple(full[p] for p in self.inputs)]

    def side_states(self, pin, out):
        """(switching, holding): lists of side-input states {pin: 0/1} in a fixed order
        (binary count over the other inputs); switching = output follows `pin`, holding = the
        output stays constant while `pin` toggles."""
        others = [p for p in self.inputs if p != pin]
        if pin not in self.inputs:
            raise IcmilError(f"{self.cell}: {pin} is not an input of the reference netlist")
        sw, hold = [], []
        for combo in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, combo))
            (sw if self._value(pin, side, 0)[out] != self._value(pin, side, 1)[out] else hold).append(side)
        return sw, hold

    def pin_states(self, pin):
        """(switching, holding) side-input states of `pin` over all outputs of the cell, each a
        list of {side pin: 0/1} in binary-count order of the other inputs: switching = at least
        one output changes when `pin` toggles, holding = no output changes."""
        if pin not in self.inputs:
            raise IcmilError(f"{self.cell}: {pin} is not an input of the reference netlist")
        others = [p for p in self.inputs if p != pin]
        sw, hold = [], []
        for combo in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, combo))
            lo, hi = self._value(pin, side, 0), self._value(pin, side, 1)
            (sw if any(lo[o] != hi[o] for o in self.outputs) else hold).append(side)
        return sw, hold

    def state_label(self, pin, side):
        """'A=1,B=0' (side pins in the netlist's input order) or '-' for no side input."""
        if set(side) != {p for p in self.inputs if p != pin}:
            raise IcmilError(f"{self.cell}: side state {side} does not name every other input of {pin}")
        return ",".join(f"{p}={int(side[p])}" for p in self.inputs if p != pin) or "-"

    def sense(self, pin, out, side):
        """'positive_unate' or 'negative_unate' of pin -> out under that side state."""
        lo, hi = self._value(pin, side, 0)[out], self._value(pin, side, 1)[out]
        if lo == hi:
            raise IcmilError(f"{self.cell}: {pin} does not switch {out} with side inputs {side}")
        return "positive_unate" if hi > lo else "negative_unate"

    # ---- transient runs -------------------------------------------------------------------
    def _tran(self, key, pin, rising, side, loads, t_ramp, tstop, held=None, tmax=sim.TMAX_S,
              stop=None):
        """held: {output pin: volts}: outputs driven by an ideal voltage source (no load)."""
        v0, v1 = (0.0, self.env.vdd) if rising else (self.env.vdd, 0.0)
        sides = {p: self.env.vdd * b for p, b in side.items()}
        for p, v in (held or {}).items():
            if p in sides or p == pin or p in loads:
                raise IcmilError(f"{self.cell}: output {p} held by a source is also driven or loaded")
            sides[p] = v
        text, vectors = sim.tran_deck(self.env, self.netlist, pin, v0, v1, t_ramp, sides, loads,
                                      tstop, "wave.txt", tmax=tmax, stop=stop)
        nodes = [v for v in vectors if v.startswith("v(")]

        def valid(path):
            sim.check_start(measure.read_wrdata(path, vectors), self.env.vdd, nodes)
        out = sim.run_deck(text, self.run_root / sim.safe_name(key), "wave.txt", env=self.env,
                           stop_expected=stop is not None, validate=valid)
        return measure.read_wrdata(out, vectors), vectors

    def timing_point(self, pin, rising, side, out, slew_s, load_f, th, key=None, tmax=None):
        """One reference run of pin -> out: every output of the cell carries load_f (the other
        outputs too, see the module text). Returns dict(delay_s, transition_s, out_rising, sense).

        The run ends once the input ramp is over and `out` is within SETTLE_TOL_FRAC of VDD of
        its end rail (a `stop when` breakpoint), or at a time bound (tstop_bound_s) at which it
        has not settled: an error. tmax: the largest time step (default step_bound_s)."""
        if not (slew_s > 0 and load_f >= 0):
            raise IcmilError(f"bad timing point slew={slew_s} load={load_f}")
        if out not in self.outputs:
            raise IcmilError(f"{self.cell}: {out} is not an output of the reference netlist "
                             f"({', '.join(self.outputs)})")
        sense = self.sense(pin, out, side)
        out_rising = rising if sense == "positive_unate" else not rising
        vdd = self.env.vdd
        t_ramp = th.ramp_time(slew_s, rising)
        tstop = tstop_bound_s(t_ramp, load_f)
        tmax = step_bound_s(t_ramp) if tmax is None else tmax
        key = key or f"t_{pin}_{'r' if rising else 'f'}_{slew_s:.4g}_{load_f:.4g}"
        what = f"{self.cell} {self.kind} {pin}{'↑' if rising else '↓'}->{out} slew={slew_s * 1e12:.4g}ps " \
               f"load={load_f * 1e15:.4g}fF"
        start = 0.0 if out_rising else vdd
        end = vdd if out_rising else 0.0
        level = (1 - SETTLE_TOL_FRAC) * vdd if out_rising else SETTLE_TOL_FRAC * vdd
        w, vectors = self._tran(key, pin, rising, side, {o: load_f for o in self.outputs},
                                t_ramp, tstop, tmax=tmax,
                                stop=(sim.T0_S + t_ramp, out, out_rising, level))
        vo = w[f"v({sim.net(out)})"]
        if abs(vo[0] - start) > SETTLE_TOL_FRAC * vdd:
            raise IcmilError(f"{what}: output starts at {vo[0]:.4g} V, not {start:.4g} V")
        if abs(vo[-1] - end) > SETTLE_TOL_FRAC * vdd:
            raise IcmilError(f"{what}: output not settled by {w['time'][-1] * 1e12:.4g} ps "
                             f"({vo[-1]:.4g} V)")
        t = w["time"]
        vi = w[f"v({sim.net(pin)})"]
        in_pct = th.input_rise if rising else th.input_fall
        out_pct = th.output_rise if out_rising else th.output_fall
        t_in = measure.edge_time(t, vi, vdd * in_pct / 100, rising, what + " input")
        t_out = measure.edge_time(t, vo, vdd * out_pct / 100, out_rising, what + " output")
        lo, hi = th.slew_levels(out_rising)
        tr = measure.transition_time(t, vo, lo * vdd, hi * vdd, out_rising, what + " output")
        return dict(delay_s=t_out - t_in, transition_s=tr / th.derate, out_rising=out_rising,
                    sense=sense)

    def pin_cap(self, pin, rising, side, out, slew_s, load_f, th, key=None):
        """Input capacitance (farad) of `pin` on one edge with side inputs `side` and `load_f` on
        every output (`out` must be one of them), one run (pin_cap_run with those loads)."""
        if out not in self.outputs:
            raise IcmilError(f"{self.cell}: {out} is not an output of the reference netlist")
        return self.pin_cap_run(pin, rising, side, slew_s, th,
                                loads={o: load_f for o in self.outputs}, key=key)

    def pin_cap_run(self, pin, rising, side, slew_s, th, loads=None, held=(), key=None):
        """Input capacitance (farad) of `pin` on one edge, one run from the DC operating point of
        its initial state (pin at its starting rail, side inputs at `side`).

        loads: {output: farad} to ground; held: outputs driven instead by an ideal voltage source
        at their starting level (the truth table's value with `pin` at its starting rail). Every
        output is loaded, or every output is held. A loaded output that does not start at its
        truth-table level (within 2 % of VDD) is an error."""
        loads = dict(loads or {})
        held = list(held)
        if set(loads) | set(held) != set(self.outputs) or set(loads) & set(held):
            raise IcmilError(f"{self.cell}: outputs {self.outputs}: loaded {sorted(loads)} and held "
                             f"{sorted(held)} must each name every output once")
        if held and set(held) != set(self.outputs):
            raise IcmilError(f"{self.cell}: a held-output run holds every output "
                             f"({', '.join(self.outputs)}), not {', '.join(held)} only")
        if not slew_s > 0 or any(not c >= 0 for c in loads.values()):
            raise IcmilError(f"bad pin-capacitance point slew={slew_s} loads={loads}")
        vdd = self.env.vdd
        start = self._value(pin, side, 0 if rising else 1)
        t_ramp = th.ramp_time(slew_s, rising)
        tstop = sim.T0_S + t_ramp + 10e-12
        key = key or (f"c_{pin}_{'r' if rising else 'f'}_"
                      f"{'_'.join(f'{p}{b}' for p, b in side.items())}{'_held' if held else ''}")
        what = f"{self.cell} {self.kind} {pin}{'↑' if rising else '↓'} side={side}" + \
            (f" outputs {held} held" if held else "")
        w, vectors = self._tran(key, pin, rising, side, loads, t_ramp, tstop,
                                held={o: vdd * start[o] for o in held})
        for o in loads:
            v0 = float(w[f"v({sim.net(o)})"][0])
            if abs(v0 - vdd * start[o]) > SETTLE_TOL_FRAC * vdd:
                raise IcmilError(f"{what}: output {o} starts at {v0:.4g} V, not at its DC level "
                                 f"{vdd * start[o]:.4g} V")
        return charge_capacitance(w["time"], w[f"v({sim.net(pin)})"], w["i(vin)"], vdd,
                                  *th.slew_levels(rising), rising, what)


def charge_capacitance(t, v, i, vdd, lo_frac, hi_frac, rising, what):
    """|integral of i| between v's crossings of lo_frac*vdd and hi_frac*vdd / ((hi-lo)*vdd)."""
    ta = measure.edge_time(t, v, lo_frac * vdd, rising, what + " lower threshold")
    tb = measure.edge_time(t, v, hi_frac * vdd, rising, what + " upper threshold")
    t0, t1 = min(ta, tb), max(ta, tb)
    q = measure.integrate(t, i, t0, t1)
    return abs(q) / ((hi_frac - lo_frac) * vdd)
