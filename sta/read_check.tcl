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
puts "ICMIL DONE"
