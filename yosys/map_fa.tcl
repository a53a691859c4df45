# Icmil Yosys gate, adder part: map an adder design onto the library's full-adder cell, then prove
# the mapped netlist equal to the design. Run by icmil/gates/yosys_map.py as
# `yosys -c yosys/map_fa.tcl` with TMPDIR=/tmp. Inputs from the environment: those of
# yosys/map.tcl (ICMIL_LIBERTY, ICMIL_DESIGN, ICMIL_TOP, ICMIL_MAPPED_V, ICMIL_MAPPED_JSON,
# ICMIL_DONT_USE) and
#   ICMIL_TECHMAP      the techmap file that maps Yosys's $fa cells onto the full-adder cell
#                      (yosys/fa_to_fax1.v)
# Flow: synth -noabc to gates; extract_fa -fa finds the three-input full adders ($fa: Y sum,
# X carry); the techmap puts each bit on FAx1_ASAP7_75t_R with an inverter on each output
# (CON = NOT carry, SN = NOT sum); techmap without a map file lowers the inverters to gates; abc
# maps what is left onto the library's single-output cells (the full adders are cell instances
# by then, which ABC keeps). The proof (yosys/prove.tcl) reads the cells' behaviour, FAx1's
# included, from the library's `function` texts.

source [file join [file dirname [info script]] prove.tcl]

set lib    $::env(ICMIL_LIBERTY)
set design $::env(ICMIL_DESIGN)
set top    $::env(ICMIL_TOP)
set abc_cmd [icmil_abc_cmd $lib]

yosys log "ICMIL PHASE map"
yosys read_liberty -lib $lib
yosys read_verilog $design
yosys synth -top $top -noabc
yosys extract_fa -fa
yosys opt_clean
yosys stat
yosys techmap -map $::env(ICMIL_TECHMAP)
yosys techmap
yosys opt_clean
yosys {*}$abc_cmd
icmil_finish $lib $design $top
