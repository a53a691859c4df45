# Icmil conventions (for everyone working in this repo)

## Layout
- `icmil/` Python package. Existing foundation:
  - `icmil/__init__.py`: `REPO`, `IcmilError` (clear user-facing error), `build_dir()` (env `ICMIL_BUILD` overrides `build/`).
  - `icmil/spec.py`: `load()` -> dict of `spec/icmil-spec.toml` (the Icmil specification); `corner(name)` -> `Corner` (frozen: name, model, vdd_V, temperature_C, rc; `.model_card` its path; also read by key, `c["vdd_V"]`), raises IcmilError for an unknown corner or an entry that does not read; `corner_names()` the corners in the specification's order; `accuracy()`; `expand(template, **fields)` expands `$PDK_ROOT`/`$FLOW_HOME`. A command line takes the corner by name (`--corner NAME`) and resolves it once with `spec.corner`; the `Corner` object is passed down (the characteriser's `build_deck`, `header_and_grid` and `cache_key` take it).
  - `icmil/kit.py`: `check_kit(name)`, `vt_suffix(cell)`, `osdi()`, `model_card(corner)`, `netlist_path(cell, kind)` (kind: plain | extracted), `lef_area(cell)`, `shipped_liberty_path(cell, corner)`.
  - `icmil/liberty_io.py`: `read_file(path, cells=None)` / `parse_text(text)` -> `{'header': {...}, 'cells': {name: {'area', 'pins': {pin: {direction, capacitance, rise_capacitance, fall_capacitance, rise_capacitance_range, fall_capacitance_range, max_transition, max_capacitance, function}}, 'arcs': [{'pin', 'related_pin', 'timing_sense', 'timing_type', 'when' (text or None), 'tables': {'cell_rise': {'index_1', 'index_2', 'values'}, 'cell_fall', 'rise_transition', 'fall_transition'}}]}}}`; `shipped_cell(cell, corner)`.
  - `icmil/cellmodel.py`: the typed cell model. `ArcKey(output, related_pin, when, timing_sense, timing_type)` names an arc (`key.label()`: "A1->Y when A2 & !B1 & B2"); `Arc(key, tables {type: Table}, state, default_from)`; `CellModel(name, inputs, outputs, functions, arcs, pins, area)` with `arcs_between(rel, out)`, `default_arcs()`, and `CellModel.from_liberty(lib_cell)` for everything that reads a Liberty cell. The characteriser derives its model from its DC truth table (`sensitising`, `when_text`, `default_arc`); `characterise.model_of(result)` reads one back from a result JSON. No module parses an arc name out of a string.
  - `icmil/netlist.py`: `cell_netlist(cell, kind)` -> CellNetlist(ports, text, devices, source): the kit subckt ready for ngspice (devices renamed N..., no w=).
- SPICE deck templates in `templates/`, OpenSTA Tcl and SDC in `sta/`, Yosys scripts in `yosys/`.
- Tests: `tests/test_*.py` (pytest). A test that expects a failure checks its reason (the named item and its figure), not only the exit code. Inputs the project writes: `tests/cases/`; files taken from elsewhere: `tests/fixtures/`. Fault patches: `tests/faults/`.
- Generated output under `build_dir()` only: per corner and netlist kind `build/<CORNER>/<kind>/<cell>.lib` (fragment), `<cell>.json` (characterisation result), merged library `build/icmil_<CORNER>_<kind>.lib` for the Makefile's default cell list (`DEFAULT_CELLS`, the one place naming it; `icmil.unmet.DEFAULT_CELLS` reads it) and `build/icmil_<CORNER>_<kind>_<tag>.lib` for any other list. The Makefile's `CORNERS` names the corners `make all` goes over (the specification's [corners]; a test compares them). Gate results: `build/gates/<gate>_<CORNER>_<kind>.json` with keys gate, figure, limit, passed, items (one per arc/pin/path with its value and verdict; an item of a per-cell gate names its `cell`, a timed path its `stages`' cells), optionally `listed` (a list of {name, why}: things timed and reported outside the gate's scope; the unmet list prints each), and a one-line summary printed to stdout. A gate over all corners at once writes `build/gates/<gate>_ALL_<kind>.json`, its items naming their `corner` where they belong to one. Release libraries (`make release-check`, `icmil/release.py`): `build/release/icmil_<CORNER>_<kind>.lib`, only the cells whose gate items all passed. Planted-fault records: `build/gates/faults/<patch stem>.json` (patch, fault, caught); a fault counts as planted only when caught is non-empty.
- What was built is read from `build/` (libraries and results), never from a typed-in list.

## Tools
- Python: `.venv/bin/python` (numpy, scipy, pandas, matplotlib, liberty-parser, pytest). No other packages.
- ngspice 45: every run in its own run folder with a `.spiceinit` holding `set num_threads=1`, `set ngbehavior=hsa` and `osdi <kit.osdi()>`; `.include` the model card `kit.model_card(corner)`; device instance names start with N; `.temp` and supply from `spec.corner()`.
- OpenSTA: `sta` (3.1.0) on PATH; Yosys: `yosys` on PATH (its `abc -liberty` needs `-script +strash;map;topo`; its runs get the environment setting TMPDIR=/tmp, because Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long). No file the project writes goes to a fixed temporary path: code uses `tempfile` or `$TMPDIR`, tests use pytest's `tmp_path`.
- Find the kit only through `$PDK_ROOT` and `$FLOW_HOME`; no machine path (/opt/...) in any committed file.

## Rules every check follows (from the developers' guide)
- A check that cannot run fails (missing tool/file/section, unparsed line, crash, time-out, undecided result) — never a pass, zero or silent skip. Each gate has a test that removes or garbles its input and must fail.
- Limits come from the Icmil specification (`spec.accuracy()` etc.), cited as "Icmil specification, [section]"; never widened or retyped.
- Each gate has cases just past its limit on each side and term (relative term and absolute floor, too high and too low) that must fail, and a case where a single item (one pin / arc / path) fails among passing ones.
- Each worst/least/greatest value judged or written has a test on unequal inputs in both orders (catches min/max swapped).
- Each interpolation is tested off-grid in both axes and in the last interval on a table whose corners all differ.
- No table copied from a shipped library; every number from the project's own ngspice runs. No default for a failed run.
- Comments and docs say only what was done; no file says a person did something.
