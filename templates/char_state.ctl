* input pin {pin}, side inputs {state}
echo "ICMIL_STATE pin={pin} state={state}"
{alters}
let dy = $tt_{i1} - $tt_{i0}
if abs(dy) gt {vhalf}
  echo "ICMIL_SWITCH pin={pin} state={state}"
  foreach sl {slews}
    foreach cl {loads}
{edge_switch}
    end
  end
  set sl = {cap_slew}
  set cl = {cap_load}
{edge_switch_cap}
else
  echo "ICMIL_HOLD pin={pin} state={state}"
  set sl = {cap_slew}
  set cl = {cap_load}
{edge_hold_cap}
end
alter @V{pin}[pulse] = [ 0 0 0 1p 1p 1 2 ]
