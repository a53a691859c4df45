# Icmil

Input-capacitance and delay-calculation kit for the ASAP7 standard cells. Icmil characterises
cells with ngspice 45 (the kit's BSIM-CMG OSDI model and model cards) from the kit's own netlists,
writes NLDM Liberty (pin capacitance with its `_range`, delay and slew tables, `related_pin`,
`timing_sense`, `function`), and checks the result against fresh SPICE, the kit's shipped tables,
OpenSTA and Yosys. Every limit comes from the Icmil specification (`spec/icmil-spec.toml`, a `cp`
of `../shared/spec/icmil-spec.toml`).

Built so far: the three corners of the specification, TT, FF and SS; every cell of the
specification's first list, which is the Makefile's default cell list (`DEFAULT_CELLS`):
NAND2xp5_ASAP7_75t_R, NOR3xp33_ASAP7_75t_L, OR2x2_ASAP7_75t_R, AOI22xp5_ASAP7_75t_SL (three `when`
arcs and a default arc per pin), XOR2xp5_ASAP7_75t_R (non-unate: a positive and a negative `when`
arc per pin and a non_unate default), MAJIxp5_ASAP7_75t_L (two `when` arcs and a default per pin),
FAx1_ASAP7_75t_R (two outputs, CON and SN), BUFx4_ASAP7_75t_SL and INVx8_ASAP7_75t_R; both netlist
kinds at every corner. Everything else of the specification stands on the unmet list (below).

## Two commands on a fresh machine

```sh
make all      # set up (.venv, pip); the default cells at TT, FF and SS, both netlist kinds:
              # libraries, every gate per corner and kind, the gates over all corners,
              # the reports of each corner, the unmet list
make check    # the tests: a fresh characterisation (no cache) of the [ci] sample (all nine cells at
              # TT; NAND2, AOI22, XOR2, FAx1, INVx8, BUFx4 at FF and SS), every sign-off gate per
              # corner and kind, every unit test; then the gate figures and the unmet list
```

`make release-check` does what `make all` does, then writes the release libraries
`build/release/icmil_<CORNER>_<kind>.lib` (only cells whose gate items all passed) and fails while
the unmet list holds a row.

Each makes the Python environment first (`python3 -m venv .venv`, `pip install -r requirements.txt`).
`make all` exits non-zero when a gate fails or cannot run (every gate runs first); `make check`
exits with the tests' status.

`.ci/run` installs what it uses (Debian packages when missing, the pip requirements), runs
`make check` on an empty `build/`, and then judges the whole run's wall time against the Icmil
specification, [ci] `time_limit_min`, printing the limit, the wall time and the cores the run could
use; a run over the limit fails. Parallel jobs follow the usable cores (`nproc` and the tests'
fixture count a `taskset` limit), so `taskset -c 0,1 .ci/run` runs it on two cores.

What CI characterises: the specification's [ci] fixed fresh sample, afresh on every run: every cell
of `first_list` at TT, and NAND2xp5, AOI22xp5, XOR2xp5 and FAx1 at FF and SS, both netlist kinds
(one `make libs-all` with `CELLS_FF`/`CELLS_SS`; the FF and SS libraries carry the Makefile's list
tag, `build/icmil_FF_<kind>_<tag>.lib`). Every gate runs on each of the six libraries. `make all`
and `make release-check` build every default cell at every corner; the cells CI does not build at FF
and SS stay on the unmet list of a CI run, named with that reason.

The machine must have `ngspice` (45, with OSDI), OpenSTA `sta`, `yosys`, `$PDK_ROOT/asap7` and
`$FLOW_HOME/platforms/asap7` (the `chip` machine kind has them; they are not Debian packages).
Python packages: numpy, scipy, pandas, matplotlib, liberty-parser, pytest, dask and distributed (the ferroelectric sweeps run as Dask tasks) (`requirements.txt`).

## Corners

The corners are the specification's [corners] (`icmil.spec.corner(name)` resolves one to a
`Corner`: name, model card, supply, temperature, RC set):

| corner | model card | supply | temperature | shipped Liberty read |
|---|---|---|---|---|
| TT | `7nm_TT.pm` | 0.70 V | 25 C | `asap7sc7p5t_*_<VT>_TT_nldm_*.lib.gz` |
| FF | `7nm_FF.pm` | 0.77 V | 0 C | `asap7sc7p5t_*_<VT>_FF_nldm_*.lib.gz` |
| SS | `7nm_SS.pm` | 0.63 V | 100 C | `asap7sc7p5t_*_<VT>_SS_nldm_*.lib.gz` |

Each corner's characterisation reads the header, each cell's grids (`index_1`, `index_2`), input
`max_transition` and output `max_capacitance` from that corner's own shipped file, and stops when
the file's `nom_voltage` or `nom_temperature` is not the corner's (tests/test_header.py plants a
different grid in one corner's file and a header a hair off in each corner's). The OpenSTA read
gate fails a library whose header is not its corner's.

## Netlist kinds: plain and extracted

Each cell is characterised twice, once from each of the kit's netlists of it:

* `plain`: the kit's schematic netlist (`.cdl`): transistors only, no wiring parasitics.
* `extracted`: the kit's layout-extracted netlist (`.sp`): the same transistors with the resistance
  and capacitance of the cell's own wiring (its `PM_<cell>%<net>` parasitic subcircuits). The
  extracted library is the product; the plain one shows how much the parasitics matter.

The kit-median limit differs by kind (Icmil specification, [accuracy]); every other limit is the
same for both.

## Make targets and variables

