* input pin {pin}: number of side-input states in which no output switches (truth table above)
let nhold_{k} = 0
{counts}
echo "ICMIL_PIN pin={pin} holding_states=$&nhold_{k}"
