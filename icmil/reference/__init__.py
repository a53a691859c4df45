"""Independent transistor-level reference for the Icmil gates.

kitread: its own reader of the kit's plain (.cdl) and extracted (.sp) cell netlists.
sim:     its own decks (templates/reference_tran.sp, templates/reference_op.sp) and ngspice runs.
measure: its own crossing, transition and charge measurement on the written waveforms (numpy).
cell:    DC truth table, side-input states, one timing point, one pin-capacitance point.
judge:   Liberty units, bilinear interpolation, error judge, worst-value selection, gate result file.

It imports none of the characteriser, icmil/netlist.py or the product's measurement code; it
uses icmil.spec and icmil.kit for paths and corners and icmil.liberty_io to read a Liberty.
"""