| target | what |
|---|---|
| `make all` | `setup`, `libs-all`, then `gates` for each corner of `CORNERS`, `gates-multi`, `reports` for each corner, the ferroelectric study's ci sample (`fe-study FE_SAMPLE=$(FE_SAMPLE_ALL)`, default `ci`: its run report is one of the specification's [outputs]), then the unmet list and the [outputs] check (`python -m icmil.outputs`: each output present and non-empty); non-zero when a gate, report or output fails or cannot run (a failed characterisation stops it before the gates) |
| `make release-check` | what `make all` does, then `python -m icmil.release` (the release libraries), the study's ci sample, `python -m icmil.unmet --fail-on-rows` and `python -m icmil.outputs`; non-zero when a gate failed, a cell or corner was left out, or the unmet list holds a row |
| `make setup` | the virtual environment `.venv` with `requirements.txt` (`all`, `lib`, `libs`, `gates`, `reports` and `check` depend on it; made only when `PY` is `.venv/bin/python`) |
| `make lib` | one library: `CORNER`, `NETLIST`, `CELLS` |
| `make libs` | both netlist kinds of `CORNER` (at once under `-j`) |
| `make libs-all` | every corner of `CORNERS`, both netlist kinds (one target `lib-<CORNER>-<kind>` each, at once under `-j`) |
| `make gates` | the charge-split CSV, then every gate (sta_read yosys_map kit_median unseen pincap timed_path dcalc) on both libraries of `CORNER`; every gate runs, then the target fails when one failed or could not run |
| `make gates-multi` | per netlist kind, the gates over every corner at once: `sta_read --corner ALL` (the corners' libraries in one OpenSTA session, `define_corners`, `read_liberty -corner`) and the multi-corner STA `icmil.gates.multicorner`; results `build/gates/<gate>_ALL_<kind>.json` |
| `make reports` | charge-split and Miller-vs-slew CSVs, the calculator report, the error histograms of `CORNER` |
| `make check` | the test suite (the 30 slowest tests listed), then the gate figures, the unmet list and the [outputs] check (`python -m icmil.ci_summary`); exits with the tests' status, and non-zero when an [outputs] file is missing or empty |
| `make fe-study` | the ferroelectric study (`FE_SAMPLE=full`, or `ci`): part 1, part 2 and the V_opt search (full: and the V_opt library), as tasks on Dask distributed (`DASK_SCHEDULER=tcp://HOST:PORT` for an existing scheduler), then the gates `fe_reference` and (full) `fe_library_tools` and `fe_library` (below) |
| `make clean` | removes the build folder |

| variable | default | what |
|---|---|---|
| `CORNER` | `TT` | a corner of the specification's [corners] (`lib`, `libs`, `gates`, `reports`) |
| `CORNERS` | `TT FF SS` | the corners `all`, `release-check`, `libs-all` and `gates-multi` go over (the specification's [corners]; a test compares them) |
| `NETLIST` | `extracted` | `extracted` or `plain` (for `make lib`) |
| `CELLS` | `DEFAULT_CELLS` | the cells to characterise |
| `JOBS` | `nproc` (the usable cores) | how many cells `make all` and `make release-check` characterise at once (one single-threaded ngspice session each); `make -jN lib` does the same for one library |
| `NOCACHE` | empty | any value (`NOCACHE=1`) characterises afresh, without reading the result cache in `build/cache` |
| `B` | `$ICMIL_BUILD` or `build` | the build folder |

The library of the default cell list is `build/icmil_<CORNER>_<kind>.lib`. A library of any other
list (`make lib CELLS="INVx8_ASAP7_75t_R"`) is written as `build/icmil_<CORNER>_<kind>_<tag>.lib`,
`<tag>` the first 8 hex digits of the md5 of the sorted list, with a header comment naming its
cells, so it never replaces the default library. Each step writes a temporary file and moves it
into place when it succeeds: a failed characterisation or merge (an unknown cell, an unset
`$PDK_ROOT` or `$FLOW_HOME`, no `ngspice` on `PATH`) prints what failed and leaves the last
complete library as it was.

## What `make all` writes (under `build/`, never committed)

Per corner `<C>` (TT, FF, SS) and netlist kind:

| file | what |
|---|---|
| `build/<C>/<kind>/<cell>.json` | characterisation result of one cell, corner and netlist kind |
| `build/<C>/<kind>/<cell>.lib` | the Liberty fragment of that cell |
| `build/icmil_<C>_extracted.lib`, `build/icmil_<C>_plain.lib` | merged libraries (the extracted one is the product) |
| `build/reports/charge_split_<C>_<kind>.csv` | per pin, input edge and pin-capacitance run: value, held-output part, Miller part, how the output was held |
| `build/reports/miller_vs_slew_<C>_<kind>.csv/.txt` | the Miller part at the smallest, middle and largest input slew of index_1 (a report, not a gate) |
| `build/reports/dcalc_<C>_<kind>_<design>_<lumped|ceff>.csv/.txt`, `..._wires.csv` | the calculator's report with wires, for every committed SPEF (`tests/cases/*.spef` with its netlist) whose cells the library holds, in both modes: per arc, and per wire (driver, receiver, edge: wire delay and receiver slew) |
| `build/reports/dcalc_<C>_<kind>.csv/.txt` | the calculator's per-arc delay and slew on the netlist the dcalc gate chooses for the library (`tests/cases/dcalc_all_cells.v` for the nine default cells, `dcalc_sample_ff_ss.v` for the FF/SS sample CI builds, else `dcalc_small.v`); the `.txt` header names the library, netlist, top, cells, input transition and output load; arcs whose input slew or load lies outside their table are flagged (`outside_grid`) |
| `build/reports/timed_path_<C>_<kind>.txt` | each timed path's per-stage STA and SPICE delay and slew, and which stages lie outside their grids |
| `build/reports/error_histograms_<C>.txt/.png` | per class of arc and pin: each class's figure as a fraction of its limit (PNG), counts per error bin (text) |
| `build/reports/error_histograms_<C>_<kind>_<source>.png` | one panel per class (source: `arc_vs_kit`, `arc_vs_spice`, `pin_vs_spice`), the specification's limits drawn; relative and absolute error side by side for the SPICE sources |
| `build/gates/<gate>_<C>_<kind>.json` | each gate's figure, limit, verdict, items and `listed` rows |
| `build/gates/<gate>_ALL_<kind>.json` | the gates over all corners at once (`sta_read`, `multicorner`) |
| `build/release/icmil_<C>_<kind>.lib` | `make release-check` only: the release library, the cells whose gate items all passed |

## How a cell is characterised

One ngspice session per cell, corner and netlist kind (`icmil/characterise.py`, deck templates
`templates/char_*`). The session loads the OSDI model and model card once; its control script runs
the DC truth table of every output, then for each input pin and side-input state: where the state
lets some output switch, a loop over every input slew and output load of the cell's grid (one rising
and one falling input ramp per run, the same load on every output) and the pin-capacitance runs;
where no output switches, the pin-capacitance runs.

* The cell model (`icmil/cellmodel.py`) follows from the truth tables: outputs, the `function` of
  each, and per output and input pin its arcs, each keyed by output, related pin, `when`, timing
  sense and type. A pin that switches an output in one side state gets one arc without `when`
  (NAND2, NOR3, OR2, INV, BUF). A pin that switches it in several states gets one `when` arc per
  state with its own `timing_sense` (and `sdf_cond`), plus a default arc without `when` for tools
  that ignore `when`: per output edge, its delay and transition tables come from the state with the
  largest delay at the grid's largest slew and load (the rule the kit's FAx1 default tables
  follow), and its sense is `non_unate` where the states' senses differ (XOR2, FAx1's SN). The kit's
  XOR2xp5 has no default arc; Icmil writes one for it too. No arc starts at an output pin (the kit's
  FAx1 has CON->SN arcs; Icmil does not build them).
