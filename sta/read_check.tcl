# Icmil OpenSTA read gate (run by icmil/gates/sta_read.py as `sta -no_init -no_splash -exit`).
#
# OpenSTA's command line takes no script arguments, so the inputs come from the environment:
#   ICMIL_LIBERTY  Liberty files, one path a line (read in this order)
#   ICMIL_SDF      optional: SDF files, one path a line, read after linking ICMIL_VERILOG
#   ICMIL_VERILOG  the netlist the SDF belongs to (needed with ICMIL_SDF)
#   ICMIL_TOP      its top module
#   ICMIL_CORNERS  optional: corner names, one per Liberty file in the same order; the session
#                  defines them (define_corners) and reads each file for its corner
#                  (read_liberty -corner), the way one session over every corner reads them
#   ICMIL_SPEF_FILE, ICMIL_SPEF_VERILOG, ICMIL_SPEF_TOP   optional: SPEF files and, on the same
#                  line of the other two, the netlist each belongs to and its top module. Each
#                  netlist is read and linked in turn ("spef_netlist" block), its SPEF read
#                  ("spef" block: read_spef; with ICMIL_CORNERS once per corner, read_spef -corner
#                  <corner>, since one read_spef without -corner in a session of several corners
#                  gave the second and third corners the first corner's pin capacitances in their
#                  reduced parasitics: tests/cases/spef_small.spef, report_net -scene FF n2 showed a
#                  wire capacitance of 2.67-2.85 fF for the SPEF's 2.96 fF) and
#                  report_parasitic_annotation -report_unannotated printed ("spef_annotation").
# Every message OpenSTA prints between the marker lines belongs to the file read between them;
# the Python side judges them. Marker lines start with "ICMIL " and carry no file path.

fconfigure stdout -buffering line

source [file join [file dirname [info script]] env_lines.tcl]

set icmil_corners [icmil_lines ICMIL_CORNERS]
if {[llength $icmil_corners] > 0} {
  puts "ICMIL BEGIN corners 0"
  define_corners {*}$icmil_corners
  puts "ICMIL END corners 0 corners [llength $icmil_corners]"
}

set icmil_k 0
foreach lib [icmil_lines ICMIL_LIBERTY] {
  puts "ICMIL BEGIN liberty $icmil_k"
  set before [llength [get_lib_cells -quiet */*]]
  if {[llength $icmil_corners] > 0} {
    read_liberty -corner [lindex $icmil_corners $icmil_k] $lib
  } else {
    read_liberty $lib
  }
  set after [llength [get_lib_cells -quiet */*]]
  puts "ICMIL END liberty $icmil_k cells [expr {$after - $before}]"
  incr icmil_k
}

set icmil_sdfs [icmil_lines ICMIL_SDF]
if {[llength $icmil_sdfs] > 0} {
  puts "ICMIL BEGIN netlist 0"
  read_verilog $::env(ICMIL_VERILOG)
  link_design $::env(ICMIL_TOP)
  puts "ICMIL END netlist 0 instances [llength [get_cells -quiet *]]"
  set icmil_k 0
  foreach sdf $icmil_sdfs {
    puts "ICMIL BEGIN sdf $icmil_k"
    read_sdf $sdf
    puts "ICMIL END sdf $icmil_k"
    incr icmil_k
  }
  puts "ICMIL BEGIN annotation 0"
  report_annotated_delay
  puts "ICMIL END annotation 0"
}
set icmil_spef_files [icmil_lines ICMIL_SPEF_FILE]
set icmil_spef_netlists [icmil_lines ICMIL_SPEF_VERILOG]
set icmil_spef_tops [icmil_lines ICMIL_SPEF_TOP]
if {[llength $icmil_spef_netlists] != [llength $icmil_spef_files]
    || [llength $icmil_spef_tops] != [llength $icmil_spef_files]} {
  puts "Error: ICMIL_SPEF_FILE, ICMIL_SPEF_VERILOG and ICMIL_SPEF_TOP differ in length"
  exit 1
}
set icmil_k 0
foreach spef $icmil_spef_files netlist $icmil_spef_netlists top $icmil_spef_tops {
  puts "ICMIL BEGIN spef_netlist $icmil_k"
  read_verilog $netlist
  link_design $top
  puts "ICMIL END spef_netlist $icmil_k instances [llength [get_cells -quiet *]]"
  puts "ICMIL BEGIN spef $icmil_k"
  if {[llength $icmil_corners] > 0} {
    foreach corner $icmil_corners {
      read_spef -corner $corner $spef
    }
  } else {
    read_spef $spef
  }
  puts "ICMIL END spef $icmil_k"
  puts "ICMIL BEGIN spef_annotation $icmil_k"
  report_parasitic_annotation -report_unannotated
  puts "ICMIL END spef_annotation $icmil_k"
  incr icmil_k
}
puts "ICMIL DONE"
