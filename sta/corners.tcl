# Icmil corner table (Icmil specification, [corners]).
# corner -> Liberty file Icmil writes for the default cell list (under the build folder; %s is the
# netlist kind, plain or extracted; icmil_liberty below also finds a library of another cell
# list), supply in V, temperature in C, and the RC set the corner pairs with.
# tests/test_sdc_spec.py compares every value here with the specification.
set icmil_corners {
  TT {liberty icmil_TT_%s.lib vdd_V 0.70 temperature_C 25  rc platform_rc}
  FF {liberty icmil_FF_%s.lib vdd_V 0.77 temperature_C 0   rc platform_rc}
  SS {liberty icmil_SS_%s.lib vdd_V 0.63 temperature_C 100 rc platform_rc}
}

# RC sets: name -> file under $FLOW_HOME. The platform ships one RC set (its set_layer_rc /
# set_wire_rc table). Those are OpenROAD commands: OpenSTA 3.1.0 has neither, so this table only
# names the file. Routed wires come as SPEF instead: the committed block's SPEF
# (tests/cases/block_dp4.spef, extracted by the flow's OpenRCX with the platform's rules, the
# one RC set) is read with every corner's library (read_spef -corner in the all-corners session).
set icmil_rc_sets {
  platform_rc platforms/asap7/setRC.tcl
}

proc icmil_corner {corner key} {
  if {![dict exists $::icmil_corners $corner]} {
    error "corner $corner is not in the Icmil corner table ([dict keys $::icmil_corners])"
  }
  return [dict get $::icmil_corners $corner $key]
}

# The library of a corner and netlist kind in build_dir: the file the table names (the Makefile's
# default cell list, icmil_<CORNER>_<kind>.lib) where it exists; else the one library of another
# cell list, named icmil_<CORNER>_<kind>_<tag>.lib by the Makefile (tag: 8 hex digits), e.g. the
# FF and SS libraries of the CI sample (Icmil specification, [ci] fresh_sample_FF_SS); several such
# libraries and none of the default list is an error naming them. Where none exists the table's
# file is returned (its reader reports it missing).
proc icmil_liberty {build_dir corner kind} {
  set name [format [icmil_corner $corner liberty] $kind]
  set file [file join $build_dir $name]
  if {[file exists $file]} {
    return $file
  }
  set tagged {}
  foreach f [lsort [glob -nocomplain -directory $build_dir -- "[file rootname $name]_*.lib"]] {
    if {[regexp {_[0-9a-f]{8}\.lib$} $f]} {
      lappend tagged $f
    }
  }
  if {[llength $tagged] == 1} {
    return [lindex $tagged 0]
  }
  if {[llength $tagged] > 1} {
    error "corner $corner: no library $name of the default cell list and [llength $tagged] of\
      other cell lists: [join [lmap f $tagged {file tail $f}] {, }]"
  }
  return $file
}

proc icmil_rc_file {corner} {
  set rc [icmil_corner $corner rc]
  return [file join $::env(FLOW_HOME) [dict get $::icmil_rc_sets $rc]]
}
