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
  state; the outputs carry the loads asked for, or (held-output runs) are driven by ideal voltage
  sources at their starting levels.
"""
import itertools
from dataclasses import dataclass
from pathlib import Path

from .. import IcmilError
from . import kitread, measure, sim

SETTLE_TOL_FRAC = 0.02       # an output counts as settled within 2 % of VDD of its rail
LOGIC_TOL_FRAC = 0.10        # DC output within 10 % of VDD of a rail reads as that logic value
MAX_TSTOP_DOUBLINGS = 4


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


class CellRef:
    """Reference runs of one cell, netlist kind and corner; run folders under run_root."""

    def __init__(self, cell, kind, corner, run_root, netlist_path=None):
        self.cell, self.kind = cell, kind
        self.env = sim.env_for(corner)
        self.netlist = kitread.read_cell(cell, kind, netlist_path)
        self.inputs, self.outputs = kitread.port_roles(cell)
        names = {p.upper() for p in self.netlist.ports} - set(kitread.SUPPLY_PORTS)
        if names != {p.upper() for p in self.inputs + self.outputs}:
            raise IcmilError(f"{cell}: {kind} netlist ports {sorted(names)} differ from the plain "
                             f"netlist's {sorted(self.inputs + self.outputs)}")
        self.run_root = Path(run_root) / sim.safe_name(cell) / kind
        self._truth = None

    # ---- logic ----------------------------------------------------------------------------
    def truth(self):
        """{input combination (tuple of 0/1 in self.inputs order): {output: 0/1}} from one DC run."""
        if self._truth is None:
            combos = list(itertools.product((0, 1), repeat=len(self.inputs)))
            text, vectors = sim.op_deck(self.env, self.netlist, combos, self.inputs, self.outputs,
                                        "op.txt")
            out = sim.run_deck(text, self.run_root / "truth", "op.txt", env=self.env)
            data = measure.read_wrdata(out, vectors, scale=None)
            table = {}
            for k, combo in enumerate(combos):
                row = {}
                for p in self.outputs:
                    v = float(data[f"v(c{k}_{p.lower()})"][0])
                    if v > (1 - LOGIC_TOL_FRAC) * self.env.vdd:
                        row[p] = 1
                    elif v < LOGIC_TOL_FRAC * self.env.vdd:
                        row[p] = 0
                    else:
                        raise IcmilError(f"{self.cell} {self.kind}: output {p} = {v:.4g} V at "
                                         f"inputs {dict(zip(self.inputs, combo))}: not a logic level")
                table[combo] = row
            self._truth = table
        return self._truth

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
    def _tran(self, key, pin, rising, side, loads, t_ramp, tstop, held=None):
        """held: {output pin: volts}: outputs driven by an ideal voltage source (no load)."""
        v0, v1 = (0.0, self.env.vdd) if rising else (self.env.vdd, 0.0)
        sides = {p: self.env.vdd * b for p, b in side.items()}
        for p, v in (held or {}).items():
            if p in sides or p == pin or p in loads:
                raise IcmilError(f"{self.cell}: output {p} held by a source is also driven or loaded")
            sides[p] = v
        text, vectors = sim.tran_deck(self.env, self.netlist, pin, v0, v1, t_ramp, sides, loads,
                                      tstop, "wave.txt")
        out = sim.run_deck(text, self.run_root / sim.safe_name(key), "wave.txt", env=self.env)
        return measure.read_wrdata(out, vectors), vectors

    def timing_point(self, pin, rising, side, out, slew_s, load_f, th, key=None):
        """One reference run: returns dict(delay_s, transition_s, out_rising, sense)."""
        if not (slew_s > 0 and load_f >= 0):
            raise IcmilError(f"bad timing point slew={slew_s} load={load_f}")
        sense = self.sense(pin, out, side)
        out_rising = rising if sense == "positive_unate" else not rising
        vdd = self.env.vdd
        t_ramp = th.ramp_time(slew_s, rising)
        tstop = sim.T0_S + t_ramp + 100e-12 + 20e-12 * (load_f / 1e-15)
        key = key or f"t_{pin}_{'r' if rising else 'f'}_{slew_s:.4g}_{load_f:.4g}"
        what = f"{self.cell} {self.kind} {pin}{'↑' if rising else '↓'}->{out} slew={slew_s * 1e12:.4g}ps " \
               f"load={load_f * 1e15:.4g}fF"
        for _ in range(MAX_TSTOP_DOUBLINGS + 1):
            w, vectors = self._tran(key, pin, rising, side, {out: load_f}, t_ramp, tstop)
            vo = w[f"v({sim.net(out)})"]
            start = 0.0 if out_rising else vdd
            end = vdd if out_rising else 0.0
            if abs(vo[0] - start) > SETTLE_TOL_FRAC * vdd:
                raise IcmilError(f"{what}: output starts at {vo[0]:.4g} V, not {start:.4g} V")
            if abs(vo[-1] - end) <= SETTLE_TOL_FRAC * vdd:
                break
            tstop *= 2
        else:
            raise IcmilError(f"{what}: output not settled by {tstop * 1e12:.4g} ps")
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
        output `out`, one run (pin_cap_run with that one load)."""
        return self.pin_cap_run(pin, rising, side, slew_s, th, loads={out: load_f}, key=key)

    def pin_cap_run(self, pin, rising, side, slew_s, th, loads=None, held=(), key=None):
        """Input capacitance (farad) of `pin` on one edge, one run from the DC operating point of
        its initial state (pin at its starting rail, side inputs at `side`).

        loads: {output: farad} to ground; held: outputs driven instead by an ideal voltage source
        at their starting level (the truth table's value with `pin` at its starting rail). Every
        output is either loaded or held. A loaded output that does not start at its truth-table
        level (within 2 % of VDD) is an error."""
        loads = dict(loads or {})
        held = list(held)
        if set(loads) | set(held) != set(self.outputs) or set(loads) & set(held):
            raise IcmilError(f"{self.cell}: outputs {self.outputs}: loaded {sorted(loads)} and held "
                             f"{sorted(held)} must each name every output once")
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