* Two outputs (FAx1: CON and SN; inside the cell CON drives SN's stage): while one output is
  measured, the other carries the same load, as the kit's tables assume (with CON unloaded, A->SN
  was two to three times off, issue 7). Pin capacitance holds every output at the smallest load.
* Header values, each cell's `index_1`/`index_2`, input `max_transition` and output
  `max_capacitance` are read from the shipped Liberty of the same corner
  (`$FLOW_HOME/platforms/asap7/lib/NLDM`) and written unchanged; the model card, supply and
  temperature come from the specification's [corners] and the supply and temperature are checked
  against that header. No table value is taken from the shipped library.
* Input ramps are linear; the time between the slew thresholds equals the table slew.
* Pin capacitance (Icmil specification, [pin_capacitance]): input charge integrated while the
  input crosses from the lower to the upper slew threshold, over that swing; input slew at the
  geometric middle of the cell's `index_1`, load at the smallest entry of its `index_2` on every
  output; each edge a run of its own from the DC operating point, in every side state (switching
  where some output switches, holding where none does). Where no side state holds the outputs
  (INV, BUF, XOR2, FAx1), every output is also held at its starting level (`source` runs: a voltage
  source at the truth table's level through 0.1 ohm on each output; each run checks that no output
  moved by more than 0.1 % of VDD). `_range` = (least, greatest) over the side states,
  `rise/fall_capacitance` = the greatest, `capacitance` = the larger of rise and fall.
