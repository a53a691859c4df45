* A netlist written for the test of a cell whose function the DC runs cannot read: an inverter
* under INVx8_ASAP7_75t_R's name and ports with its pull-down removed, so that its output Y is
* driven by nothing when A=1 (only the deck's leak resistors hold it, off the rails).
.SUBCKT INVx8_ASAP7_75t_R A VDD VSS Y
MM1 Y A VDD VDD pmos_rvt w=648.00n l=20n nfin=24
.ENDS
