"""Independent transistor-level reference for the Icmil gates.

kitread: its own reader of the kit's plain (.cdl) and extracted (.sp) cell netlists.
sim:     its own decks (templates/reference_tran.sp, templates/reference_op.sp) and ngspice runs.
measure: its own crossing, transition and charge measurement on the written waveforms (numpy).
cell:    DC truth table, side-input states, one timing point, one pin-capacitance run (outputs
         loaded, or held at their starting level by an ideal source).
judge:   Liberty units, table axes (table_axes), bilinear interpolation, error judge,
         worst-value selection, gate result file.
logic:   its own reader of Liberty function strings; the timing arcs a cell's functions require.
path:    whole timed paths: its own reading of the path designs (tests/cases/path_*.v), its own
         deck (templates/reference_path.sp), per-stage delay and slews of each path run.

It imports none of the characteriser, icmil/netlist.py or the product's measurement code; it
uses icmil.spec and icmil.kit for paths and corners and icmil.liberty_io to read a Liberty.
"""
