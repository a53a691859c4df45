# Icmil timed paths in OpenSTA (run by icmil/gates/timed_path.py as `sta -no_init -no_splash -exit`).
#
# Inputs from the environment (OpenSTA's command line takes no script arguments):
#   ICMIL_LIBERTY  the Liberty file
#   ICMIL_VERILOG  the path netlist, ICMIL_TOP its top module
#   ICMIL_SDC      the SDC (sta/icmil.sdc: Icmil specification, [sta]); it reads ::icmil_holds
#   ICMIL_HOLDS    primary inputs held constant, "PORT VALUE" one a line (set_case_analysis in
#                  the SDC; a held input gets no input transition)
#   ICMIL_PATHS    timed paths, "NAME INPUT OUTPUT" one a line
#   ICMIL_SDF_OUT  where write_sdf writes the SDF, which is then read back with read_sdf
#   ICMIL_PIN_HOLDS  (a block's path list) pins held while one path is timed, "PATH PIN VALUE"
#                  one a line: set_case_analysis on each before that path is timed (both stages,
#                  sta and sdf), unset_case_analysis after it
#   ICMIL_SPEF     (a design with wires) the SPEF, read with read_spef after link_design; each
#                  path line then also names the path's stage input pins ("NAME INPUT OUTPUT
#                  PIN ..."), given to find_timing_paths and report_checks as -through
# Output: "ICMIL PHASE name" before each step (messages after it belong to that step) and
#   ICMIL ARRIVAL <stage> <path> <input edge rise|fall> <arrival in s> <end edge ^|v> <pins, end first>
# for stage "sta" (computed) and stage "sdf" (after read_sdf), the latest (max) arrival;
# "ICMIL PATHS <stage> <path> <edge> <count>" when the number of path ends found is not one;
# and, for stage "sta", the path's report_checks (fields cap, slew, input pins; values in the
# library's units, 6 decimals) between "ICMIL REPORT <path> <edge>" and "ICMIL REPORT_END":
# per pin the load on an output pin's net (cap), the slew, the arc delay and the arrival; and per
# cell stage of the path (an instance input pin followed by an output pin of the same instance)
# one line per timing arc set (Liberty timing group) between the two pins:
#   ICMIL EDGE <path> <edge> <from pin> <to pin> <sense> <disabled 0|1> <cond default 0|1> <when>
# disabled: is_disabled_constant, which holds when the held inputs (set_case_analysis on a port,
# or a pin tied to 1'b0 / 1'b1 in the Verilog) make the group's `when` false, or, for a group without `when`, make another group's `when` true (the
# group OpenSTA times the stage with is the one not disabled); cond default: the group is
# disabled by sta_cond_default_arcs_enabled; <when> is OpenSTA's text of the group's `when`,
# empty for none (the rest of the line).
# With a SPEF: report_parasitic_annotation -report_unannotated between "ICMIL ANNOTATION" and
# "ICMIL ANNOTATION_END", and for the enabled arc set of each cell stage its report_dcalc text
# (OpenSTA's report_edge_dcalc: per edge pair the Pi model and Ceff of the driver's load) between
#   ICMIL DCALC <path> <edge> <from pin> <to pin>   and   ICMIL DCALC_END

fconfigure stdout -buffering line

source [file join [file dirname [info script]] env_lines.tcl]

# The timing arc sets of every cell stage of a path (pins: path pins, start first).
proc icmil_stage_edges {name edge pins} {
  for {set k 0} {$k + 1 < [llength $pins]} {incr k} {
    set from [lindex $pins $k]
    set to [lindex $pins [expr {$k + 1}]]
    set fi [string last / $from]
    set ti [string last / $to]
    if {$fi < 0 || $ti < 0 || [string range $from 0 $fi] ne [string range $to 0 $ti]} {
      continue
    }
    foreach e [get_timing_edges -from [get_pins $from] -to [get_pins $to]] {
      puts "ICMIL EDGE $name $edge $from $to [$e sense] [$e is_disabled_constant]\
 [$e is_disabled_cond_default] [$e cond]"
      if {$::icmil_spef ne "" && ![$e is_disabled_constant] && ![$e is_disabled_cond_default]} {
        puts "ICMIL DCALC $name $edge $from $to"
        sta::report_edge_dcalc $e [sta::cmd_scene] max 6
        puts "ICMIL DCALC_END"
      }
    }
  }
}

