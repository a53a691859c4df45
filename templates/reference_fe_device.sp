* Icmil reference deck (icmil.reference.fe): DC sweep of one plain transistor's gate voltage (no
* ferroelectric layer), its converged gate charge, channel current and gate capacitance written
* with wrdata. Filled by icmil/reference/fe.py (static_device).
.include "{model_card}"
.temp {temp_c}
VD dr 0 {vd}
VS sr 0 {vs}
VGI gi 0 0
N1 dr gi sr sr {model} l={l} nfin={nfin}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
altermod {model} igcmod=0
save {vectors}
dc VGI {v_lo} {v_hi} {v_step}
wrdata {outfile} {vectors}
quit
.endc
.end
