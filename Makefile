# Icmil: characterisation, Liberty merge, reports and sign-off checks.
#   make all        set up, characterise the default cells at CORNER on both netlist kinds, merge
#                   the libraries, run every gate, write the reports and print the unmet list;
#                   exits non-zero when a gate fails or cannot run (every gate runs first)
#   make lib CORNER=TT NETLIST=extracted [CELLS="..."] [JOBS=n] [NOCACHE=1]   one library
#   make libs       both netlist kinds of CORNER
#   make gates      every gate on both libraries of CORNER; non-zero when one fails or cannot run
#   make reports    charge-split CSV, calculator report, error histograms of CORNER
#   make check      the test suite (fresh characterisation, every gate), then the gate figures
#                   and the unmet list (icmil.ci_summary); exits with the tests' status
#   make clean      removes the build folder B
VENV_PY := .venv/bin/python
PY      ?= $(VENV_PY)
CORNER  ?= TT
NETLIST ?= extracted
KINDS   := extracted plain
# The default cell list. The one place that names it: icmil/unmet.py reads this line.
DEFAULT_CELLS := NAND2xp5_ASAP7_75t_R OR2x2_ASAP7_75t_R INVx8_ASAP7_75t_R BUFx4_ASAP7_75t_SL
CELLS   ?= $(DEFAULT_CELLS)
B       ?= $(if $(ICMIL_BUILD),$(ICMIL_BUILD),build)
# NOCACHE=1 (or any non-empty value) characterises afresh: the cache in B/cache is not read.
NOCACHE ?=
export ICMIL_BUILD := $(abspath $(B))
# JOBS: cells characterised at once by `make all` (one single-threaded ngspice session per cell).
JOBS    ?= $(shell nproc)

# A library of the default cell list is B/icmil_<CORNER>_<kind>.lib. Any other list gets its own
# name, tagged with the first 8 hex digits of the md5 of the sorted list, and a header comment
# naming its cells, so it never replaces the default library.
ifeq ($(sort $(CELLS)),$(sort $(DEFAULT_CELLS)))
LIST_TAG :=
else
LIST_TAG := _$(shell printf '%s\n' $(sort $(CELLS)) | md5sum | cut -c1-8)
endif
D    := $(B)/$(CORNER)/$(NETLIST)
LIB  := $(B)/icmil_$(CORNER)_$(NETLIST)$(LIST_TAG).lib
JSON := $(foreach c,$(CELLS),$(D)/$(c).json)
FRAG := $(JSON:.json=.lib)
KEPT  = $(LIB) was not rewritten (an earlier one, if any, is kept)

.PHONY: all setup preflight lib libs gates reports check clean FORCE
.DELETE_ON_ERROR:
.SECONDARY:

all: setup
	@$(MAKE) --no-print-directory -j$(JOBS) libs || exit 1; \
	rc=0; \
	$(MAKE) --no-print-directory gates || rc=1; \
	$(MAKE) --no-print-directory reports || rc=1; \
	$(PY) -m icmil.unmet || rc=1; \
	if [ $$rc -ne 0 ]; then echo "make all: a gate or report failed or could not run (above)" >&2; fi; \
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
	@[ -n "$(strip $(CELLS))" ] || { echo "make lib: CELLS is empty; $(KEPT)" >&2; exit 1; }
	@[ -n "$$PDK_ROOT" ] || { echo "make lib: \$$PDK_ROOT is not set: the ASAP7 kit is found through it; $(KEPT)" >&2; exit 1; }
	@[ -n "$$FLOW_HOME" ] || { echo "make lib: \$$FLOW_HOME is not set: the shipped Liberty and LEF are found through it; $(KEPT)" >&2; exit 1; }
	@command -v ngspice >/dev/null 2>&1 || { echo "make lib: ngspice not found on PATH; $(KEPT)" >&2; exit 1; }

libs: setup
	@$(MAKE) --no-print-directory lib NETLIST=extracted
	@$(MAKE) --no-print-directory lib NETLIST=plain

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
	$(if $(LIST_TAG),@sed -i '1a\  /* Icmil: cells of this library (CELLS, not the default list of the Makefile): $(sort $(CELLS)) */' $@.tmp)
	@mv -f $@.tmp $@
	@echo "wrote $@ ($(words $(CELLS)) cells$(if $(LIST_TAG),: $(sort $(CELLS)),, the default list))"

# Every sign-off gate on both libraries of the corner; each prints PASS or FAIL and writes
# B/gates/<gate>_<corner>_<kind>.json. The charge-split CSV is written first (pincap reads it).
# Every gate runs; then the target fails when any failed or could not run.
GATES := sta_read yosys_map kit_median unseen pincap timed_path dcalc
gates: setup
	@fail=""; \
	for k in $(KINDS); do \
	  lib=$(B)/icmil_$(CORNER)_$$k$(LIST_TAG).lib; \
	  csv=$(B)/reports/charge_split_$(CORNER)_$$k.csv; \
	  $(PY) -m icmil.reports --corner $(CORNER) --netlist $$k --cells $(CELLS) --charge-split-only \
	    || fail="$$fail charge-split($$k)"; \
	  for g in $(GATES); do \
	    case $$g in \
	      dcalc)  args="--verilog tests/cases/dcalc_small.v --top dcalc_small --tag $(CORNER)_$$k" ;; \
	      pincap) args="--netlist $$k --corner $(CORNER) --charge-split $$csv" ;; \
	      *)      args="--netlist $$k --corner $(CORNER)" ;; \
	    esac; \
	    $(PY) -m icmil.gates.$$g --liberty $$lib $$args || fail="$$fail $$g($$k)"; \
	  done; \
	done; \
	if [ -n "$$fail" ]; then echo "make gates: failed or could not run:$$fail" >&2; exit 1; fi

reports: setup
	$(PY) -m icmil.reports --corner $(CORNER) --cells $(CELLS)

check: setup
	@rc=0; $(PY) -m pytest -p no:cacheprovider tests || rc=$$?; \
	$(PY) -m icmil.ci_summary || { [ $$rc -ne 0 ] || rc=1; }; \
	exit $$rc

clean:
	rm -rf $(B)
