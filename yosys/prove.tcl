# Icmil Yosys gate: the steps yosys/map.tcl and yosys/map_fa.tcl share (sourced by both):
# icmil_abc_cmd builds the ABC call, icmil_finish writes the mapped netlist and proves it equal to
# its design (icmil_prove). The cells' behaviour comes from the library under test: read_liberty without
# -lib makes a module of each cell from its pins' `function` (for FAx1: CON and SN). miter -equiv
# compares every output of the design with the mapped netlist's (flattened), and sat proves the
# miter's assertions for every input (combinational designs, no initial state).
proc icmil_prove {lib design top mapped_v} {
  yosys log "ICMIL PHASE equivalence"
  yosys design -reset
  yosys read_verilog $design
  yosys hierarchy -top $top
  yosys proc
  yosys rename $top icmil_gold
  yosys read_liberty $lib
  yosys read_verilog $mapped_v
  yosys rename $top icmil_gate
  yosys miter -equiv -flatten -make_assert icmil_gold icmil_gate icmil_miter
  yosys hierarchy -top icmil_miter
  yosys sat -verify -prove-asserts icmil_miter
  yosys log "ICMIL PROVEN"
}

# The ABC call with the library: the cells of ICMIL_DONT_USE (space separated) left out, and the
# script +strash;map;topo (ABC's default script stopped with "ABC failed with status B" on ASAP7
# Liberty here).
proc icmil_abc_cmd {lib} {
  set cmd [list abc -liberty $lib]
  foreach c [split [string trim $::env(ICMIL_DONT_USE)]] {
    if {$c ne ""} { lappend cmd -dont_use $c }
  }
  lappend cmd -script {+strash;map;topo}
  return $cmd
}

# After the mapping: clean up, print the cell statistics, write the mapped netlist (Verilog to
# ICMIL_MAPPED_V, JSON to ICMIL_MAPPED_JSON) and prove it equal to the design.
proc icmil_finish {lib design top} {
  yosys opt_clean
  yosys stat -liberty $lib
  yosys write_verilog -noattr $::env(ICMIL_MAPPED_V)
  yosys write_json $::env(ICMIL_MAPPED_JSON)
  icmil_prove $lib $design $top $::env(ICMIL_MAPPED_V)
  yosys log "ICMIL DONE"
}
