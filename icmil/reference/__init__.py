"""Independent transistor-level reference for the Icmil gates.

kitloc:  its own reading of where the kit's files are and what a corner is, from the Icmil
         specification's [kit] and [corners] (netlists, flavour of a cell, OSDI model, model
         cards, supply, temperature, shipped Liberty).
kitread: its own reader of the kit's plain (.cdl) and extracted (.sp) cell netlists.
libread: its own reading of a Liberty file (liberty-parser directly).
sim:     its own decks (templates/reference_tran.sp, templates/reference_op.sp) and ngspice runs,
         with its own operating-point aids (a 1e13 ohm shunt; see sim.RSHUNT_OHM).
measure: its own crossing, transition and charge measurement on the written waveforms (numpy).
cell:    DC truth table, side-input states, one timing point, one pin-capacitance run (outputs
         loaded, or held at their starting level by an ideal source).
judge:   Liberty units, table axes (table_axes), bilinear interpolation, error judge,
         worst-value selection, gate result file.
logic:   its own reader of Liberty function strings; the timing arcs a cell's functions require.
path:    whole timed paths: its own reading of the path designs (tests/cases/path_*.v, wired_*.v)
         and of the blocks' path lists (tests/cases/wired_*.paths), its own deck
         (templates/reference_path.sp) with each net's RC network where the design has a SPEF,
         per-stage cell delay, wire delay and slews of each path run.
spef:    its own reader of SPEF parasitics (units, name map, *D_NET networks, coupling capacitors).

It shares nothing with the product that could hide a wrong library: of the icmil package it
imports the specification reader (icmil.spec, whose load() gives the raw [kit], [corners], [sta]
and [ferroelectric] tables) and, from the package root, IcmilError (the error class the gates
catch) and REPO (the project folder: templates/ and the default build/); no icmil.kit,
icmil.liberty_io, icmil.cellmodel, the product's netlist reader or any other product module
(tests/test_reference_independence.py).
"""
