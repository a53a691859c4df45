# Icmil corner table (Icmil specification, [corners]).
# corner -> Liberty file Icmil writes (under the build folder; %s is the netlist kind, plain or
# extracted), supply in V, temperature in C, and the RC set the corner pairs with.
# tests/test_sdc_spec.py compares every value here with the specification.
set icmil_corners {
  TT {liberty icmil_TT_%s.lib vdd_V 0.70 temperature_C 25  rc platform_rc}
  FF {liberty icmil_FF_%s.lib vdd_V 0.77 temperature_C 0   rc platform_rc}
  SS {liberty icmil_SS_%s.lib vdd_V 0.63 temperature_C 100 rc platform_rc}
}

# RC sets: name -> file under $FLOW_HOME. The platform ships one RC set (its set_layer_rc /
# set_wire_rc table). Those are OpenROAD commands: OpenSTA 3.1.0 has neither, so this table only
# names the file; the timed paths have no routed wires and use no RC set.
set icmil_rc_sets {
  platform_rc platforms/asap7/setRC.tcl
}

proc icmil_corner {corner key} {
  if {![dict exists $::icmil_corners $corner]} {
    error "corner $corner is not in the Icmil corner table ([dict keys $::icmil_corners])"
  }
  return [dict get $::icmil_corners $corner $key]
}

proc icmil_liberty {build_dir corner kind} {
  return [file join $build_dir [format [icmil_corner $corner liberty] $kind]]
}

proc icmil_rc_file {corner} {
  set rc [icmil_corner $corner rc]
  return [file join $::env(FLOW_HOME) [dict get $::icmil_rc_sets $rc]]
}
