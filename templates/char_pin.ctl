* input pin {pin}: number of side-input states that hold the output (truth table above)
let nhold_{k} = 0
{counts}
echo "ICMIL_PIN pin={pin} holding_states=$&nhold_{k}"
