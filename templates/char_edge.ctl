      * timing run: one rising then one falling input ramp; slew $sl (lower to upper threshold), load $cl
      let tr = $sl * {ramp_per_slew}
      let settle = {settle_base} + tr + {settle_per_load} * $cl
      let e1 = {td}
      let pw = settle
      let e2 = e1 + tr + pw
      let tstop = e2 + tr + settle
      let e2pre = e2 - 1e-12
      let eend = tstop - 1e-12
      alter CLOAD $cl
      alter @V{pin}[pulse] = [ 0 {vdd} $&e1 $&tr $&tr $&pw $&tstop ]
      * this kind of run's simulation settings (icmil/characterise.py, RUN_OPTIONS and TMAX_S)
      option {run_options}
      tran {tstep} $&tstop 0 {tmax}
      meas tran y0 find v({out}) at=$&e1
      meas tran y1 find v({out}) at=$&e2pre
      meas tran y2 find v({out}) at=$&eend
{timing_meas}      echo "ICMIL_TR pin={pin} state={state} sl=$sl cl=$cl y0=$&y0 y1=$&y1 y2=$&y2{timing_echo}"
      destroy all
