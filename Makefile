# Icmil: characterisation, Liberty merge, reports and sign-off checks.
#   make all                   # set up, then the three cells at TT, both netlist kinds, libraries,
#                              # every gate (reported), reports and the unmet list
#   make lib CORNER=TT NETLIST=extracted   (make -j runs cells in parallel)
#   make check                 # the test suite (fresh characterisation, every gate), as CI runs it
PY      ?= .venv/bin/python
CORNER  ?= TT
NETLIST ?= extracted
CELLS   ?= NAND2xp5_ASAP7_75t_R OR2x2_ASAP7_75t_R INVx8_ASAP7_75t_R BUFx4_ASAP7_75t_SL
B       ?= $(if $(ICMIL_BUILD),$(ICMIL_BUILD),build)
NOCACHE ?=
export ICMIL_BUILD := $(abspath $(B))
JOBS    ?= $(shell nproc)

D    := $(B)/$(CORNER)/$(NETLIST)
LIB  := $(B)/icmil_$(CORNER)_$(NETLIST).lib
JSON := $(foreach c,$(CELLS),$(D)/$(c).json)
FRAG := $(JSON:.json=.lib)

.PHONY: all setup lib libs gates reports check clean FORCE
.DELETE_ON_ERROR:
.SECONDARY:

all: setup
	$(MAKE) -j$(JOBS) libs
	$(MAKE) gates
	$(MAKE) reports
	$(PY) -m icmil.unmet

setup: .venv/.done
.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

libs:
	$(MAKE) lib NETLIST=extracted
	$(MAKE) lib NETLIST=plain

lib: $(LIB)

# The characteriser keeps its own cache keyed by the deck, so it is asked every time; a failed
# cell removes the merged library, so no library that looks complete is left behind.
$(D)/%.json: FORCE
	@mkdir -p $(D)
	@$(PY) -m icmil.characterise --cell $* --corner $(CORNER) --netlist $(NETLIST) $(NOCACHE) --out $@ \
	  || { rm -f $(LIB); exit 1; }

$(D)/%.lib: $(D)/%.json
	$(PY) -m icmil.libwrite fragment $< $@

$(LIB): $(FRAG)
	$(PY) -m icmil.libwrite merge --corner $(CORNER) --netlist $(NETLIST) --out $@ $(JSON)
	@echo "wrote $@"

# Every sign-off gate on both libraries of the corner; each prints PASS or FAIL and writes
# build/gates/<gate>_<corner>_<kind>.json. Here a miss is reported, not fatal: `make check`
# (the tests) is what fails on a missed gate.
GATES := sta_read yosys_map kit_median unseen pincap timed_path
gates:
	@for k in extracted plain; do \
	  for g in $(GATES); do \
	    $(PY) -m icmil.gates.$$g --liberty $(B)/icmil_$(CORNER)_$$k.lib --netlist $$k --corner $(CORNER); \
	  done; \
	  $(PY) -m icmil.gates.dcalc --liberty $(B)/icmil_$(CORNER)_$$k.lib \
	    --verilog tests/cases/dcalc_small.v --top dcalc_small --tag $(CORNER)_$$k; \
	done; true

reports:
	$(PY) -m icmil.reports --corner $(CORNER) --cells $(CELLS)

check: setup
	$(PY) -m pytest -p no:cacheprovider tests

clean:
	rm -rf $(B)
