* Icmil ferroelectric study: pin capacitance of {cell} pin {pin}, {what}
* Every source at 0 V at t = 0; the supply ({vdd} V) and the side inputs at 1 ramp up over
* {t_supply} s, the input sits at its starting level; after a wait of {t_wait} s (the layers settle)
* the input moves over {t_edge} s (0-100 %). Every output carries {load} F, or (held runs) is driven by
* a voltage source at its starting level. Filled by icmil/fe/part2.py.
.include "{model_card}"
.include "{layer}"
.temp {temp}
.options reltol=1e-4 method=gear trtol=1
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
wrdata out.txt v(in) i(VIN) {out_vectors}
quit
.endc
.end
