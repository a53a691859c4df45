# Icmil SDC for the timed paths (Icmil specification, [sta]); read by sta/timed_path.tcl.
# Numbers are in ps and fF; set_units makes OpenSTA warn when the library's units differ, and
# the gate fails on any warning. tests/test_sdc_spec.py compares the values with the specification.
# The reading script sets ::icmil_holds, a Tcl dict {port value ...} of the primary inputs held
# constant (empty when none). Each is held with set_case_analysis and gets no input transition;
# the other primary inputs (the data inputs) get set_input_transition.
set_units -time ps -capacitance fF
set icmil_data_inputs {}
foreach icmil_port [all_inputs] {
  set icmil_name [get_full_name $icmil_port]
  if {[dict exists $::icmil_holds $icmil_name]} {
    set_case_analysis [dict get $::icmil_holds $icmil_name] $icmil_port
  } else {
    lappend icmil_data_inputs $icmil_port
  }
}
set_input_transition 30.0 $icmil_data_inputs
set_load 3.0 [all_outputs]
set_timing_derate -early -cell_delay 1.0
set_timing_derate -late -cell_delay 1.0
set_timing_derate -early -net_delay 1.0
set_timing_derate -late -net_delay 1.0
