* input pin {pin}, side inputs {state}
echo "ICMIL_STATE pin={pin} state={state}"
{alters}
let dy = ($tt_{i1}) - ($tt_{i0})
if abs(dy) gt {vhalf}
  echo "ICMIL_SWITCH pin={pin} state={state}"
  foreach sl {slews}
    foreach cl {loads}
{edge_switch}
    end
  end
  foreach sl {cap_slews}
{cap_switch}
  end
  if nhold_{k} eq 0
    alter CHOLD {c_hold}
    foreach sl {cap_slews}
{cap_source}
    end
    alter CHOLD 0
  end
else
  echo "ICMIL_HOLD pin={pin} state={state}"
  foreach sl {cap_slews}
{cap_hold}
  end
end
alter @V{pin}[pulse] = [ 0 0 0 1p 1p 1 2 ]
