* Icmil reference deck (icmil.reference.fe): one cell, flattened, with (or without) one
* Landau-Khalatnikov layer in front of every transistor's gate in state-equation form; every
* source at 0 V at t=0, the layer states P at 0 (.ic), then the supplies ramp up and the input
* follows its PWL. Waveforms written with wrdata. Filled by icmil/reference/fe.py.
.include "{model_card}"
.temp {temp_c}
.options {options}
VVDD vdd 0 PWL({vdd_pwl})
VVSS vss 0 0
{sources}
{cell}
{load}
{ic}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
{altermod}
save {vectors}
tran {tstep} {tstop} 0 {tmax}
wrdata {outfile} {vectors}
quit
.endc
.end
