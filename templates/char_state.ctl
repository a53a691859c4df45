* input pin {pin}, side inputs {state}
echo "ICMIL_STATE pin={pin} state={state}"
{alters}
* which outputs switch when {pin} flips in this state (truth table above)
let nsw = 0
{flags}
if nsw gt 0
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
{hold_on}
    foreach sl {cap_slews}
{cap_source}
    end
{hold_off}
  end
else
  echo "ICMIL_HOLD pin={pin} state={state}"
  foreach sl {cap_slews}
{cap_hold}
  end
end
alter @V{pin}[pulse] = [ 0 0 0 1p 1p 1 2 ]
