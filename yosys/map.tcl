# Icmil Yosys gate: map a small combinational design with the written library, then prove the
# mapped netlist equal to the design. Run by icmil/gates/yosys_map.py as `yosys -c yosys/map.tcl`
# with TMPDIR=/tmp. Inputs from the environment:
#   ICMIL_LIBERTY      the Liberty file
#   ICMIL_DESIGN       the Verilog design, ICMIL_TOP its top module
#   ICMIL_MAPPED_V     where the mapped netlist is written (Verilog)
#   ICMIL_MAPPED_JSON  the same as JSON (the Python side lists its cell types)
# The ABC script is +strash;map;topo: ABC's default script stopped with "ABC failed with status B"
# on ASAP7 Liberty here. synth runs with -noabc, so the only ABC run is the one with the library.

set lib    $::env(ICMIL_LIBERTY)
set design $::env(ICMIL_DESIGN)
set top    $::env(ICMIL_TOP)

yosys log "ICMIL PHASE map"
yosys read_liberty -lib $lib
yosys read_verilog $design
yosys synth -top $top -noabc
yosys abc -liberty $lib -script {+strash;map;topo}
yosys opt_clean
yosys stat -liberty $lib
yosys write_verilog -noattr $::env(ICMIL_MAPPED_V)
yosys write_json $::env(ICMIL_MAPPED_JSON)

yosys log "ICMIL PHASE equivalence"
yosys design -reset
yosys read_verilog $design
yosys hierarchy -top $top
yosys proc
yosys rename $top icmil_gold
yosys read_liberty $lib
yosys read_verilog $::env(ICMIL_MAPPED_V)
yosys rename $top icmil_gate
yosys miter -equiv -flatten -make_assert icmil_gold icmil_gate icmil_miter
yosys hierarchy -top icmil_miter
yosys sat -verify -prove-asserts icmil_miter
yosys log "ICMIL DONE"
