      * output {out}: levels before each input edge and at the end; crossings where it switches
      meas tran y0o{o} find v({out}) at=$&e1
      meas tran y1o{o} find v({out}) at=$&e2pre
      meas tran y2o{o} find v({out}) at=$&eend
      if sw{o} eq 1
        meas tran tiro{o} when v({pin})={vin} cross=1 td=$&e1
        meas tran tifo{o} when v({pin})={vin} cross=1 td=$&e2
        * the output's thresholds on the transition itself: the LAST crossing in the output's
        * direction within the edge's own window (from its input edge to the next one, or to the
        * end): a fast input edge can couple into the output and carry it past a threshold before
        * the transition (the first crossing would measure that bump), and the other edge's bump
        * must not count either (measured: FAx1_ASAP7_75t_R CI->SN, A=0, B=1, TT extracted, 5 ps:
        * without the window the rise transition read 327 ps, SN's bump after the falling input)
        if y1o{o} > y0o{o}
          meas tran toro{o} when v({out})={vout} rise=LAST from=$&e1 to=$&e2
          meas tran tlro{o} when v({out})={vlo} rise=LAST from=$&e1 to=$&e2
          meas tran turo{o} when v({out})={vhi} rise=LAST from=$&e1 to=$&e2
          meas tran tofo{o} when v({out})={vout} fall=LAST from=$&e2
          meas tran tlfo{o} when v({out})={vlo} fall=LAST from=$&e2
          meas tran tufo{o} when v({out})={vhi} fall=LAST from=$&e2
        else
          meas tran toro{o} when v({out})={vout} fall=LAST from=$&e1 to=$&e2
          meas tran tlro{o} when v({out})={vlo} fall=LAST from=$&e1 to=$&e2
          meas tran turo{o} when v({out})={vhi} fall=LAST from=$&e1 to=$&e2
          meas tran tofo{o} when v({out})={vout} rise=LAST from=$&e2
          meas tran tlfo{o} when v({out})={vlo} rise=LAST from=$&e2
          meas tran tufo{o} when v({out})={vhi} rise=LAST from=$&e2
        end
        * the first crossings after each input edge, for the record of what the last crossing moved
        meas tran tlro1{o} when v({out})={vlo} cross=1 td=$&e1
        meas tran turo1{o} when v({out})={vhi} cross=1 td=$&e1
        meas tran tlfo1{o} when v({out})={vlo} cross=1 td=$&e2
        meas tran tufo1{o} when v({out})={vhi} cross=1 td=$&e2
        echo "ICMIL_TR pin={pin} state={state} out={out} sl=$sl cl=$cl y0=$&y0o{o} y1=$&y1o{o} y2=$&y2o{o} ti_r=$&tiro{o} to_r=$&toro{o} tl_r=$&tlro{o} tu_r=$&turo{o} ti_f=$&tifo{o} to_f=$&tofo{o} tl_f=$&tlfo{o} tu_f=$&tufo{o} tl1_r=$&tlro1{o} tu1_r=$&turo1{o} tl1_f=$&tlfo1{o} tu1_f=$&tufo1{o}"
      else
        echo "ICMIL_TRH pin={pin} state={state} out={out} sl=$sl cl=$cl y0=$&y0o{o} y1=$&y1o{o} y2=$&y2o{o}"
      end
