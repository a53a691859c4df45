* Icmil ferroelectric study: leakage of {cell} in every input state, {what}
* Every source at 0 V at t = 0; the supply ({vdd} V) ramps up over {t_supply} s; then the inputs
* step through the states {states} (input order {inputs}), each held {t_hold} s (edges of
* {t_edge} s), every output loaded with {load} F. The supply current and the outputs are written.
* Filled by icmil/fe/sim.py.
.include "{model_card}"
.include "{layer}"
.temp {temp}
.options reltol=1e-4
{netlist}
{sources}
XDUT {ports} {subckt}
{loads}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
{altermod}
tran {t_step} {t_stop} 0 {t_max}
wrdata out.txt i(VVDD) {out_vectors}
quit
.endc
.end