# -through options of a path line's stage input pins (none without a SPEF).
proc icmil_through {spec} {
  set out {}
  foreach pin [lrange $spec 3 end] {
    lappend out -through [get_pins $pin]
  }
  return $out
}

# The held pins of path `name` (ICMIL_PIN_HOLDS), as {pin value} pairs.
proc icmil_pin_holds {name} {
  set out {}
  foreach hold [icmil_lines ICMIL_PIN_HOLDS] {
    lassign $hold path pin value
    if {$path eq $name} {
      lappend out $pin $value
    }
  }
  return $out
}

proc icmil_arrivals {stage} {
  foreach spec [icmil_lines ICMIL_PATHS] {
    lassign $spec name in out
    set holds [icmil_pin_holds $name]
    foreach {pin value} $holds {
      set_case_analysis $value [get_pins $pin]
    }
    foreach edge {rise fall} {
      set ends [find_timing_paths -unconstrained -path_delay max -${edge}_from [get_ports $in] \
                  {*}[icmil_through $spec] -to [get_ports $out] -group_path_count 10 \
                  -endpoint_path_count 10]
      if {[llength $ends] != 1} {
        puts "ICMIL PATHS $stage $name $edge [llength $ends]"
        continue
      }
      set path [[lindex $ends 0] path]
      set pins {}
      foreach pin [$path pins] { lappend pins [get_full_name $pin] }
      puts "ICMIL ARRIVAL $stage $name $edge [format %.9e [$path arrival]] [$path edge] [join $pins { }]"
      if {$stage eq "sta"} {
        icmil_stage_edges $name $edge [lreverse $pins]
        puts "ICMIL REPORT $name $edge"
        report_checks -unconstrained -path_delay max -${edge}_from [get_ports $in] \
          {*}[icmil_through $spec] -to [get_ports $out] -fields {cap slew input_pins} -digits 6 \
          -no_line_splits
        puts "ICMIL REPORT_END"
      }
    }
    foreach {pin value} $holds {
      unset_case_analysis [get_pins $pin]
    }
  }
}

puts "ICMIL PHASE corners"
source [file join [file dirname [info script]] corners.tcl]
puts "ICMIL PHASE read_liberty"
read_liberty $::env(ICMIL_LIBERTY)
puts "ICMIL PHASE read_verilog"
read_verilog $::env(ICMIL_VERILOG)
link_design $::env(ICMIL_TOP)
set ::icmil_spef ""
if {[info exists ::env(ICMIL_SPEF)]} {
  set ::icmil_spef $::env(ICMIL_SPEF)
}
if {$::icmil_spef ne ""} {
  puts "ICMIL PHASE read_spef"
  read_spef $::icmil_spef
  puts "ICMIL ANNOTATION"
  report_parasitic_annotation -report_unannotated
  puts "ICMIL ANNOTATION_END"
}
puts "ICMIL PHASE read_sdc"
set ::icmil_holds [dict create]
foreach hold [icmil_lines ICMIL_HOLDS] {
  lassign $hold port value
  dict set ::icmil_holds $port $value
}
read_sdc $::env(ICMIL_SDC)
puts "ICMIL PHASE timing"
icmil_arrivals sta
puts "ICMIL PHASE write_sdf"
write_sdf -digits 6 -no_timestamp -no_version $::env(ICMIL_SDF_OUT)
puts "ICMIL PHASE read_sdf"
read_sdf $::env(ICMIL_SDF_OUT)
puts "ICMIL PHASE annotation"
report_annotated_delay
puts "ICMIL PHASE timing_sdf"
icmil_arrivals sdf
puts "ICMIL DONE"
