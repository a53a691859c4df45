      * one rising then one falling input ramp; slew $sl (lower to upper threshold), load $cl
      let tr = $sl * {ramp_per_slew}
      let settle = {settle_base} + tr + {settle_per_load} * $cl
      let e1 = {td}
      let pw = settle
      let e2 = e1 + tr + pw
      let tstop = e2 + tr + settle
      let qa_r = e1 + tr * {lower_frac}
      let qb_r = e1 + tr * {upper_frac}
      let qa_f = e2 + tr * (1 - {upper_frac})
      let qb_f = e2 + tr * (1 - {lower_frac})
      let e2pre = e2 - 1e-12
      let eend = tstop - 1e-12
      alter CLOAD $cl
      alter @V{pin}[pulse] = [ 0 {vdd} $&e1 $&tr $&tr $&pw $&tstop ]
      tran {tstep} $&tstop 0 {tmax}
      meas tran q_r integ i(V{pin}) from=$&qa_r to=$&qb_r
      meas tran q_f integ i(V{pin}) from=$&qa_f to=$&qb_f
      meas tran y0 find v({out}) at=$&e1
      meas tran y1 find v({out}) at=$&e2pre
      meas tran y2 find v({out}) at=$&eend
{timing_meas}      echo "ICMIL_{tag} pin={pin} state={state} sl=$sl cl=$cl q_r=$&q_r q_f=$&q_f y0=$&y0 y1=$&y1 y2=$&y2{timing_echo}"
      destroy all
