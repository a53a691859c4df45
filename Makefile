# Icmil: characterisation, Liberty merge, reports and sign-off checks.
#   make all        set up, characterise the default cells at every corner of CORNERS on both
#                   netlist kinds, merge the libraries, run every gate on each corner and kind and
#                   the gates over all corners at once, write the reports of each corner and print
#                   the unmet list; exits non-zero when a gate fails or cannot run (every gate runs
#                   first)
#   make release-check  what `make all` does, then writes B/release/icmil_<CORNER>_<kind>.lib with
#                   only the cells whose gate items all passed (icmil.release) and fails while the
#                   unmet list holds a row
#   make lib CORNER=TT NETLIST=extracted [CELLS="..."] [JOBS=n] [NOCACHE=1]   one library
#   make libs       both netlist kinds of CORNER (at once under -j)
#   make libs-all   every corner of CORNERS, both netlist kinds (at once under -j)
#   CELLS_<CORNER>="..." (any target): the cells of that corner where they differ from CELLS. The
#                   CI sample (Icmil specification, [ci]; tests/conftest.py) is one
#                   `make -j<n> libs-all NOCACHE=1 CELLS_FF="<4 cells>" CELLS_SS="<4 cells>"`
#   make gates      every gate on both libraries of CORNER; non-zero when one fails or cannot run
#   make gates-multi  the gates over all corners at once, per netlist kind: OpenSTA reading the
#                   corners' libraries in one session (sta_read --corner ALL) and the multi-corner
#                   STA (icmil.gates.multicorner)
#   make reports    charge-split CSV, calculator report, error histograms of CORNER
#   make check      the test suite (fresh characterisation of the specification's [ci] sample:
#                   every default cell at TT, the [ci] fresh_sample_FF_SS cells at FF and SS, both
#                   netlist kinds; every gate on each), then the gate figures and the unmet list
#                   (icmil.ci_summary); exits with the tests' status
#   make bench      a report, not a timed test (icmil.bench): ngspice seconds per simulated point of
#                   the deck settings before commit 3d4468a, of the current ones and of one ngspice process per
#                   point, on a fixed set of points of the default cells at CORNER, both netlist
#                   kinds; and the largest figure change between them. Writes B/reports/bench.txt
#   make fe-study   the ferroelectric gate-layer study, part 1 (icmil.fe.study): hysteresis of the
#                   n and p devices and of INVx1, BUFx2, NAND2xp5 (both pins) against thickness and
#                   damping, the kept thicknesses, the gain, the damping's delay cost, the buffer
#                   delay against thickness; FE_SAMPLE=full (every thickness and zeta of the
#                   specification's [ferroelectric]) or ci (the CI sample); writes B/fe/<sample>/;
#                   then part 2 (icmil.fe.part2: V_match, pin capacitance with the layer, the
#                   NAND2/OR2 imbalance; icmil.fe.vopt: fin scaling, the V_opt search, power and,
#                   FE_SAMPLE=full, the V_opt library), then the gates against the independent
#                   reference (icmil.gates.fe_reference; full: icmil.gates.fe_library_tools and
#                   icmil.gates.fe_library on the V_opt library). The sweeps run as tasks on Dask
#                   distributed: DASK_SCHEDULER=tcp://HOST:PORT for an existing scheduler
#   make clean      removes the build folder B
VENV_PY := .venv/bin/python
PY      ?= $(VENV_PY)
CORNER  ?= TT
# Every corner of the Icmil specification, [corners] (a test compares this line with it).
CORNERS ?= TT FF SS
NETLIST ?= extracted
KINDS   := extracted plain
# The default cell list: the Icmil specification's [cells] first_list (a test compares them). The
# one place in the project that names it: icmil/unmet.py reads this line.
DEFAULT_CELLS := NAND2xp5_ASAP7_75t_R NOR3xp33_ASAP7_75t_L OR2x2_ASAP7_75t_R AOI22xp5_ASAP7_75t_SL XOR2xp5_ASAP7_75t_R MAJIxp5_ASAP7_75t_L FAx1_ASAP7_75t_R BUFx4_ASAP7_75t_SL INVx8_ASAP7_75t_R
CELLS   ?= $(DEFAULT_CELLS)
# The cells of corner $(1): CELLS_<corner> where it is given, else CELLS.
cells_of = $(if $(strip $(CELLS_$(1))),$(CELLS_$(1)),$(CELLS))
CORNER_CELLS := $(call cells_of,$(CORNER))
B       ?= $(if $(ICMIL_BUILD),$(ICMIL_BUILD),build)
# NOCACHE=1 (or any non-empty value) characterises afresh: the cache in B/cache is not read.
NOCACHE ?=
export ICMIL_BUILD := $(abspath $(B))
# JOBS: cells characterised at once by `make all` (one single-threaded ngspice session per cell);
# nproc counts the cores this process may run on (a taskset limit included).
JOBS    ?= $(shell nproc)

