* Icmil reference deck (icmil.reference): DC operating point of one copy of the cell per input
* combination, output voltages written with wrdata. Filled by icmil/reference/sim.py.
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
