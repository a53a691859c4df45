# Icmil block icmil_dp4 (flow/dp4.v): constraints for the flow and for timing the routed block.
# Units are the first library's (Icmil's: 1 ps, 1 fF).
# The block is combinational: a virtual clock (no clock port) times every input-to-output path,
# with zero input and output delay, so a path's slack is the period less its delay. The period is
# loose (the block's paths are far shorter) so that the flow's timing repair has nothing to fix and
# the routed netlist stays the synthesised one plus the flow's port buffers.
current_design icmil_dp4

set icmil_period_ps 1000
create_clock -name vclk -period $icmil_period_ps

set_input_delay  0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]

# Icmil specification, [sta]: input_transition_ps and output_load_fF
set_input_transition 30.0 [all_inputs]
set_load 3.0 [all_outputs]
