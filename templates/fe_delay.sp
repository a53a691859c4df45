* Icmil ferroelectric study: propagation delay of {cell} pin {pin}, {what}
* Every source is at 0 V at t = 0; the supplies ramp up over {t_supply} s, the input rises at
* {t_rise} s and falls at {t_fall} s, each a linear ramp of {t_edge} s (0-100 %), the output is
* loaded with {load} F. Filled by icmil/fe/sim.py.
.include "{model_card}"
.include "{layer}"
.temp {temp}
.options reltol=1e-4
{netlist}
{sources}
XDUT {ports} {subckt}
CLOAD {out_node} 0 {load}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
{altermod}
tran {t_step} {t_stop} 0 {t_max}
wrdata out.txt {vectors}
quit
.endc
.end