* Area from the cell's LEF `SIZE`.
* Devices are renamed to start with N and lose `w=`; `l=` and `nfin=` stay. Resistors below
  0.01 ohm (the kit's extracted FAx1, OR2x2, NOR3xp33 and BUFx4 hold 1e-5 ohm ones) are raised to
  0.01 ohm (see the deck settings).
* A cell whose DC runs leave an output off the rails in some input state (a floating output) fails,
  naming the cell, the output and the state: its function cannot be read.
* Results are cached in `build/cache` by a key over the deck, model card, OSDI file, netlist text
  and ngspice version; a second run with nothing changed starts no ngspice. A failed or
  unsettled point fails the cell: no fragment, a non-zero exit naming the cell, deck and message.

## Deck settings and `make bench`

The characterisation deck runs with `.options reltol=1e-4 klu noopiter rshunt=1e12` and
`optran 0 1 1 2p 4n 0`; before each timing run
`option chgtol=3e-16 trtol=0.05` with a 50 ps step bound, before each pin-capacitance run
`option chgtol=1e-18 trtol=1` with a 20 ps bound. They were chosen by measurement on the four
built cells and AOI22xp5 at TT, FF and SS on both netlist kinds: a setting was kept only where no
delay, slew, pin capacitance or Miller value moved by more than 0.5 % or 0.2 ps / 0.002 fF (a
tenth of the specification's unseen and pin-cap limits) against the same deck at a 0.25 ps fixed
step; `icmil/characterise.py` records each measurement. `make bench` (`icmil/bench.py`) runs the
same 252 points with the issue-5 settings (baseline), the new ones and one ngspice process per
point, and prints seconds per point and the largest change of any figure between them
(`build/reports/bench.txt`). On 2026-12-17, on a shared machine (about +-30 %): baseline : new :
one process per point = 6.45 : 1 : 1.83 at TT, 8.19 : 1 : 1.68 at FF, 6.23 : 1 : 1.87 at SS
(7-15x for the extracted OR2x2 and BUFx4 decks, 2-5x for the plain ones, which were already
cheap). The issue's aim of ten times less is not reached on this set. The largest change between
baseline and new is in the pin-capacitance runs at the 5 ps slew (up to 2.6 bounds), where the
baseline's 1 ps step is itself that far from the 0.25 ps run and the new settings are within 0.37.

Issue 7 added what FAx1 needed: ngspice 45 (with KLU) found no DC operating point of FAx1 in some
input states (NaN node voltages after gmin and source stepping). Added, each by measurement
(`icmil/characterise.py` and `icmil/netlist.py` record the runs): `rshunt=1e12` (1e12 ohm from every
node to ground), a 1e7 ohm resistor from every output to VDD/2 (it also leaves an output that no
transistor drives off the rails, where the truth table refuses it), the 0.01 ohm resistor floor, and
ngspice's transient operating point (`optran`) at 2 ps steps for 4 ns where the first three methods
fail (FAx1 at FF: 194 of its plain deck's operating points). Against the issue-6 deck they (with the
longer settle time and the new source hold below) moved no figure of the other eight cells (TT, both
kinds) by more than 0.71 of the bound above (a larger shunt, 1e10 ohm, moved holding-state pin
capacitances by up to 39 bounds: the nodes of an off stack float and are set by leakage). An
operating point found by `optran` is that transient's end state; FAx1's figures moved by up to 2.0
bounds between ngspice's default `optran` (100 ns steps) and one at 1 ps steps for 1 ns, and by up to 0.21
bounds between 2 ps for 4 ns and 1 ps for 5 ns (FF, plain). The settle time after an edge
grew from 2 ns to 5 ns at the largest load (FAx1's SN at SS did not settle; 2 % more ngspice time on
AOI22xp5). The `source` runs' hold became a voltage source through 0.1 ohm (it was a 100 nF
capacitor charged by the operating point, which `optran` does not charge).

## Sign-off gates (`icmil/gates/`, run by `make check`, `make gates` and `make gates-multi`)

Every gate below runs on each corner and netlist kind (`--corner TT|FF|SS`), against that corner's
reference runs and shipped tables.

| gate | what | limit (Icmil specification, [accuracy]) |
|---|---|---|
| `sta_read` | OpenSTA reads every written Liberty (and SDF) printing nothing: any warning, error or other line fails, and so does a `nom_voltage` or `nom_temperature` off its corner ([corners]). `--corner ALL`: the three corners' libraries in one session (`define_corners`, `read_liberty -corner`) | any line printed while reading fails |
| `yosys_map` | Yosys maps `tests/cases/map_*.v` with the library (two-output cells given to ABC as `-dont_use`), only written cells used, proven equal to the design; and maps the adders `tests/cases/adder_*.v` onto FAx1 (`extract_fa`, the techmap `yosys/fa_to_fax1.v`: FAx1's CON and SN are the inverted carry and sum, so an inverter follows each) and proves the mapped netlist equal to the design (`miter -equiv`, `sat -verify -prove-asserts`; FAx1 modelled by `read_liberty` without `-lib`, from the library's own functions) | any warning fails; no FAx1 in the mapped adder or a failed proof fails |
| `unseen` | fixed-seed off-grid points of every arc and input edge (each `when` arc in the state the reference reads from its `when`, each default arc against the state whose delay is largest at the grid's largest slew and load, found by the reference's own runs), a Latin-hypercube draw that visits every interval of the slew axis and of the load axis, at least 10 % of an interval off the grid lines (6 points on a 7x7 table; [accuracy] unseen_cover: an arc whose draw misses an interval fails), vs an independent transistor-level reference (`icmil/reference`). The summary starts with the verdict figure: the largest error as a fraction of its bound | worst error 5 % or 2 ps |
| `pincap` | pin capacitance per pin, edge and side state (every output at the smallest load; held runs hold every output) vs fresh SPICE, and every charge-split row | 5 % or 0.02 fF |
| `kit_median` | per cell and table type, median error vs the shipped tables of the same corner; each `when` arc against the shipped arc whose `when` is equal by logic, default against default; per-arc medians reported by name (not judged); entry screen ([accuracy] kit_screen_rel): every written entry more than 30 % and more than 2 ps from the kit's same entry is simulated by the reference at that grid point and judged within 5 % or 2 ps; a missing or cut-short shipped Liberty fails | 10 % extracted, 25 % plain (median); screened entries 5 % or 2 ps |
| `timed_path` | paths of at least three stages timed by OpenSTA vs the reference's ngspice run of the whole path, both netlist kinds; SDF written and read back; each stage names the arc OpenSTA used (the `when` arc of the held state). Paths through XOR2 (both senses), AOI22, MAJI and both FAx1 outputs (`tests/cases/path_when_arcs.v`, `path_maji.v`) | 10 %, for paths whose every stage lies inside its grid (timed_path_scope) |
| `dcalc` | the calculator vs OpenSTA `report_dcalc`, every arc (every `when`, default and non_unate arc, both FAx1 outputs), `-max` and `-min`, on `tests/cases/dcalc_all_cells.v` (nine cells) or `dcalc_sample_ff_ss.v` (the six cells CI builds at FF and SS) | 1 % |
| `multicorner` (`ALL`) | one OpenSTA session over TT, FF and SS: the paths timed per corner, SDF per corner, the calculator per corner vs `report_dcalc -corner` (`icmil/gates/multicorner.py`) | 1 % (calculator); arrivals equal to each corner's timed-path gate |

unseen, pincap, kit_median and dcalc also fail a cell that lacks an arc its `function` needs, per
side state: a pin that switches an output in one state needs one arc without `when`, a pin that
switches it in several needs a `when` arc per state (equal by logic, with that state's sense) and a
default arc. A timed path with a stage outside its grid, or one whose cells the library was not
built for (FF and SS in CI), is reported on every run and stands on the unmet list (the gate
result's `listed` rows). OpenSTA 3.1.0 uses every timing group of a pin pair in delay calculation
(`sta_cond_default_arcs_enabled` is 1) and, under case analysis, only the `when` arc true in the
held state for the arrival (the slew still the largest over all groups of the pin).

Planted faults (`tests/faults/*.patch`) are applied to a copy of the project by
`tests/test_faults.py`; each must be caught by a gate on a named arc or pin, and the catch is
recorded in `build/gates/faults/<patch>.json`.

## The release check and the unmet list

`make release-check` runs what `make all` runs, then `python -m icmil.release` writes
`build/release/icmil_<CORNER>_<kind>.lib` per corner and kind from the kept cells' results and
fragments (the same merge as the libraries):

* a cell with any failing item of `unseen`, `pincap`, `kit_median`, `timed_path` (every cell on a
  failing path's stages) or `dcalc` is left out, and stands on the unmet list by name with the
  item and its figure (`[cell] OR2x2_ASAP7_75t_R SS extracted: left out of the release library:
  kit_median: ...`);
* a corner and kind is left out whole (no release library) when `sta_read` or `yosys_map` failed,
  a gate's result is missing or unreadable, a gate failed with no failing item or with an item no
  cell can be charged with, or a gate over all corners (`sta_read ALL`, `multicorner`) failed on an
  item naming that corner (on no corner: every corner of that kind);
* then `python -m icmil.unmet --fail-on-rows` fails while the list holds a row.

`python -m icmil.unmet` (also printed by `make all`, `make check` and CI) lists every figure not
yet met and everything of the specification not yet built, one row each:

* `[cell] <cell> <CORNER>`: a cell of [cells] `first_list` that a corner has not built (on either
  netlist kind, or on one), per corner, naming where the specification's [ci] sample holds it
  (read from `build/`, not typed in). `[corner] <CORNER>`: a corner of [corners] with no library,
  or one netlist kind only.
* `[cell] <cell> <CORNER> <kind>`, `[corner] <CORNER> <kind>`: a cell or corner the release check
  leaves out, with the failing items' figures.
* `[fault]`: a fault of [faults] with no patch, or whose patch was not caught in this build (no
  `build/gates/faults/<patch>.json` with a caught item).
* `[figure]`: a gate not run, missed or unreadable for a built corner and netlist kind (and the
  gates over all corners for each netlist kind built), and every `listed` row a gate wrote (a
  timed path outside its grid, with its error).
* `[format]`, `[study]`, `[output]`: SPEF reading and part 2 of the ferroelectric study, not
  built yet; of part 1, the thicknesses and zeta values of [ferroelectric] this build did not run,
  every run error, every undecided hysteresis point and the `fe_reference` gate's result (missing,
  missed or its failing items); the run report's fin-scaling and supply part.
* `[aim]`: an issue's aim not reached (today: ten times less ngspice time per point; `make bench`
  measured 6.2-8.2 times).
* `[case]`: self-made test cases that fail and stay in as listed misses.

The list is empty only when everything of the specification is built and met.

## Ferroelectric gate-layer study (phase 2, part 1)

A Landau-Khalatnikov layer in series with the gate of every transistor (Icmil specification,
[ferroelectric]; "Evaluation of Negative Capacitance Ferroelectric Field-Effect Transistors For Low
Power Circuit Applications", Section 2, equation (1)), at TT, on the kit's plain netlists.

```sh
make fe-study                  # the full plan: every thickness and zeta of [ferroelectric] (B/fe/full/)
make fe-study FE_SAMPLE=ci     # the CI sample (B/fe/ci/): 2 and 3 nm, zeta 1e-3 and 1e-2, n, p, INVx1
python -m icmil.fe.study --sample full --thickness 2 3 --zeta 0.001 --cells INVx1_ASAP7_75t_R
```

* **The layer** (`templates/fe_layer.sp`, subckt `icmil_fe`): the VCVS-plus-damping-resistor form,
  V(G) - V(GI) = zeta*t/A * I + t*(2*alpha*P + 4*beta*P^3), P = Q/A, Q the integral of the layer's
  current (a node holding P). Initial charge P = 0 at t = 0, where every deck has every source at
  0 V and ramps the supplies up first.
* **The transform** (`icmil/fe/layer.py`): one layer in front of the gate of every transistor of
  the cell, its area nfin*(2*HFIN + TFIN)*L (HFIN, TFIN from the device's `.model` in the corner's
  model card; one fin of l=20n: 1.41e-15 m^2). Thickness is given in nm and converted to metres in
  one place (`icmil.fe.thickness_m`); zeta in Ohm*m.
* **Hysteresis** (`icmil/fe/study.py`, `icmil/fe/measure.py`): up-and-down sweeps, 10000 time steps
  per ramp, ramps of 100 ns (times zeta/zeta_min for larger zeta), doubled up to 9 ramps; a ramp is
  slow enough when doubling it moves the gap by less than a tenth of the specification's 1 mV limit;
  otherwise the point is *undecided*, never free. Devices (nmos_rvt, pmos_rvt, one fin, |Vds| = VDD):
  the largest |Vgs| gap at equal drain current (taken as equal internal-gate voltage: the device
  below the layer is quasi-static). Cells (INVx1_ASAP7_75t_R, BUFx2_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R
  pins A and B, the other input at 1): the largest input gap at equal output voltage over 10-90 % of
  VDD. The static verdict (devices): the plain device's gate charge qg(V_GI) from `.dc` composed
  with the layer's static voltage; a fold means hysteresis. Kept thicknesses: for n, p and every
  cell sweep, free by the transient verdict at one zeta at least and decided as hysteresis at none,
  and no static fold (an undecided point is a ramp too short for its zeta; each one is listed).
* **Gate tunnelling.** The model card's gate tunnelling current (igcmod = 1) flows through the layer
  and charges it; a series layer integrates it, so gaps grow with ramp length (measured: 2 nm, zeta
  1e-3, -0.035 to -0.361 mV from 100 to 1600 ns). The verdict runs set `igcmod=0` below the layer
  (`altermod`); the model card as shipped is run at 100 and 200 ns ramps and reported beside, with no
  verdict.
* **Gain**: A_V = |C_fe|/(|C_fe| - C_int), C_fe = 1/(2*alpha*t), C_int from the plain device's own
  simulated gate charge at the internal-gate bias ("NCFET to Rescue Technology Scaling", Section I,
  equation (1)), beside the simulated dV(GI)/dV(G), n and p, every kept thickness, Vg = 0..VDD in 8
  steps (`gain.csv`).
* **Damping and speed**: INVx1 and NAND2xp5 (pin A) delay at 40 ps slew and 1.44 fF for every zeta at
  the thickest kept thickness, and the largest zeta within the specification's iso_delay_rel of the
  smallest zeta's delay; BUFx2 delay against thickness at the smallest zeta, beside "On the Critical
  Role of Ferroelectric Thickness for Negative Capacitance Device-Circuit Interaction", Table II
  (reported, never a pass mark).
* **Outputs** (`B/fe/<sample>/`): `hysteresis.csv`, `static.csv`, `gain.csv`, `damping.csv`,
  `study.json`, `run_report.txt` (corners, thicknesses and zeta values run and not run, with the
  reason; the papers' figures beside ours).
* **Gate** `fe_reference` (`make fe-study` and CI): the study's gains, cell gaps and delays against
  the independent reference `icmil/reference/fe.py` (its own layer in the state-equation form, its
  own insertion, decks and measurement): delays within 5 % or 2 ps (Icmil specification, [accuracy]
  unseen_rel, unseen_abs_ps); gain within 5 % and gaps within 5 % or 0.1 mV are the project's own
  bounds (5 % the number of unseen_rel, 0.1 mV a tenth of [ferroelectric] hysteresis_free_max_dVg_mV;
  the specification sets no bound on a gain or a gap). Writes `B/gates/fe_reference_TT_plain.json`.
* **CI** (`tests/test_fe_study.py`) runs the CI sample fresh and the gate; it requires the thinner
  sample thickness free and the thicker one decided as hysteresis at cell level (one each side of
  the limit of the full study). The study fault "ferroelectric thickness in nm taken as um"
  (`tests/faults/08_fe_thickness_nm_as_um.patch`) is caught by the gate's gain items.
* **Bad input**: a thickness <= 0 or outside the plan, a zeta <= 0, or a cell not in the kit is an
  error before anything is written.

### Part 2, first items (`icmil/fe/part2.py`, run by `make fe-study` after part 1)

At TT, zeta = 1e-3 Ohm*m (the smallest of the sweep; part 1 found the delay within iso_delay_rel of
it up to 1e-2), on the kept thicknesses (full: 0.5, 1, 1.7, 2 nm; CI: 2 nm):

* **V_match** per device type: the supply at which the device with its layer carries the plain
  device's on-current at the nominal supply (|Vgs| = |Vds| = supply, one slow ramp of the supply per
  device, `templates/fe_ion.sp`; two ramp lengths must agree within 0.1 mV), and the asymmetry:
  each type's on-current at the other's V_match (`vmatch.csv`).
* **Pin capacitance with the layer**, per [pin_capacitance] (slew the geometric middle of index_1,
  load the smallest index_2, every side state, held-output runs where no state holds), for
  NAND2xp5, OR2x2 and INVx1 (CI: INVx1), with and without the layer, at the nominal supply and at
  V_match,p (`pincap.csv`; the summary gives the Liberty-style capacitance and its rise).
* **The imbalance**: NAND2xp5 against OR2x2 delays per pin and edge with the layer at V_match,p
  against the plain cell at the nominal supply, at the worst-case (largest slew, smallest load) and
  best-case (smallest slew, smallest load) points, beside "NCFET to Rescue Technology Scaling",
  Tables I and III, and (full) the count of the 49 grid points per pin and edge no more than
  iso_delay_rel slower than the plain cell (CI: NAND2xp5 pin A, the two points).
* The `fe_reference` gate judges V_match (within the specification's vdd_step_V: the project's
  choice, the step at which the study picks supplies), the asymmetry (within 5 %: the project's
  choice), every pin-capacitance run (Icmil specification, [accuracy] pin_cap_rel or pin_cap_abs_fF)
  and every imbalance delay ([accuracy] unseen_rel or unseen_abs_ps) against the reference's own static V_match, pin-capacitance and
  delay runs at the same supply.

Figures of the full run: `docs/fe_study_part2.md` (part 1: `docs/fe_study.md`).

### Part 2, fin scaling, V_opt and the V_opt library (`icmil/fe/vopt.py`, run by `make fe-study` after part 2's first items)

"NCFET to Rescue Technology Scaling", Sections IV-A and IV-B, on NAND2xp5, OR2x2 (the paper's
cells), INVx1 and BUFx2 (an inverter and a buffer, so that ABC maps onto the library), at TT, the
plain netlists, the layer at 2 nm (the thickest thickness part 1 kept at cell level) and zeta 1e-3:

* **Fin scaling**: every n-device's fins times s (each s of the specification's fin_scale_s),
  rounded to the nearest whole fin, halves up (floor(s*nfin + 0.5), at least one); p-devices
  untouched (`icmil.fe.layer.scale_n_fins`). The paper's text rounds to the nearest fin, its formula
  writes the floor; the nearest is used.
* **Iso-delay** (Section IV-A): at every decision point, the cell's worst delay over its arcs and
  output edges within the specification's iso_delay_rel of the plain cell's at the nominal supply.
* **Power**: the supply energy per output transition (vdd times the supply's charge over the edge's
  window, less the leakage over that window; `icmil.fe.sim.edges`) averaged over arcs and output
  edges at the worst-case condition (largest slew, smallest load), times power_toggle_rate_per_ns,
  plus the leakage averaged over every input state (`icmil.fe.sim.leakage`, each state held until
  doubling the hold moves it by less than 1 % or 1 pA; outputs loaded with 1 fF) times the supply.
* **The search** (Section IV-B): from V_match,p up in vdd_step_V steps; at each supply every s runs
  at the decision points; the best s is the iso-delay one of least power (or, with none iso-delay,
  the one with the smallest worst ratio); the supply rises while no design is iso-delay, then while
  the best design's power falls; V_opt is the last supply before it rises (bounded by count: at most
  0.1 V above the nominal supply). Decision points: the four corners of the cell's 7x7 grid; the
  design found is then run on the full grid, and any grid point that misses joins the decision
  points for a second search.
* **The library** (FE_SAMPLE=full): one supply for every cell, the cells' V_opt averaged with weights
  of cell occurrence (the gates Yosys's ABC uses to map `tests/cases/adder_rca4.v` and
  `tests/cases/map_cmp2.v` onto NAND and OR gates, `abc -g NAND,OR`, with its NOT and BUF gates
  counted for INVx1 and BUFx2), set onto the search's supply grid; each cell at its best s there,
  characterised on its full 7x7 grid (delays, 10-90 % transitions taken on the output's last
  crossing, pin capacitance per [pin_capacitance]) and written as `B/fe/full/icmil_fe_vopt_TT_plain.lib`
  (nom_voltage the library's supply; `vopt_library.json` names supply, thickness, zeta and each s).
  The kit median does not apply: no shipped table exists for a ferroelectric cell.
* **Gates**: `fe_reference` (quantity `vopt`) judges the search's delays, transitions, energies and
  leakage against the reference's own runs with the same fin scaling; `fe_library_tools`: OpenSTA
  reads the library with no message and Yosys maps `tests/cases/map_*.v` onto it and proves each
  equal; `fe_library`: unseen points (a Latin-hypercube draw that visits every interval of both table
  axes, off the grid lines) and every pin capacitance against the reference.
* **CI** (`tests/test_fe_study.py`): the ci sample fresh: NAND2xp5 at V_match,p and one step above,
  s = 1 and 1.5, at the decision points (no full-grid check, no library); and the library gates on
  the committed sample `tests/cases/fe_vopt_TT_plain.lib` (written by the full run below).
* Outputs: `B/fe/<sample>/vopt.json` (the search trace per cell, the power table beside the paper's
  Table II, the library), and the run report's section of s values and supplies run and not run.

Figures of the full run: `docs/fe_vopt.md` (V_opt library at 0.6696 V, s = 1 for every cell: on the kit's model the n and p devices gain alike, so fin scaling does not help). Only TT and plain netlists are run (the
extracted kind of the V_opt library stands on the unmet list).

### Running the sweeps on Dask distributed

The study's jobs (`icmil.fe.study`, `icmil.fe.part2`, `icmil.fe.vopt` and the reference runs of
the `fe_reference` and `fe_library` gates) run as tasks on Dask distributed (`icmil/tasks.py`;
`dask` and `distributed` are in `requirements.txt`):

* **By default, a local cluster**: one worker process per usable core (`--jobs N` sets the number;
  `--jobs 1` runs the jobs one after the other in the process itself, with no cluster), one thread
  each, on loopback, no dashboard; it is closed at the end. Each finished task writes a line on
  stderr: `[label] k/N done (job), elapsed, estimated remaining`.
* **An existing scheduler**: `--scheduler tcp://HOST:8786`, or `ICMIL_DASK_SCHEDULER=tcp://HOST:8786`
  when no `--scheduler` is given, sends the tasks to a Dask scheduler started by the cluster's own
  tools (e.g. `dask scheduler` on one machine and `dask worker tcp://HOST:8786 --nthreads 1` on each
  machine); Icmil then starts no cluster, and never a scheduler of its own. A scheduler that does
  not answer within 5 s is an error.
* **Workers on other machines** need the repository (on their `PYTHONPATH`, so that they import
  `icmil`), the kit (`$PDK_ROOT`, and `$FLOW_HOME` for the shipped Liberty that part 2 reads),
  ngspice (45, with OSDI) on `PATH`, and a shared `ICMIL_BUILD` folder (the same path on every
  machine: the runs' cache `B/fe/runs` is kept there). The results are also returned to the client,
  which writes the outputs.
* Results come back in job order, the same whatever the number of workers. A job that fails is an
  error row of the report (an IcmilError's message, or any other exception named by its type, its
  traceback on stderr), and the command exits non-zero.
* Every simulation runs in its own folder (`B/fe/runs/<hash>.tmp-<pid>-<id>`), renamed to
  `B/fe/runs/<hash>` when complete; two workers running the same deck at once never share a folder.

## Wires: the routed block, SPEF, the calculator and timed paths

* **The block** (`flow/`, `flow/README.md`): `icmil_dp4`, a combinational datapath of the nine default
  cells (every arc kind, both FAx1 outputs), placed and routed by OpenROAD-flow-scripts with
  Icmil's TT extracted library as the flow's only logic Liberty (`override export LIB_FILES` and an
  empty `DONT_USE_CELLS` in `flow/config.mk`: a dont-use list would have to name every other shipped
  cell and would leave the shipped tables in charge of the flow's timing; a copied platform would
  copy a tree to change two variables). `make block` remakes `tests/cases/block_dp4.v`, `.sdc` and
  `.spef` (about 40 s on 2 cores); Yosys proves the design's mapping and the routed netlist equal to
  the design (`tests/test_block.py`). No flow step failed with Icmil's library.
* **OpenSTA reads every committed SPEF** (`tests/cases/*.spef` with the netlist of the same name)
  with no message, per corner and in the all-corners session (`read_spef -corner` per corner: one
  `read_spef` for all corners gave FF and SS the TT pin capacitances in their reduced wires, with no
  warning) — the `sta_read` gate. A SPEF whose netlist uses cells a library was not built for is
  listed (the block at the CI's FF and SS libraries).
* **The calculator reads SPEF** (`icmil/spef.py`; coupling capacitors to ground at factor 1, as
  OpenSTA does by default). Lumped mode (`--spef S`): net load = wire capacitance + the receivers'
  rise or fall capacitance by the receiver's edge; the `dcalc` gate compares it with
  `report_dcalc` under `set_delay_calculator lumped_cap` on every arc of every committed SPEF,
  `-max` and `-min`, at the specification's 1 %. Effective-capacitance mode (`--mode ceff`,
  `icmil/ceff.py`: the O'Brien/Savarino pi model, the driver's Ceff by iteration, Elmore wire delay
  and slew degradation) is reported against OpenSTA's `dmp_ceff_elmore` per arc and wire
  (`build/gates/dcalc_<tag>/`, `dcalc_ceff_*` reports); a miss of the 1 % aim stands on the unmet
  list as a listed row.
* **Timed paths with wires** (`tests/cases/wired_path.v` with its SPEF, and the block's paths in
  `tests/cases/wired_block_dp4.paths`, chosen once by OpenSTA:
  `python tests/cases/wired_block_select.py --block block_dp4 --liberty build/icmil_TT_extracted.lib --also-inside build/icmil_TT_plain.lib`):
  the reference reads the SPEF with its own reader (`icmil/reference/spef.py`) and simulates the
  path at transistor level with every net's RC network; OpenSTA (its default calculator) with
  Icmil's library and the SPEF against it, per stage cell delay, wire delay, slew, load and Ceff.
  A stage counts as inside its grid only when both its total load and its Ceff lie inside the
  load axis; a path with a stage outside is timed, reported and listed (timed_path_scope).

Figures (the helpers' runs of 2026-12-18 on the build of the CI sample, 2 workers on a shared
machine; the CI run's own figures are printed by `make check`):
* Lumped mode against `lumped_cap`: worst 4.3e-5 % (block, TT plain), every SPEF and library.
* Effective-capacitance mode against `dmp_ceff_elmore`: per arc worst 0.43 %, median 0.04-0.10 %;
  per wire worst 1.58 % (spef_small, TT plain, u5/SN -> u6/B: 0.0832 against 0.0845 ps): over the
  1 % aim, listed. OpenSTA's root finder stops at 1 % of the crossing time; a trial copying that
  stopping rule brought this wire to 0.37 % (not kept: it copies a numerical shortcut, not a model).
* Timed paths with wires, in scope: `wired_path` +6.3 / +7.0 % (TT extracted, rise / fall), FF and SS
  2.1-8.4 %; the block's in-scope paths +0.4 to +4.2 % (TT extracted). Out of scope (listed): the
  block's three latest paths (an INVx8 or FAx1 output stage below its grid's smallest load), −1.1
  to +42 %. Inside those listed paths, FAx1's CI->SN stages are timed 47-65 % slower by STA than
  SPICE while inside their grids: the library loads CON and SN alike in every timing run (as the
  kit's tables assume), and in the block SN carries several times CON's load — not yet measured
  further; it stands on the unmet list with the listed paths.

## How to add a cell

1. Check the name: an ASAP7 7.5-track cell (`<NAME>_ASAP7_75t_R`, `_L` or `_SL`) that the kit's
   netlists, LEF and shipped TT, FF and SS Liberty hold.
2. Try it alone: `make lib CELLS=<cell> NETLIST=extracted` and `NETLIST=plain`. This writes a
   library of its own name (`build/icmil_TT_<kind>_<tag>.lib`); the default libraries stay.
3. Add it to `DEFAULT_CELLS` in the Makefile (the one place naming the default list;
   `icmil/unmet.py`, the tests and the reports read it from there).
4. Put it on a timed path as driver and as receiver (`tests/cases/path_*.v`; every stage inside its
   grid) and in the calculator's netlist `tests/cases/dcalc_all_cells.v` (the dcalc gate fails a
   library cell its netlist leaves out).
5. Run `make all`, then `make check`, and look at the unmet list: the cell's `[cell]` rows go at
   every corner, and every gate must pass on it at every corner and kind (`make release-check`
   keeps it in every release library).

## Figures

**The latest 2-core CI run**: `.ci/run` on a fresh clone of commit c632803 with an empty HOME,
`taskset -c 0,1`, 2026-12-18 (other work ran on cores 2-7 meanwhile): 1878 tests passed, the whole
run took 2538 s (42.3 min) against the specification's 60 min ([ci] time_limit_min on
time_limit_cores = 2); the fresh characterisation of the [ci] sample 913 s of it. The run before it
(commit 9610f46, the same command, while a `make fe-study` and a 6-core CI shared the machine) took
3117 s with one test failing. Gate verdict figures of c632803's run (the largest error as a
fraction of its bound; kit_median: the worst per-cell median as a fraction of its limit):

