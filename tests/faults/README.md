# Planted faults

Each `*.patch` here is a deliberate test bug (Icmil specification, [faults]). `tests/test_faults.py`
applies it with `git apply` to a copy of the project (never to this tree), rebuilds only what it
touches into the copy's own `ICMIL_BUILD` (libwrite faults: the fresh build's cell JSON through the
copy's `libwrite fragment`/`merge`; netlist faults: the library of the default cell list built by
the copy's Makefile, TT, extracted netlist, with the fresh build's cache copied in, so that only
the patched cell, whose netlist text is part of the cache key, is characterised again; the
calculator fault: the unpatched fresh library; the ferroelectric fault: the copy's study, gain part,
into the copy's build), runs each named gate (on that cell; the timed-path
gate on `tests/cases/path_fanout.v`), and requires a failing item on the named arc, pin or path
with a numeric error above the allowed one (a timed path must be in scope). The same gate must
pass on the unpatched library.

Header rules (checked by `test_patch_header`): the first line starts with `# DELIBERATE TEST BUG`;
every line before the diff is a `#` comment; exactly one `# Fault: <text>` line within the first
12 lines, with a fault text of the specification's [faults] lists (`icmil/unmet.py` reads it).
Patches are made with `diff -u` against pristine copies, paths `a/...` and `b/...`.

| patch | fault | changed file | gate(s), item |
|---|---|---|---|
| 01_rise_fall_swapped | rise and fall swapped on an arc where they differ by more than the tolerance | icmil/libwrite.py | unseen: NAND2xp5_ASAP7_75t_R A->Y cell_rise |
| 02_unit_off_by_1000 | a unit off by 1000 | icmil/libwrite.py | pincap: NAND2xp5_ASAP7_75t_R A capacitance |
| 03_wrong_timing_sense | a wrong timing sense | icmil/libwrite.py | unseen: NAND2xp5_ASAP7_75t_R A->Y cell_rise |
| 04_length_doubled | one transistor's length doubled | icmil/netlist.py | unseen: A->Y cell_rise; pincap: A capacitance (NAND2xp5_ASAP7_75t_R); timed_path: path nand_a of tests/cases/path_fanout.v, input fall |
| 05_nfin_doubled_nand2_nmos | nfin doubled on one NAND2 nMOS | icmil/netlist.py | pincap: A capacitance; unseen: A->Y cell_fall (NAND2xp5_ASAP7_75t_R) |
| 07_xor2_miller_dropped | Miller charge dropped on XOR2 inputs (study list) | icmil/libwrite.py | pincap: XOR2xp5_ASAP7_75t_R B capacitance |
| 08_fe_thickness_nm_as_um | ferroelectric thickness in nm taken as um (study list) | icmil/fe/__init__.py | fe_reference: gain_simulated n t=2 nm Vg=0.7 V (the copy runs `icmil.fe.study --sample ci --thickness 2 --zeta 0.001 --parts gain`, then the gate with `--quantities gain`) |
| 06_receiver_edge_fall_for_rise | fall_capacitance read for a rising receiver on a pin where the two differ by more than the tolerance | icmil/calc.py | dcalc: u2 (NAND2xp5) A->Y, output rise, -max, on tests/cases/dcalc_small.v |

A new patch must also be added to `FAULTS` in `tests/test_faults.py`; the test fails when the
patch files and that list differ.