# A library of the default cell list is B/icmil_<CORNER>_<kind>.lib. Any other list gets its own
# name, tagged with the first 8 hex digits of the md5 of the sorted list (one name a line, each
# ending in a newline), and a header comment naming its cells, so it never replaces the default
# library (icmil.unmet.list_tag computes the same tag; a test compares them).
# tag_of: the tag of corner $(1)'s cell list (empty for the default list).
same_list = $(if $(subst $(sort $(1)),,$(sort $(2)))$(subst $(sort $(2)),,$(sort $(1))),,same)
tag_of = $(if $(call same_list,$(call cells_of,$(1)),$(DEFAULT_CELLS)),,_$(shell printf '%s\n' $(sort $(call cells_of,$(1))) | md5sum | cut -c1-8))
LIST_TAG := $(call tag_of,$(CORNER))
D    := $(B)/$(CORNER)/$(NETLIST)
LIB  := $(B)/icmil_$(CORNER)_$(NETLIST)$(LIST_TAG).lib
JSON := $(foreach c,$(CORNER_CELLS),$(D)/$(c).json)
FRAG := $(JSON:.json=.lib)
KEPT  = $(LIB) was not rewritten (an earlier one, if any, is kept)

# One target per corner and netlist kind: lib-<CORNER>-<kind> makes that library.
LIB_TARGETS := $(foreach c,$(sort $(CORNERS) $(CORNER)),$(foreach k,$(KINDS),lib-$(c)-$(k)))

.PHONY: all release-check setup preflight lib libs libs-all $(LIB_TARGETS) gates gates-multi reports \
        check clean FORCE
.DELETE_ON_ERROR:
.SECONDARY:

# Every corner's gates, then the gates over all corners, then every corner's reports: all run,
# and rc=1 when any failed or could not run (a shell fragment of `all` and `release-check`).
GATE_EVERY_CORNER = rc=0; \
	for c in $(CORNERS); do $(MAKE) --no-print-directory gates CORNER=$$c || rc=1; done; \
	$(MAKE) --no-print-directory gates-multi || rc=1; \
	for c in $(CORNERS); do $(MAKE) --no-print-directory reports CORNER=$$c || rc=1; done

all: setup
	@$(MAKE) --no-print-directory -j$(JOBS) libs-all || exit 1; \
	$(GATE_EVERY_CORNER); \
	$(MAKE) --no-print-directory fe-study FE_SAMPLE=$(FE_SAMPLE_ALL) || rc=1; \
	$(PY) -m icmil.unmet || rc=1; \
	$(PY) -m icmil.outputs || rc=1; \
	if [ $$rc -ne 0 ]; then echo "make all: a gate, report or output failed or could not run (above)" >&2; fi; \
	exit $$rc

release-check: setup
	@$(MAKE) --no-print-directory -j$(JOBS) libs-all || exit 1; \
	$(GATE_EVERY_CORNER); \
	$(PY) -m icmil.release || rc=1; \
	$(MAKE) --no-print-directory fe-study FE_SAMPLE=$(FE_SAMPLE_ALL) || rc=1; \
	$(PY) -m icmil.unmet --fail-on-rows || rc=1; \
	$(PY) -m icmil.outputs || rc=1; \
	if [ $$rc -ne 0 ]; then echo "make release-check: not released: a gate failed or could not run, a cell or corner was left out, or the unmet list holds a row (above)" >&2; fi; \
	exit $$rc

# The virtual environment is made only when PY is its python (a caller that passes its own PY,
# as the tests do, brings its own packages).
setup: $(if $(filter $(VENV_PY),$(PY)),.venv/.done)
.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# What characterisation needs, checked once before any cell starts.
preflight:
	@[ -n "$(strip $(CORNER_CELLS))" ] || { echo "make lib: CELLS is empty; $(KEPT)" >&2; exit 1; }
	@[ -n "$$PDK_ROOT" ] || { echo "make lib: \$$PDK_ROOT is not set: the ASAP7 kit is found through it; $(KEPT)" >&2; exit 1; }
	@[ -n "$$FLOW_HOME" ] || { echo "make lib: \$$FLOW_HOME is not set: the shipped Liberty and LEF are found through it; $(KEPT)" >&2; exit 1; }
	@command -v ngspice >/dev/null 2>&1 || { echo "make lib: ngspice not found on PATH; $(KEPT)" >&2; exit 1; }

libs: $(foreach k,$(KINDS),lib-$(CORNER)-$(k))
libs-all: $(foreach c,$(CORNERS),$(foreach k,$(KINDS),lib-$(c)-$(k)))
$(LIB_TARGETS): lib-%: setup
	@$(MAKE) --no-print-directory lib CORNER=$(word 1,$(subst -, ,$*)) NETLIST=$(word 2,$(subst -, ,$*))

