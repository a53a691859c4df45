* Icmil ferroelectric study, static analysis: the plain {kind} device (no layer) with its gate
* swept by .dc at |Vds| = VDD, saving its gate charge (OSDI op variable qg), channel current (ids)
* and gate capacitance (cgg). Filled by icmil/fe/sim.py.
.include "{model_card}"
.temp {temp}
.options reltol=1e-4
VD d 0 {vd}
VS s 0 {vs}
VG g 0 0
N1 d g s s {model} l={l} nfin={nfin}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
{altermod}
save v(g) @n1[qg] @n1[ids] @n1[cgg]
dc VG {v_lo} {v_hi} {v_step}
wrdata out.txt v(g) @n1[qg] @n1[ids] @n1[cgg]
quit
.endc
.end
