    * pin-capacitance run ({kind}): one {edge} input edge, from the DC operating point of its
    * initial state; slew $sl (lower to upper threshold), load {load} on every output. qa and qb: the
    * linear ramp's crossings of the slew_lower and slew_upper thresholds, the bounds of the charge integral.
    let tr = $sl * {ramp_per_slew}
    let tstop = {td} + tr + {settle_base} + tr + {settle_per_load} * {load}
    let qa = {td} + tr * {qa_frac}
    let qb = {td} + tr * {qb_frac}
    let tend = tstop - 1e-12
{load_alters}
{hold_levels}
    alter @V{pin}[pulse] = [ {v0} {v1} {td} $&tr $&tr 1 2 ]
    * this kind of run's simulation settings (icmil/characterise.py, RUN_OPTIONS and TMAX_S)
    option {run_options}
    tran {tstep} $&tstop 0 {tmax}
    meas tran q integ i(V{pin}) from=$&qa to=$&qb
{out_meas}
    echo "ICMIL_CAP kind={kind} pin={pin} state={state} edge={edge} sl=$sl cl={load} q=$&q{out_echo}"
    destroy all
