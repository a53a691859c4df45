* Icmil reference deck (icmil.reference): one input ramp per run, waveforms written with wrdata.
* Filled by icmil/reference/sim.py (tran_deck).
.include "{model_card}"
.temp {temp_c}
.options reltol=1e-4 rshunt=1e12
{netlist}
VVDD vdd_r 0 {vdd}
VVSS vss_r 0 0
VIN {in_net} 0 PWL({pwl})
{side_sources}
XDUT {ports} {cell}
{load}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
{stop}
tran {tstep} {tstop} 0 {tmax}
wrdata {outfile} {vectors}
quit
.endc
.end
