* A netlist written for the test of a netlist that does not parse: the subckt never ends and one
* transistor line has too few nodes.
.SUBCKT NAND2xp5_ASAP7_75t_R A B VDD VSS Y
MM3 net16 A VSS nmos_rvt
MM2 Y B net16 VSS nmos_rvt w=81.0n l=20n nfin=3