| gate | TT extracted | FF extracted | SS extracted | TT plain | FF plain | SS plain |
|---|---|---|---|---|---|---|
| unseen (Latin-hypercube draw: every interval of both axes, 1536 points at TT, 1200 at FF and SS) | 0.759 | 0.657 | 0.899 | 0.676 | 0.671 | 0.661 |
| kit_median (per cell and table type) | 0.456 | 0.304 | 0.684 | 0.865 | 0.737 | 0.840 |
| kit screen (entries > 30 % and > 2 ps from the kit, judged by the reference) | 57/57 confirmed | 31/31 | 41/41 | 249/249 | 191/191 | 214/214 |
| timed_path (in scope, with the wired designs at TT) | 0.698 | 0.877 | 0.341 | 0.756 | 0.836 | 0.563 |

The unseen gate's worst item moved with the new draw from the last intervals into the first ones
(SS extracted: FAx1 CI->SN when A & B cell_rise at 12.7 ps, 0.895 fF, 28.32 against 30.12 ps, bound
2 ps), a region the old draw never visited. Per arc kind every interval was visited: TT 128/128 arc
edges (18 unconditional, 80 `when`, 30 default), FF and SS 100/100 (8, 68, 24).

**Earlier runs** (before the checks above):

Every gate figure below was printed by one `.ci/run` on a fresh clone with an empty HOME,
2026-12-17, at commit 8e5265d (1243 tests passed), on 6 cores (`taskset -c 2-7`):

