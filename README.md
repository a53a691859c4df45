# Icmil

Input-capacitance and delay-calculation kit for the ASAP7 standard cells. Icmil characterises
cells with ngspice 45 (the kit's BSIM-CMG OSDI model and model cards) from the kit's own netlists,
writes NLDM Liberty (pin capacitance with its `_range`, delay and slew tables, `related_pin`,
`timing_sense`, `function`), and checks the result against fresh SPICE, the kit's shipped tables,
OpenSTA and Yosys. Every limit comes from the Icmil specification (`spec/icmil-spec.toml`, a `cp`
of `../shared/spec/icmil-spec.toml`).

Built so far: TT corner; NAND2xp5_ASAP7_75t_R, OR2x2_ASAP7_75t_R, INVx8_ASAP7_75t_R (the spine of
issue 2) and BUFx4_ASAP7_75t_SL (a buffer: without one, ABC inside Yosys warns that the library
has no buffer gate); both netlist kinds. Everything else of the specification is on the list of
unmet figures.

## Two commands on a fresh machine

```sh
make all      # set up (.venv, pip); the default cells at TT, both netlist kinds, libraries, every gate, reports, unmet list
make check    # the tests: a fresh characterisation (no cache), every sign-off gate, every unit test
```

`.ci/run` installs what it uses (Debian packages when missing, the pip requirements), runs
`make check` on an empty `build/`, and prints every gate's figure, the wall times, the ngspice
seconds per simulated point and the list of unmet figures.

The machine must have `ngspice` (45, with OSDI), OpenSTA `sta`, `yosys`, `$PDK_ROOT/asap7` and
`$FLOW_HOME/platforms/asap7` (the `chip` machine kind has them; they are not Debian packages).
Python packages: numpy, scipy, pandas, matplotlib, liberty-parser, pytest (`requirements.txt`).

## What `make all` writes (under `build/`, never committed)

| file | what |
|---|---|
| `build/TT/<kind>/<cell>.json` | characterisation result of one cell, corner and netlist kind |
| `build/TT/<kind>/<cell>.lib` | the Liberty fragment of that cell |
| `build/icmil_TT_extracted.lib`, `build/icmil_TT_plain.lib` | merged libraries (the extracted one is the product) |
| `build/reports/charge_split_TT_<kind>.csv` | per pin and edge: held-output capacitance, switching capacitance, Miller part |
| `build/reports/dcalc_TT_<kind>.csv/.txt` | the calculator's per-arc delay and slew on `tests/cases/dcalc_small.v` |
| `build/reports/error_histograms_TT.txt/.png` | error histograms per class of arc and pin (from the gate results) |
| `build/gates/<gate>_TT_<kind>.json` | each gate's figure, limit, verdict and items |

`make lib CORNER=TT NETLIST=extracted` builds one library; `make -j` runs cells in parallel.
`CELLS="..."` picks cells.

## How a cell is characterised

One ngspice session per cell, corner and netlist kind (`icmil/characterise.py`, deck templates
`templates/char_*`). The session loads the OSDI model and model card once; its control script runs
the DC truth table (from which `function` and `timing_sense` are derived), then for each input pin
and side-input state: where the state lets the output switch, a loop over every input slew and
output load of the cell's grid (one rising and one falling input ramp per run) and one
pin-capacitance run; where the state holds the output, one pin-capacitance run.

* Header values, each cell's `index_1`/`index_2`, input `max_transition` and output
  `max_capacitance` are read from the shipped TT Liberty (`$FLOW_HOME/platforms/asap7/lib/NLDM`)
  and written unchanged; supply and temperature come from the specification's [corners] and are
  checked against that header. No table value is taken from the shipped library.
* Input ramps are linear; the time between the slew thresholds equals the table slew.
* Pin capacitance (Icmil specification, [pin_capacitance]): input charge integrated while the
  input crosses from the lower to the upper slew threshold, over that swing; input slew 20 ps,
  output load = the 4th entry of the cell's `index_2`. Measured with side inputs holding the output
  and letting it switch; `_range` = (smaller, larger), `rise/fall_capacitance` = larger,
  `capacitance` = larger of rise and fall. An inverter input has no holding state and gets no
  `_range`.
* Area from the cell's LEF `SIZE`.
* Netlists: `plain` is the kit's schematic `.cdl`; `extracted` the kit's layout-extracted `.sp`
  (with its `PM_<cell>%<net>` parasitic subckts). Devices are renamed to start with N and lose
  `w=`; `l=` and `nfin=` stay.
* Results are cached in `build/cache` by a key over the deck, model card, OSDI file, netlist text
  and ngspice version; a second run with nothing changed starts no ngspice. A failed or
  unsettled point fails the cell: no fragment, a non-zero exit naming the cell, deck and message.

## Sign-off gates (`icmil/gates/`, run by `make check`)

| gate | what | limit (Icmil specification, [accuracy]) |
|---|---|---|
| `sta_read` | OpenSTA reads every written Liberty (and SDF) with no warning or error | any Warning/Error line fails |
| `yosys_map` | Yosys maps `tests/cases/map_*.v` with the library; only written cells used | any warning fails |
| `unseen` | fixed-seed off-grid points vs an independent transistor-level reference (`icmil/reference`) | worst error 5 % or 2 ps |
| `pincap` | pin capacitance per pin, edge and side state vs fresh SPICE | 5 % or 0.02 fF |
| `kit_median` | per cell and table type, median error vs the shipped TT tables | 10 % extracted, 25 % plain |
| `timed_path` | ≥3-stage paths timed by OpenSTA vs ngspice of the whole path; SDF written and read back | 10 % |
| `dcalc` | the calculator vs OpenSTA `report_dcalc`, every arc, `-max` and `-min` | 1 % |

Planted faults (`tests/faults/*.patch`) are applied to a copy of the project by
`tests/test_faults.py`; each must be caught by a gate on a named arc or pin.

## Figures

Every figure below was printed by `.ci/run` on a fresh clone with an empty HOME
(`d=$(mktemp -d) && git clone -q . $d/icmil && cp -r ../shared $d/ && cd $d/icmil &&
HOME=$(mktemp -d) CI=true bash .ci/run`), 8 cores, on 2026-12-17: 327 tests passed, whole run
464 s. Each gate's line is that run's; rerun it for current values.

| gate | extracted | plain |
|---|---|---|
| unseen (worst of 120 off-grid points) | 2.97 % / 2.63 ps | 3.14 % / 2.64 ps |
| pincap (34 values) | 3.04 % / 0.012 fF | 3.43 % / 0.0075 fF |
| kit_median (worst cell and table) | 4.62 % (NAND2xp5 cell_fall) | 21.63 % (OR2x2 cell_fall) |
| timed_path (3 paths x 2 edges) | 7.28 % | 18.2 % (listed miss, below) |
| dcalc vs report_dcalc (48 items) | 2.7e-5 % | 1.2e-5 % |
| sta_read, yosys_map | pass | pass |

Characterisation (fresh, `make -j8`): 148.6 s wall for four cells and both netlist kinds;
0.46 s of one-thread ngspice per simulated point (608 points). OR2x2 extracted is the longest
session (121 s).

Known limits of what is built:
* The plain-netlist library misses the timed-path figure on path a (INVx8 -> NAND2xp5 -> OR2x2 ->
  INVx8) by 18.2 %: the first INVx8 drives 0.23 fF, far below its grid (index_2 starts at
  5.76 fF, read from the shipped library), so OpenSTA extrapolates. Gate 7e times the product
  library (extracted), which passes; the plain result is reported every run and stands on the
  unmet list.
* The pin-capacitance run's falling edge starts a settle time after its rising edge, while the
  reference starts every edge from the DC operating point; one internal node of OR2x2's pMOS
  stack settles over nanoseconds, which accounts for the 3.0-3.4 % worst pincap error
  (OR2x2 A, fall, holding state).
* The platform's RC set (`setRC.tcl`) is named in `sta/corners.tcl` only: its commands are
  OpenROAD's, and the timed paths have no wires.

The list of unmet figures is printed by `python -m icmil.unmet` and by CI.

## Layout

`icmil/` (spec, kit, netlist, characterise, libwrite, liberty_io, calc, verilog, reference/,
gates/, reports, unmet), `templates/` (SPICE decks), `sta/` (OpenSTA Tcl and SDC), `yosys/`,
`tests/` (`cases/` written by the project, `fixtures/` taken from elsewhere, `faults/`),
`spec/icmil-spec.toml`, `docs/CONVENTIONS.md`.

## Registries

Every Python package named in `requirements.txt` is served by PyPI here as named.
