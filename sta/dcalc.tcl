# OpenSTA side of the Icmil dcalc gate (icmil/gates/dcalc.py runs it and parses its output).
# Reads one Liberty and one flat gate-level netlist, applies the SDC the gate writes from the
# Icmil specification [sta], and prints report_dcalc for every timing edge of every instance,
# for -max and -min, each preceded by a marker line "ICMIL_ARC <from_pin> <to_pin> <max|min>".
# Inputs come from the environment: ICMIL_DCALC_LIBERTY, ICMIL_DCALC_VERILOG, ICMIL_DCALC_TOP,
# ICMIL_DCALC_SDC. The SDC is read in ps and fF (set_cmd_units); report_dcalc prints its table
# values in the library's own units, which report_units prints first (between ICMIL_UNITS and
# ICMIL_UNITS_END) so that the parser can scale them.
# Run: sta -no_init -no_splash -exit sta/dcalc.tcl
# The multi-corner session (sta/multicorner.tcl) sets ::icmil_dcalc_procs_only before sourcing
# this file: it then only defines the two procs below (the same report, there per corner with
# the extra arguments -scene <corner>) and reads nothing.

proc icmil_dcalc_units {} {
  puts "ICMIL_UNITS"
  report_units
  puts "ICMIL_UNITS_END"
}

# report_dcalc of every timing edge of every instance of the linked design, -max and -min;
# `args` are added to each report_dcalc (e.g. -scene FF). Ends with "ICMIL_END <edges>".
proc icmil_dcalc_arcs {args} {
  set n_arcs 0
  foreach inst [get_cells *] {
    foreach edge [join [get_timing_edges -of_objects $inst]] {
      set from [get_full_name [get_property $edge from_pin]]
      set to [get_full_name [get_property $edge to_pin]]
      foreach mm {max min} {
        puts "ICMIL_ARC $from $to $mm"
        report_dcalc -from $from -to $to -$mm -digits 8 {*}$args
      }
      incr n_arcs
    }
  }
  puts "ICMIL_END $n_arcs"
}

if {[info exists ::icmil_dcalc_procs_only]} {
  return
}

foreach v {LIBERTY VERILOG TOP SDC} {
  if {![info exists ::env(ICMIL_DCALC_$v)] || $::env(ICMIL_DCALC_$v) eq ""} {
    puts "Error: ICMIL_DCALC_$v is not set"
    exit 1
  }
}

read_liberty $::env(ICMIL_DCALC_LIBERTY)
read_verilog $::env(ICMIL_DCALC_VERILOG)
link_design $::env(ICMIL_DCALC_TOP)
icmil_dcalc_units
set_cmd_units -time ps -capacitance fF
read_sdc $::env(ICMIL_DCALC_SDC)
icmil_dcalc_arcs
