# Icmil Yosys gate: map a small combinational design with the written library, then prove the
# mapped netlist equal to the design. Run by icmil/gates/yosys_map.py as `yosys -c yosys/map.tcl`
# with TMPDIR=/tmp. Inputs from the environment:
#   ICMIL_LIBERTY      the Liberty file
#   ICMIL_DESIGN       the Verilog design, ICMIL_TOP its top module
#   ICMIL_MAPPED_V     where the mapped netlist is written (Verilog)
#   ICMIL_MAPPED_JSON  the same as JSON (the Python side lists its cell types)
#   ICMIL_DONT_USE     cells ABC must not use, separated by spaces (the gate names the library's
#                      cells with more than one output: ABC's mapper takes single-output cells and
#                      warns "Detected N multi-output cells" where the library given to it has one)
# The ABC script is +strash;map;topo: ABC's default script stopped with "ABC failed with status B"
# on ASAP7 Liberty here. synth runs with -noabc, so the only ABC run is the one with the library.

source [file join [file dirname [info script]] prove.tcl]

set lib    $::env(ICMIL_LIBERTY)
set design $::env(ICMIL_DESIGN)
set top    $::env(ICMIL_TOP)
set abc_cmd [icmil_abc_cmd $lib]

yosys log "ICMIL PHASE map"
yosys read_liberty -lib $lib
yosys read_verilog $design
yosys synth -top $top -noabc
yosys {*}$abc_cmd
icmil_finish $lib $design $top