```sh
d=$(mktemp -d) && git clone -q . $d/icmil && cp -r ../shared $d/ && cd $d/icmil && HOME=$(mktemp -d) CI=true taskset -c 2-7 bash .ci/run
```

Whole CI run 2142 s (35.7 min) on 6 cores (limit 60 min, Icmil specification, [ci]
time_limit_min, on [ci] time_limit_cores = 2).

CI on 2 cores, within the limit: `taskset -c 0,1` on a fresh clone of commit 2ec893d (the command
above with `taskset -c 0,1`), 2026-12-17, while other work used cores 4-7: 1344 tests passed, the
whole run took 2990 s (49.8 min) against the 60 min limit. Before it, commit 8e5265d took 3839 s and
f35ca08 3655 s on 2 cores (over the limit); since f35ca08 the timed-path gate runs once per session
(it ran twice per corner and kind: 180 s on 2 cores), and the error-histogram figures are laid out
with fixed margins instead of tight_layout (the TT reports took 138 s, then 50 s, on one core).
Fresh characterisation of the CI sample (TT: the nine cells; FF and SS: NAND2xp5, AOI22xp5,
XOR2xp5, FAx1 and INVx8, BUFx4 for ABC; both kinds): 676 s wall in one `make -j6`; 2205 s of
one-thread ngspice over 15178 simulated points (0.145 s a point). Characterisation wall time per
cell (ngspice seconds, plain / extracted): TT NAND2xp5 3.1 / 4.3, NOR3xp33 7.7 / 9.2, OR2x2 5.5 / 10.6,
AOI22xp5 35.1 / 46.8, XOR2xp5 16.4 / 23.7, MAJIxp5 21.6 / 48.2, FAx1 180.6 / 222.0, BUFx4 2.0 / 5.2,
INVx8 1.1 / 7.2; FF FAx1 366.4 / 586.5 (194 of its plain deck's operating points come from `optran`),
AOI22xp5 38.8 / 52.0, XOR2xp5 17.4 / 24.7; SS FAx1 117.7 / 192.5, AOI22xp5 33.1 / 44.5, XOR2xp5
14.6 / 20.1.

| gate (worst item) | TT extracted | FF extracted | SS extracted | TT plain | FF plain | SS plain |
|---|---|---|---|---|---|---|
| unseen, worst error / allowed (limit 5 % or 2 ps; 960 points at TT, 728 at FF and SS) | 0.62 | 0.68 | 0.58 | 0.66 | 0.67 | 0.62 |
| pincap, worst relative / absolute (5 % or 0.02 fF; 147 values at TT, 91 at FF and SS, and every charge-split row) | 0.05 % / 0.0015 fF | 0.59 % / 0.0121 fF | 0.07 % / 0.0011 fF | 0.45 % / 0.0036 fF | 1.93 % / 0.0175 fF | 0.03 % / 0.0005 fF |
| kit_median, worst cell and table (10 % extracted, 25 % plain) | 4.56 % (NAND2 cell_fall) | 3.04 % | 6.84 % | 21.62 % (OR2x2 cell_fall) | 18.42 % (BUFx4 cell_rise) | 21.01 % (BUFx4 cell_fall) |
| timed_path, in-scope paths x 2 edges (10 %) | 6.23 % (maji) | 8.77 % (sn) | 3.41 % | 7.56 % (sn) | 8.36 % | 5.63 % |
| dcalc vs report_dcalc (1 %; 284 items at TT, 324 at FF and SS) | 1.9e-5 % | 2.5e-5 % | 2.8e-5 % | 3.1e-5 % | 2.2e-5 % | 2.8e-5 % |
| sta_read, yosys_map (designs and the FAx1 adders) | pass | pass | pass | pass | pass | pass |

The unseen gate's large relative errors (AOI22xp5 cell_fall up to 138 % at FF extracted) are
near-zero delays at a small load and a slow input, inside the 2 ps floor. The three corners read
together by OpenSTA and the multi-corner STA pass on both kinds (arrivals equal to the single-corner
runs to 0.000000 ps, SDF read-back within 0.000003 ps, calculator within 2.8e-5 %); at FF and SS the
multi-corner session times the paths of `path_when_arcs.v` (the others use cells CI does not build
there and are listed). Path a of `tests/cases/path_three_cells.v` (outside its grid, listed): +10.8 %
to +22.0 % at TT. The table of every cell, corner, kind and table type (unseen and kit median) is in
`docs/issue7_figures.md`, made from that run's gate results by `python docs/fig_table.py <build>`.

The XOR2xp5 Miller part (TT, 40 ps, 0.36 fF; that run's `build/TT/<kind>/XOR2xp5_ASAP7_75t_R.json`,
also `build/reports/miller_vs_slew_TT_<kind>.txt`): no side state holds XOR2's output, so the held
part is the least run with the output held by a source. Plain, B rising: held 0.3490 fF; switching
0.4408 fF with A=0 and 0.4425 fF with A=1 (Miller +0.0919 / +0.0935 fF); B falling: held 0.4056,
switching 0.4059 / 0.4612 fF. Extracted, B rising: held 0.6909 fF, switching 0.9627 / 0.7860 fF
(Miller +0.2719 / +0.0951 fF). The issue's figures (plain, 40 ps, 0.36 fF: holding Y by a source
moves B's rising capacitance from 0.443 to 0.349 fF with A=1 and from 0.441 to 0.556 fF with A=0)
are the same runs: the source run with A=0 gives 0.5562 fF, the least (A=1) 0.3490 fF. The planted
study fault `07_xor2_miller_dropped` (the held values written) is caught by the pincap gate on pin B:
capacitance 0.746 fF written against 0.963 fF (extracted, TT), allowed 0.048 fF.

Known limits of what is built:
* The platform's RC set (`setRC.tcl`) is named in `sta/corners.tcl` only: its commands are
  OpenROAD's, and the timed paths have no wires.

## Layout

`icmil/` (spec, kit, netlist, characterise, libwrite, liberty_io, calc, verilog, reference/,
gates/, fe/ (the ferroelectric study), reports, release, unmet, ci_summary), `templates/` (SPICE decks), `sta/` (OpenSTA Tcl and SDC),
`yosys/`, `tests/` (`cases/` written by the project, `fixtures/` taken from elsewhere, `faults/`),
`spec/icmil-spec.toml`, `docs/CONVENTIONS.md`.

## Registries

Every Python package named in `requirements.txt` is served by PyPI here as named.
