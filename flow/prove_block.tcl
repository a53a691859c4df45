# Icmil block: Yosys proves a netlist of the block equal to its design (flow/dp4.v), each cell's
# behaviour read from the Liberty `function`s (read_liberty without -lib: a module per cell, FAx1's
# two outputs CON and SN included; the tie cells' "1" and "0" from the tie Liberty). Run by
# tests/test_block.py as `yosys -c flow/prove_block.tcl` with TMPDIR=/tmp. Inputs from the
# environment:
#   ICMIL_LIBERTY     Liberty files, separated by spaces: Icmil's library (the nine cells) and the
#                     flow's tie cells (flow/tie_lib.py)
#   ICMIL_DESIGN      the block's design (Verilog; it instantiates FAx1 and INVx8 cells itself)
#   ICMIL_TOP         its top module
#   ICMIL_MODE        "map": Yosys maps the design with the first library (synth -noabc, then abc
#                     -liberty with the script +strash;map;topo and the library's multi-output cells
#                     as -dont_use, as yosys/map.tcl does), writes the mapped netlist to
#                     ICMIL_NETLIST and proves it; "netlist": proves the netlist ICMIL_NETLIST
#                     (the flow's routed 6_final.v)
#   ICMIL_NETLIST     the netlist (written in map mode, read in netlist mode)
#   ICMIL_DONT_USE    map mode: cells ABC must not use (the library's multi-output cells)
#   ICMIL_PHYSICAL    cell types of the netlist that have no logic (tap, filler, decap: physical
#                     only, no Liberty), separated by spaces: declared as empty black boxes so the
#                     netlist reads, then their instances are deleted before the proof
# The proof: miter -equiv -flatten compares every output of the design with the netlist's, and
# sat -verify -prove-asserts proves the miter for every input (the block is combinational). A
# failing proof stops Yosys with an error; the script logs "ICMIL PROVEN" only after it.

set libs     [split [string trim $::env(ICMIL_LIBERTY)]]
set design   $::env(ICMIL_DESIGN)
set top      $::env(ICMIL_TOP)
set mode     $::env(ICMIL_MODE)
set netlist  $::env(ICMIL_NETLIST)
set physical [split [string trim $::env(ICMIL_PHYSICAL)]]

if {$mode eq "map"} {
  yosys log "ICMIL PHASE map"
  set lib [lindex $libs 0]
  yosys read_liberty -lib $lib
  yosys read_verilog $design
  yosys synth -top $top -noabc
  set abc [list abc -liberty $lib]
  foreach c [split [string trim $::env(ICMIL_DONT_USE)]] {
    if {$c ne ""} { lappend abc -dont_use $c }
  }
  lappend abc -script {+strash;map;topo}
  yosys {*}$abc
  yosys opt_clean
  yosys stat
  yosys write_verilog -noattr $netlist
  yosys design -reset
} elseif {$mode ne "netlist"} {
  error "ICMIL_MODE must be map or netlist, not $mode"
}

yosys log "ICMIL PHASE equivalence"
foreach lib $libs {
  yosys read_liberty $lib
}
yosys read_verilog $design
# -check without -top: every module stays (the cell modules the netlist needs too)
yosys hierarchy -check
yosys proc
yosys rename $top icmil_gold
# the physical-only cell types as empty black boxes (written to physical_cells.v in the working
# folder), so that the netlist reads; their instances are deleted below
set physical [lsearch -all -inline -not -exact $physical ""]
if {[llength $physical]} {
  set f [open physical_cells.v w]
  foreach cell $physical { puts $f "(* blackbox *) module $cell (); endmodule" }
  close $f
  yosys read_verilog -lib physical_cells.v
}
yosys read_verilog $netlist
foreach cell $physical {
  yosys select -assert-min 1 $top/t:$cell
  yosys delete $top/t:$cell
}
yosys rename $top icmil_gate
yosys stat icmil_gate
yosys miter -equiv -flatten -make_assert icmil_gold icmil_gate icmil_miter
yosys hierarchy -top icmil_miter
yosys sat -verify -prove-asserts icmil_miter
yosys log "ICMIL PROVEN"
