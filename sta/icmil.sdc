# Icmil SDC for the timed paths and the report_dcalc comparison (Icmil specification, [sta]).
# Numbers are in ps and fF; set_units makes OpenSTA warn when the library's units differ, and
# the gates fail on any warning. tests/test_sdc_spec.py compares the values with the specification.
set_units -time ps -capacitance fF
set_input_transition 30.0 [all_inputs]
set_load 3.0 [all_outputs]
set_timing_derate -early -cell_delay 1.0
set_timing_derate -late -cell_delay 1.0
set_timing_derate -early -net_delay 1.0
set_timing_derate -late -net_delay 1.0