lib: setup $(LIB)

# The characteriser keeps its own cache keyed by the deck, so it is asked every time. Every step
# writes a temporary file and moves it into place on success: a failed cell leaves its earlier
# result, fragment and the merged library as they were.
$(D)/%.json: FORCE | setup preflight
	@mkdir -p $(D)
	@$(PY) -m icmil.characterise --cell $* --corner $(CORNER) --netlist $(NETLIST) \
	    $(if $(NOCACHE),--no-cache) --out $@.tmp && mv -f $@.tmp $@ \
	  || { rm -f $@.tmp; echo "make lib: characterisation of $* ($(CORNER) $(NETLIST)) failed; $(KEPT)" >&2; exit 1; }

$(D)/%.lib: $(D)/%.json
	@$(PY) -m icmil.libwrite fragment $< $@.tmp && mv -f $@.tmp $@ \
	  || { rm -f $@.tmp; echo "make lib: Liberty fragment of $* failed; $(KEPT)" >&2; exit 1; }

$(LIB): $(FRAG)
	@$(PY) -m icmil.libwrite merge --corner $(CORNER) --netlist $(NETLIST) --out $@.tmp $(JSON) \
	  || { rm -f $@.tmp; echo "make lib: merge failed; $(KEPT)" >&2; exit 1; }
	$(if $(LIST_TAG),@sed -i '1a\  /* Icmil: cells of this library (CELLS, not the default list of the Makefile): $(sort $(CORNER_CELLS)) */' $@.tmp)
	@mv -f $@.tmp $@
	@echo "wrote $@ ($(words $(CORNER_CELLS)) cells$(if $(LIST_TAG),: $(sort $(CORNER_CELLS)),, the default list))"

# Every sign-off gate on both libraries of the corner; each prints PASS or FAIL and writes
# B/gates/<gate>_<corner>_<kind>.json. The charge-split CSV is written first (pincap reads it).
# Every gate runs; then the target fails when any failed or could not run.
# The dcalc gate and the calculator report (make reports) choose their netlist for the library
# (icmil.gates.dcalc.choose_netlist).
GATES := sta_read yosys_map kit_median unseen pincap timed_path dcalc
gates: setup
	@fail=""; \
	for k in $(KINDS); do \
	  lib=$(B)/icmil_$(CORNER)_$${k}$(LIST_TAG).lib; \
	  csv=$(B)/reports/charge_split_$(CORNER)_$$k.csv; \
	  $(PY) -m icmil.reports --corner $(CORNER) --netlist $$k --cells $(CORNER_CELLS) --charge-split-only \
	    || fail="$$fail charge-split($$k)"; \
	  for g in $(GATES); do \
	    case $$g in \
	      dcalc)  args="--tag $(CORNER)_$$k" ;; \
	      pincap) args="--netlist $$k --corner $(CORNER) --charge-split $$csv" ;; \
	      *)      args="--netlist $$k --corner $(CORNER)" ;; \
	    esac; \
	    $(PY) -m icmil.gates.$$g --liberty $$lib $$args || fail="$$fail $$g($$k)"; \
	  done; \
	done; \
	if [ -n "$$fail" ]; then echo "make gates: failed or could not run:$$fail" >&2; exit 1; fi

# The gates over every corner of CORNERS at once, per netlist kind; each writes
# B/gates/<gate>_ALL_<kind>.json. Every one runs; then the target fails when any failed or could
# not run.
gates-multi: setup
	@fail=""; \
	for k in $(KINDS); do \
	  $(PY) -m icmil.gates.sta_read --corner ALL --corners $(CORNERS) --netlist $$k \
	    --liberty $(foreach c,$(CORNERS),$(B)/icmil_$(c)_$${k}$(call tag_of,$(c)).lib) || fail="$$fail sta_read_ALL($$k)"; \
	  $(PY) -m icmil.gates.multicorner --netlist $$k --corners $(CORNERS) || fail="$$fail multicorner($$k)"; \
	done; \
	if [ -n "$$fail" ]; then echo "make gates-multi: failed or could not run:$$fail" >&2; exit 1; fi

reports: setup
	$(PY) -m icmil.reports --corner $(CORNER) --cells $(CORNER_CELLS)

check: setup
	@rc=0; $(PY) -m pytest -p no:cacheprovider --durations=30 tests || rc=$$?; \
	$(PY) -m icmil.ci_summary || { [ $$rc -ne 0 ] || rc=1; }; \
	exit $$rc

# The deck-settings benchmark: one ngspice process at a time (a report, not a timed test).
.PHONY: bench
bench: setup
	$(PY) -m icmil.bench --corners $(CORNER)

