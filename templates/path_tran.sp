* Icmil timed-path reference deck: design {design}, corner {corner}, cells from the kit's {kind} netlists.
* The whole path at transistor level: ideal input ramps ({slew_ps} ps 10-90 %, full ramp {ramp_ps} ps),
* side inputs held by DC sources, {load_fF} fF on each path output. Filled by icmil/gates/timed_path.py.
.include "{model_card}"
.temp {temp_c}
.options reltol=1e-4
{subckts}
VVDD vdd 0 {vdd}
{sources}
{instances}
{loads}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {tstep} {tstop} 0 {tmax}
wrdata {outfile} {vectors}
quit
.endc
.end
