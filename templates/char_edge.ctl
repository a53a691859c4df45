      * timing run: one rising then one falling input ramp; slew $sl (lower to upper threshold), load $cl
      * on every output
      let tr = $sl * {ramp_per_slew}
      let settle = {settle_base} + tr + {settle_per_load} * $cl
      let e1 = {td}
      let pw = settle
      let e2 = e1 + tr + pw
      let tstop = e2 + tr + settle
      let e2pre = e2 - 1e-12
      let eend = tstop - 1e-12
{load_alters}
      alter @V{pin}[pulse] = [ 0 {vdd} $&e1 $&tr $&tr $&pw $&tstop ]
      * this kind of run's simulation settings (icmil/characterise.py, RUN_OPTIONS and TMAX_S)
      option {run_options}
      tran {tstep} $&tstop 0 {tmax}
{outputs}
      destroy all
