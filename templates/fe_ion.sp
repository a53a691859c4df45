* Icmil ferroelectric study: on-current of the {kind} device, {what}
* |Vgs| = |Vds| = V ramped from 0 V to {v_max} V over {t_ramp} s at a fixed time step of {t_step}
* s, from every source at 0 V (the layer's P = 0 is consistent there). n: gate and drain ramp, source
* and body at 0; p: source and body ramp, gate and drain at 0. The drain current is that of the
* drain's source. Filled by icmil/fe/part2.py.
.include "{model_card}"
.include "{layer}"
.temp {temp}
.options reltol=1e-4 method=gear trtol=1
{netlist}
{sources}
XDUT d g s s {subckt}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
{altermod}
tran {t_step} {t_stop} 0 {t_step}
wrdata out.txt v(ramp) i(VD)
quit
.endc
.end
