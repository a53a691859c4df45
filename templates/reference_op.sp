* Icmil reference deck (icmil.reference): DC operating point of the cell per input combination
* (one copy each, or two with every output pulled to VSS in one and to VDD in the other),
* output voltages written with wrdata. Filled by icmil/reference/sim.py (op_deck).
.include "{model_card}"
.temp {temp_c}
.options rshunt=1e12
{netlist}
VVDD vdd_r 0 {vdd}
VVSS vss_r 0 0
{body}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
op
wrdata {outfile} {vectors}
quit
.endc
.end
