# Icmil multi-corner OpenSTA session (run by icmil/gates/multicorner.py as
# `sta -no_init -no_splash -exit`).
#
# One session: define_corners with the corners asked for, each corner's library read with
# read_liberty -corner (the file named by the corner table, sta/corners.tcl), then every timed-path
# design in turn and last the delay-calculator netlist. OpenSTA 3.1.0 makes one scene per corner
# of define_corners; its per-corner options are spelled -scene (report_dcalc, write_sdf, read_sdf,
# report_annotated_delay) and -scenes (find_timing_paths).
#
# Inputs from the environment (OpenSTA's command line takes no script arguments):
#   ICMIL_MC_CORNERS       corner names, in the order defined
#   ICMIL_MC_KIND          netlist kind (plain | extracted): names the libraries
#   ICMIL_MC_LIBERTY_DIR   folder holding the libraries
#   ICMIL_MC_SDC           the timed paths' SDC (sta/icmil.sdc); it reads ::icmil_holds
#   ICMIL_MC_DESIGNS       "K TOP FILE" one a line: timed-path design K
#   ICMIL_MC_HOLDS         "K PORT VALUE" one a line: primary inputs of design K held constant
#   ICMIL_MC_PATHS         "K NAME INPUT OUTPUT" one a line: timed paths of design K
#   ICMIL_MC_SDF_DIR       where write_sdf writes <TOP>_<CORNER>.sdf
#   ICMIL_MC_DCALC_VERILOG, ICMIL_MC_DCALC_TOP, ICMIL_MC_DCALC_SDC   the calculator's netlist and SDC
# Output ("ICMIL " marker lines; OpenSTA's own messages after a PHASE line belong to that step):
#   ICMIL PHASE <step> [<top> [<corner>]]
#   ICMIL LIBERTY <corner> <file>                   the file read for that corner
#   ICMIL ARRIVAL <sta|sdf> <corner> <top> <path> <input edge rise|fall> <arrival in s> <end ^|v>
#       <pins, end first>     latest (max) arrival, computed (sta) and after read_sdf (sdf)
#   ICMIL PATHS <sta|sdf> <corner> <top> <path> <edge> <count>   when the path ends found are not one
#   ICMIL SDF <corner> <top> <file>                 written by write_sdf -scene <corner>
#   report_annotated_delay -scene <corner> after the PHASE line "annotation <top> <corner>"
#   ICMIL_UNITS ... ICMIL_UNITS_END                 report_units, printed before set_cmd_units
#   ICMIL DCALC <corner> ... ICMIL DCALC_END <corner>   the dcalc gate's report (sta/dcalc.tcl:
#       ICMIL_COND_DEFAULT, per pin pair ICMIL_ARC with its ICMIL_EDGE lines and one report_dcalc
#       block per timing edge, `when` and default arcs each their own; ICMIL_END <edges>) with
#       report_dcalc -scene <corner>. The calculator's netlist is one whose cells are in every
#       corner's library (icmil/gates/multicorner.py chooses it).
#   ICMIL DONE

fconfigure stdout -buffering line

source [file join [file dirname [info script]] env_lines.tcl]

foreach v {CORNERS KIND LIBERTY_DIR SDC DESIGNS SDF_DIR DCALC_VERILOG DCALC_TOP DCALC_SDC} {
  if {![info exists ::env(ICMIL_MC_$v)] || [string trim $::env(ICMIL_MC_$v)] eq ""} {
    puts "Error: ICMIL_MC_$v is not set"
    exit 1
  }
}

proc icmil_arrivals {stage corner k top} {
  foreach spec [icmil_lines ICMIL_MC_PATHS] {
    lassign $spec dk name in out
    if {$dk ne $k} { continue }
    foreach edge {rise fall} {
      set ends [find_timing_paths -unconstrained -path_delay max -${edge}_from [get_ports $in] \
                  -to [get_ports $out] -scenes $corner -group_path_count 10 -endpoint_path_count 10]
      if {[llength $ends] != 1} {
        puts "ICMIL PATHS $stage $corner $top $name $edge [llength $ends]"
        continue
      }
      set path [[lindex $ends 0] path]
      set pins {}
      foreach pin [$path pins] { lappend pins [get_full_name $pin] }
      puts "ICMIL ARRIVAL $stage $corner $top $name $edge [format %.9e [$path arrival]] [$path edge] $pins"
    }
  }
}

set icmil_dir [file dirname [info script]]
set icmil_corner_list [string trim $::env(ICMIL_MC_CORNERS)]
puts "ICMIL PHASE corners"
source [file join $icmil_dir corners.tcl]
set ::icmil_dcalc_procs_only 1
source [file join $icmil_dir dcalc.tcl]
define_corners {*}$icmil_corner_list
foreach corner $icmil_corner_list {
  set lib [icmil_liberty $::env(ICMIL_MC_LIBERTY_DIR) $corner $::env(ICMIL_MC_KIND)]
  puts "ICMIL PHASE read_liberty $corner"
  puts "ICMIL LIBERTY $corner $lib"
  read_liberty -corner $corner $lib
}

foreach design [icmil_lines ICMIL_MC_DESIGNS] {
  set k [lindex $design 0]
  set top [lindex $design 1]
  set file [string trim [string range $design [string length "$k $top "] end]]
  puts "ICMIL PHASE design $top"
  read_verilog $file
  link_design $top
  puts "ICMIL PHASE read_sdc $top"
  set ::icmil_holds [dict create]
  foreach hold [icmil_lines ICMIL_MC_HOLDS] {
    lassign $hold hk port value
    if {$hk eq $k} { dict set ::icmil_holds $port $value }
  }
  read_sdc $::env(ICMIL_MC_SDC)
  foreach corner $icmil_corner_list {
    puts "ICMIL PHASE timing $top $corner"
    icmil_arrivals sta $corner $k $top
    puts "ICMIL PHASE write_sdf $top $corner"
    set sdf [file join $::env(ICMIL_MC_SDF_DIR) "${top}_${corner}.sdf"]
    file delete -force $sdf
    write_sdf -scene $corner -digits 6 -no_timestamp -no_version $sdf
    puts "ICMIL SDF $corner $top $sdf"
  }
  # Every corner's SDF is read back before any corner is timed again: an SDF read into the
  # wrong scene changes that scene's arrivals.
  foreach corner $icmil_corner_list {
    puts "ICMIL PHASE read_sdf $top $corner"
    read_sdf -scene $corner [file join $::env(ICMIL_MC_SDF_DIR) "${top}_${corner}.sdf"]
    puts "ICMIL PHASE annotation $top $corner"
    report_annotated_delay -scene $corner
  }
  foreach corner $icmil_corner_list {
    puts "ICMIL PHASE timing_sdf $top $corner"
    icmil_arrivals sdf $corner $k $top
  }
}

puts "ICMIL PHASE dcalc_design $::env(ICMIL_MC_DCALC_TOP)"
read_verilog $::env(ICMIL_MC_DCALC_VERILOG)
link_design $::env(ICMIL_MC_DCALC_TOP)
icmil_dcalc_units
set_cmd_units -time ps -capacitance fF
puts "ICMIL PHASE dcalc_sdc $::env(ICMIL_MC_DCALC_TOP)"
read_sdc $::env(ICMIL_MC_DCALC_SDC)
foreach corner $icmil_corner_list {
  puts "ICMIL DCALC $corner"
  icmil_dcalc_arcs -scene $corner
  puts "ICMIL DCALC_END $corner"
}
puts "ICMIL DONE"
