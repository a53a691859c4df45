      * output {out}: levels before each input edge and at the end; crossings where it switches
      meas tran y0o{o} find v({out}) at=$&e1
      meas tran y1o{o} find v({out}) at=$&e2pre
      meas tran y2o{o} find v({out}) at=$&eend
      if sw{o} eq 1
        meas tran tiro{o} when v({pin})={vin} cross=1 td=$&e1
        meas tran toro{o} when v({out})={vout} cross=1 td=$&e1
        meas tran tlro{o} when v({out})={vlo} cross=1 td=$&e1
        meas tran turo{o} when v({out})={vhi} cross=1 td=$&e1
        meas tran tifo{o} when v({pin})={vin} cross=1 td=$&e2
        meas tran tofo{o} when v({out})={vout} cross=1 td=$&e2
        meas tran tlfo{o} when v({out})={vlo} cross=1 td=$&e2
        meas tran tufo{o} when v({out})={vhi} cross=1 td=$&e2
        echo "ICMIL_TR pin={pin} state={state} out={out} sl=$sl cl=$cl y0=$&y0o{o} y1=$&y1o{o} y2=$&y2o{o} ti_r=$&tiro{o} to_r=$&toro{o} tl_r=$&tlro{o} tu_r=$&turo{o} ti_f=$&tifo{o} to_f=$&tofo{o} tl_f=$&tlfo{o} tu_f=$&tufo{o}"
      else
        echo "ICMIL_TRH pin={pin} state={state} out={out} sl=$sl cl=$cl y0=$&y0o{o} y1=$&y1o{o} y2=$&y2o{o}"
      end
