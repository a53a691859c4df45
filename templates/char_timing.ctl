      meas tran ti_r when v({pin})={vin} cross=1 td=$&e1
      meas tran to_r when v({out})={vout} cross=1 td=$&e1
      meas tran tl_r when v({out})={vlo} cross=1 td=$&e1
      meas tran tu_r when v({out})={vhi} cross=1 td=$&e1
      meas tran ti_f when v({pin})={vin} cross=1 td=$&e2
      meas tran to_f when v({out})={vout} cross=1 td=$&e2
      meas tran tl_f when v({out})={vlo} cross=1 td=$&e2
      meas tran tu_f when v({out})={vhi} cross=1 td=$&e2
