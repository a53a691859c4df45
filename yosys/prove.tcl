# Icmil Yosys gate: prove a mapped netlist equal to its design (sourced by yosys/map.tcl and
# yosys/map_fa.tcl). The cells' behaviour comes from the library under test: read_liberty without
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
