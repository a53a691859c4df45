* Icmil reference deck (icmil.reference.path): {design} path {path}, {kind} netlists, input {edge}.
* Every instance with a pin on a path net or a stage's side-output net (e.g. the FAx1 output off the
* path), held ports as DC sources, the path input an ideal ramp.
* Filled by icmil/reference/path.py. abstol and vntol: with ngspice's defaults, a path run with
* several extracted INVx8 fan-out receivers went on in sub-fs time steps after the path had
* settled (stopped after 300 s); with these it ends, and its stage crossing times agree with a
* reltol=1e-3 run of the same deck to 1 fs. noopiter (the operating point found by gmin and
* source stepping, not first by a plain Newton iteration): without it the operating point of the
* path_when_arcs.v runs with FAx1_ASAP7_75t_R on the extracted netlists at FF (con rising, sn
* falling) failed ("singular matrix", also with klu); with it they run, and the TT runs of every
* path_*.v design on both netlist kinds moved by at most 0.23 fs per stage delay.
.include "{model_card}"
.temp {temp_c}
.options reltol=1e-4 rshunt=1e12 abstol=1e-10 vntol=1e-5 noopiter
{netlist}
VVDD vdd_r 0 {vdd}
VVSS vss_r 0 0
VIN {in_net} 0 PWL({pwl})
{held_sources}
{instances}
{loads}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {tstep} {tstop} 0 {tmax}
wrdata {outfile} {vectors}
quit
.endc
.end
