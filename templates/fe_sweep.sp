* Icmil ferroelectric study: one up-and-down sweep (device or cell), {what}
* Every source is at 0 V at t = 0 (the layers' initial charge P = 0 is consistent there); the
* supplies ramp up over {t_supply} s, the swept input waits {t_settle} s, rises to its far level over
* {t_ramp} s and returns over {t_ramp} s, at a fixed time step of {t_step} s.
* Filled by icmil/fe/sim.py. No rshunt: a shunt on an internal gate would charge its layer.
* Gear integration with trtol=1: where a cell snaps, trapezoidal steps left the rails (icmil/fe/sim.py).
.include "{model_card}"
.include "{layer}"
.temp {temp}
.options reltol=1e-4 method=gear trtol=1
{netlist}
{sources}
XDUT {ports} {subckt}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
{altermod}
* The run stops once the observed node leaves its bounds (no solution of the circuit: icmil/fe/sim.py).
{stops}
tran {t_step} {t_stop} 0 {t_step}
wrdata out.txt {vectors}
quit
.endc
.end