# The ferroelectric study (TT): part 1, part 2 (V_match, pin capacitance, imbalance), the fin
# scaling and V_opt search (and, FE_SAMPLE=full, the V_opt library), each as tasks on Dask
# distributed (a local cluster of JOBS workers, or the scheduler at DASK_SCHEDULER); then the gates
# against the independent reference and, where a V_opt library was written, OpenSTA and Yosys on it
# and the library against the reference.
FE_SAMPLE ?= full
# The study's sample that `make all` and `make release-check` run (its run_report is one of the
# specification's [outputs]; `make fe-study` runs the full one).
FE_SAMPLE_ALL ?= ci
DASK_SCHEDULER ?=
FE_DASK = --jobs $(JOBS)$(if $(strip $(DASK_SCHEDULER)), --scheduler $(DASK_SCHEDULER))
.PHONY: fe-study
fe-study: setup
	@rc=0; $(PY) -m icmil.fe.study --sample $(FE_SAMPLE) $(FE_DASK) || rc=1; \
	$(PY) -m icmil.fe.part2 --sample $(FE_SAMPLE) $(FE_DASK) || rc=1; \
	$(PY) -m icmil.fe.vopt --sample $(FE_SAMPLE) $(FE_DASK) || rc=1; \
	$(PY) -m icmil.gates.fe_reference --sample $(FE_SAMPLE) || rc=1; \
	if [ "$(FE_SAMPLE)" = full ]; then \
	  $(PY) -m icmil.gates.fe_library_tools --sample $(FE_SAMPLE) || rc=1; \
	  $(PY) -m icmil.gates.fe_library --sample $(FE_SAMPLE) --jobs $(JOBS) || rc=1; \
	fi; \
	exit $$rc

clean:
	rm -rf $(B)

# The Icmil block (flow/: icmil_dp4, a small combinational datapath of the default cells): placed
# and routed by OpenROAD-flow-scripts on the asap7 platform with Icmil's TT extracted library as
# its Liberty (flow/config.mk says how and why), in B/flow/ (the build folder, not tracked); then the
# routed netlist, its SDC and its SPEF are copied to tests/cases/block_dp4.{v,sdc,spef}. The
# library B/icmil_TT_extracted.lib is made first when it is missing (`make lib-TT-extracted`).
# BLOCK_CORES: the flow's threads (NUM_CORES), the usable cores by default.
BLOCK_CORES ?= $(JOBS)
BLOCK_WORK  := $(abspath $(B))/flow
BLOCK_LIB   := $(abspath $(B))/icmil_TT_extracted.lib
BLOCK_TIE   := $(BLOCK_WORK)/icmil_flow_tie_TT.lib
BLOCK_RES   := $(BLOCK_WORK)/results/asap7/icmil_dp4/base
BLOCK_OUT   := tests/cases/block_dp4
.PHONY: block
block: setup
	@[ -n "$$FLOW_HOME" ] || { echo "make block: \$$FLOW_HOME is not set: the flow is found through it" >&2; exit 1; }
	@[ -f "$(BLOCK_LIB)" ] || $(MAKE) --no-print-directory lib-TT-extracted CELLS="$(DEFAULT_CELLS)"
	@mkdir -p $(BLOCK_WORK)
	@rm -rf $(BLOCK_WORK)/results $(BLOCK_WORK)/logs $(BLOCK_WORK)/objects $(BLOCK_WORK)/reports
	@$(PY) flow/tie_lib.py --corner TT --vt R --out $(BLOCK_TIE)
	@echo "make block: the flow in $(BLOCK_WORK) (log: $(BLOCK_WORK)/flow.log)"
	@t0=$$(date +%s); \
	cd $(BLOCK_WORK) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES TMPDIR=/tmp \
	  make -f $$FLOW_HOME/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(BLOCK_WORK) \
	    NUM_CORES=$(BLOCK_CORES) ICMIL_LIBERTY=$(BLOCK_LIB) ICMIL_TIE_LIBERTY=$(BLOCK_TIE) finish \
	    > $(BLOCK_WORK)/flow.log 2>&1 \
	  || { tail -30 $(BLOCK_WORK)/flow.log; echo "make block: the flow failed (log: $(BLOCK_WORK)/flow.log)" >&2; exit 1; }; \
	echo "make block: the flow took $$(( $$(date +%s) - t0 )) s"
	@for e in v sdc spef; do cp $(BLOCK_RES)/6_final.$$e $(BLOCK_OUT).$$e.tmp && mv -f $(BLOCK_OUT).$$e.tmp $(BLOCK_OUT).$$e || exit 1; done
	@echo "wrote $(BLOCK_OUT).v, $(BLOCK_OUT).sdc and $(BLOCK_OUT).spef; cells:"
	@grep -oE '^ *[A-Za-z0-9_]+_ASAP7_75t_[A-Z]+ ' $(BLOCK_OUT).v | sort | uniq -c
