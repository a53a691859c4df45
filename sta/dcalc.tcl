# OpenSTA side of the Icmil dcalc gate (icmil/gates/dcalc.py runs it and parses its output).
# Reads one Liberty and one flat gate-level netlist, applies the SDC the gate writes from the
# Icmil specification [sta], and prints report_dcalc for every pair of pins (input -> output) of
# every instance that has a timing edge, for -max and -min.
#
# OpenSTA 3.1.0 makes one timing edge per Liberty timing group: a pin pair with `when` arcs and a
# default arc (AOI22, MAJI, XOR2, FAx1) has several edges, and `report_dcalc -from -to` prints one
# block per edge ("Library:", "Cell:", "Arc sense:", "Arc type:", then each rise/fall arc), in the
# order of the from-pin vertex's out-edge iterator, without naming the edge's `when`. So before each
# report_dcalc this script lists the pair's edges in that same order (the loop report_dcalc itself
# runs), each with its sense and its condition as OpenSTA read it (`$edge cond`, empty for an edge
# without `when`):
#   ICMIL_ARC <from_pin> <to_pin> <max|min> <number of edges>
#   ICMIL_EDGE <k> <sense> <cond>            (k = 1 .. number of edges)
#   <report_dcalc output: one block per edge, in the same order>
# and ends with "ICMIL_END <number of edges>". The value of sta_cond_default_arcs_enabled (1: the
# default arcs take part in the slew propagation next to the `when` arcs, OpenSTA's default; the
# calculator assumes it) is printed as "ICMIL_COND_DEFAULT <value>".
# Inputs come from the environment: ICMIL_DCALC_LIBERTY, ICMIL_DCALC_VERILOG, ICMIL_DCALC_TOP,
# ICMIL_DCALC_SDC. The SDC is read in ps and fF (set_cmd_units); report_dcalc prints its table
# values in the library's own units, which report_units prints first (between ICMIL_UNITS and
# ICMIL_UNITS_END) so that the parser can scale them.
# With wires: ICMIL_DCALC_SPEF names the netlist's SPEF, read after the SDC with
# read_spef (no other option: coupling capacitors grounded at factor 1, OpenSTA's default);
# ICMIL_DCALC_CALCULATOR names the delay calculator set with set_delay_calculator (lumped_cap,
# dmp_ceff_elmore); ICMIL_DCALC_DESIGN_SDC, when set, is the netlist's own SDC, read before the
# gate's (whose input transition and output load then stand). Before the arcs, every wire edge
# (a driver pin or input port to a receiver pin or output port) is printed between
# "ICMIL_WIRES" and "ICMIL_WIRES_END", one line each:
#   ICMIL_WIRE <driver> <receiver> <wire delay max rise, max fall, min rise, min fall>
#              <receiver slew max rise, max fall, min rise, min fall>
# (get_property of the wire edge, delay_<max|min>_<rise|fall>, and of the receiver pin,
# slew_<max|min>_<rise|fall>; in the units set with set_cmd_units, ps).
# Run: sta -no_init -no_splash -exit sta/dcalc.tcl
# The multi-corner session (sta/multicorner.tcl) sets ::icmil_dcalc_procs_only before sourcing
# this file: it then only defines the procs below (the same report, there per corner with the
# extra arguments -scene <corner>) and reads nothing.

proc icmil_dcalc_units {} {
  puts "ICMIL_UNITS"
  report_units
  puts "ICMIL_UNITS_END"
}

# The timing edges from pin `from` to pin `to`, in the order report_dcalc -from -to reports them.
proc icmil_dcalc_pair_edges {from to} {
  set edges {}
  set from_pin [get_pins $from]
  set to_pin [get_pins $to]
  foreach from_vertex [$from_pin vertices] {
    foreach to_vertex [$to_pin vertices] {
      set iter [$from_vertex out_edge_iterator]
      while {[$iter has_next]} {
        set edge [$iter next]
        if { [$edge to] == $to_vertex } {
          lappend edges $edge
        }
      }
      $iter finish
    }
  }
  return $edges
}

# report_dcalc of every pin pair with a timing edge of every instance of the linked design, -max
# and -min; `args` are added to each report_dcalc (e.g. -scene FF). Ends with "ICMIL_END <edges>".
proc icmil_dcalc_arcs {args} {
  puts "ICMIL_COND_DEFAULT $::sta_cond_default_arcs_enabled"
  set n_edges 0
  foreach inst [get_cells *] {
    set pairs {}
    foreach edge [join [get_timing_edges -of_objects $inst]] {
      set pair [list [get_full_name [get_property $edge from_pin]] \
                  [get_full_name [get_property $edge to_pin]]]
      if {[lsearch -exact $pairs $pair] < 0} {
        lappend pairs $pair
      }
    }
    foreach pair $pairs {
      lassign $pair from to
      set edges [icmil_dcalc_pair_edges $from $to]
      foreach mm {max min} {
        puts "ICMIL_ARC $from $to $mm [llength $edges]"
        set k 0
        foreach edge $edges {
          incr k
          puts "ICMIL_EDGE $k [$edge sense] [$edge cond]"
        }
        report_dcalc -from $from -to $to -$mm -digits 8 {*}$args
      }
      incr n_edges [llength $edges]
    }
  }
  puts "ICMIL_END $n_edges"
}

# Every wire edge of the linked design (see the header).
proc icmil_dcalc_wires {} {
  puts "ICMIL_WIRES"
  set drivers {}
  foreach port [get_ports -quiet *] {
    if {[get_property $port direction] eq "input"} { lappend drivers $port }
  }
  foreach pin [get_pins -quiet */*] {
    if {[get_property $pin direction] eq "output"} { lappend drivers $pin }
  }
  foreach drvr $drivers {
    foreach edge [get_timing_edges -from $drvr] {
      set to [get_property $edge to_pin]
      set line "ICMIL_WIRE [get_full_name $drvr] [get_full_name $to]"
      foreach q {delay_max_rise delay_max_fall delay_min_rise delay_min_fall} {
        append line " [get_property $edge $q]"
      }
      foreach q {slew_max_rise slew_max_fall slew_min_rise slew_min_fall} {
        append line " [get_property $to $q]"
      }
      puts $line
    }
  }
  puts "ICMIL_WIRES_END"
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

proc icmil_dcalc_env {v} {
  if {[info exists ::env(ICMIL_DCALC_$v)]} { return $::env(ICMIL_DCALC_$v) }
  return ""
}

read_liberty $::env(ICMIL_DCALC_LIBERTY)
read_verilog $::env(ICMIL_DCALC_VERILOG)
link_design $::env(ICMIL_DCALC_TOP)
icmil_dcalc_units
set_cmd_units -time ps -capacitance fF
if {[icmil_dcalc_env DESIGN_SDC] ne ""} {
  read_sdc [icmil_dcalc_env DESIGN_SDC]
}
read_sdc $::env(ICMIL_DCALC_SDC)
if {[icmil_dcalc_env SPEF] ne ""} {
  read_spef [icmil_dcalc_env SPEF]
}
if {[icmil_dcalc_env CALCULATOR] ne ""} {
  set_delay_calculator [icmil_dcalc_env CALCULATOR]
  puts "ICMIL_CALCULATOR [icmil_dcalc_env CALCULATOR]"
}
if {[icmil_dcalc_env SPEF] ne ""} {
  icmil_dcalc_wires
}
icmil_dcalc_arcs
