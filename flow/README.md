# flow/: the routed Icmil block

A small combinational block, `icmil_dp4`, placed and routed by OpenROAD-flow-scripts
(`$FLOW_HOME`, platform asap7) from Icmil's characterised cells only, for the parasitics work.

| file | what |
|---|---|
| `dp4.v` | the design: a 4-bit adder of four hand-instantiated `FAx1_ASAP7_75t_R` (alternating polarity, both outputs CON and SN used) and six `INVx8_ASAP7_75t_R`; behavioural majority, mux, equality, comparison, parity, NOR3 and and-or-invert outputs that the flow's synthesis maps |
| `dp4.sdc` | a virtual clock (1000 ps; no register, no clock port), zero input and output delays, the specification's [sta] `input_transition_ps` and `output_load_fF` |
| `config.mk` | the flow's design configuration (how the cells are restricted, and why: its header comment) |
| `tie_lib.py` | writes a Liberty of the flow's two tie cells, copied from the shipped TT Liberty |
| `prove_block.tcl` | Yosys: maps the design with the library and proves it, or proves a given netlist (the routed one), equal to the design; run by `tests/test_block.py` |

One command remakes the committed outputs:

```sh
make block            # [BLOCK_CORES=n]; needs $FLOW_HOME; builds B/icmil_TT_extracted.lib if missing
```

It writes the tie Liberty and runs
`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=B/flow ... finish` in
`B/flow/` (the build folder, not tracked), then copies `6_final.v`, `6_final.sdc` and
`6_final.spef` to `tests/cases/block_dp4.v`, `.sdc` and `.spef` (the SPEF is committed with
`git add -f`: `.gitignore` hides `*.spef`). The flow took 36-44 s on two cores; two runs in
different folders gave the same netlist and SPEF (the SPEF's `*DATE` line aside).

## How the cells are restricted

The flow is given Icmil's library as its Liberty (`LIB_FILES` = `B/icmil_TT_extracted.lib` and
the tie-cell Liberty), with `override` in `config.mk` so the platform's later `LIB_FILES +=` and
`DONT_USE_CELLS =` (`*xp*_ASAP7*`, `*x1p*_ASAP7*`: NAND2xp5, NOR3xp33, AOI22xp5, XOR2xp5,
MAJIxp5) do not apply. Every step of the flow (Yosys/ABC, the resizer, placement, CTS, the final
timing) then knows only the nine cells, so nothing else can enter the netlist, and the flow times
with Icmil's tables. A dont-use list would have to name every other shipped cell (hundreds, per
threshold flavour) and would leave the shipped tables in charge of timing; a copy of the
platform (`PLATFORM_DIR`) would copy a tree to change nothing in it but these variables.

The flow's own cells: the tap (endcap) cell `TAPCELL_ASAP7_75t_R` and the filler/decap cells are
physical only (LEF, no Liberty in the platform) and `6_final.v` leaves them out
(`write_verilog -remove_cells [find_physical_only_masters]`); the tie cells are logical (synthesis
maps constants onto them; the floorplan step looks them up in the Liberty before
`repair_tie_fanout`), hence `tie_lib.py`. The block has no constant: no tie cell is placed.

Also set: `ASAP7_USE_VT = RVT LVT SLVT` (the LEF of the `_L` and `_SL` cells), `ADDER_MAP_FILE`
empty (the platform's adder map would put half adders on `HAxp5_ASAP7_75t_R`, not
characterised), `BUFx4_ASAP7_75t_SL` as the flow's buffer (the platform names `BUFx2_ASAP7_75t_R`).

No step of the flow failed with Icmil's library. Its remaining messages: one
"master ... has signal pins but no liberty cell" per LEF cell without a Liberty group (595, in
`6_report.log`, from `find_physical_only_masters`), no clock net for CTS (virtual clock), and the
flow's usual ones (no antenna diode cell, density, GUI image names).

## The routed block

84 logic cells: 33 BUFx4_ASAP7_75t_SL (the flow's port buffers: 14 input, 19 output), 15
INVx8_ASAP7_75t_R, 13 NAND2xp5_ASAP7_75t_R, 7 MAJIxp5_ASAP7_75t_L, 7 XOR2xp5_ASAP7_75t_R, 4
FAx1_ASAP7_75t_R, 2 AOI22xp5_ASAP7_75t_SL, 2 NOR3xp33_ASAP7_75t_L, 1 OR2x2_ASAP7_75t_R; besides
them 28 endcaps and 97 filler/decap cells (in the DEF, not in the netlist).

The SPEF (OpenRCX with the platform's `rcx_patterns.rules`): `*DESIGN "icmil_dp4"`,
`*T_UNIT 1 NS`, `*C_UNIT 1 PF`, `*R_UNIT 1 OHM`, `*L_UNIT 1 HENRY`, `*DIVIDER /`,
`*DELIMITER :`, `*BUS_DELIMITER []`, `*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"` (pin
capacitance not included: it comes from the Liberty). A `*NAME_MAP` of 313 entries maps `*<n>`
to nets (ports keep their names, e.g. `*1 b[0]`) and to instances (the filler and tap instances
too, which no net names); 102 `*D_NET`s with `*CONN` (`*I *<inst>:<pin> I|O *D <cell>`, `*P` for
ports), `*CAP` with grounded entries and coupling entries between two nets' nodes, `*RES`;
internal nodes are `*<net>:<n>`. Net totals are small: at most 0.71 fF.
