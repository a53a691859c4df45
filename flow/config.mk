# Icmil block icmil_dp4 (flow/dp4.v, flow/dp4.sdc): the design configuration for
# OpenROAD-flow-scripts on the asap7 platform. `make block` (the project's Makefile) runs
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=$(B)/flow ...
# in the build folder (not tracked) and copies 6_final.v, 6_final.sdc and 6_final.spef into tests/cases/.
#
# How the flow is kept to Icmil's characterised cells, and why this way
# ----------------------------------------------------------------------
# The flow is given Icmil's library as its Liberty: LIB_FILES is Icmil's TT library
# (ICMIL_LIBERTY, default $(ICMIL_BUILD)/icmil_TT_extracted.lib) and a small Liberty of the
# flow's two tie cells copied from the shipped TT file (ICMIL_TIE_LIBERTY, written by
# flow/tie_lib.py). Every tool of the flow (Yosys and its ABC, the resizer, placement, CTS, the
# final timing) then knows no other logic cell, so the routed netlist can hold nothing else: the
# cell set is restricted by what the flow is given, not by a list of what it must avoid, and the
# flow times the block with Icmil's tables in place of the shipped ones (the issue asks for both).
# The other ways were weighed:
#  * its own DONT_USE_CELLS with the shipped Liberty: a dont-use list names what to leave out,
#    so keeping nine cells means listing every other cell of five shipped files per threshold
#    flavour (several hundred names, kept in step with the platform by hand), and the flow would
#    still time with the shipped tables;
#  * a copy of the platform outside $FLOW_HOME (PLATFORM_DIR): the same change made in a copied
#    tree (LEF, GDS, rules, scripts) that must be kept equal to the installed one; nothing in the
#    platform itself needs changing, only the variables below.
# The tap cell (TAPCELL_ASAP7_75t_R) and the filler/decap cells are physical only: the platform
# gives them by LEF and no shipped Liberty holds them, so they need none. The tie cells
# (TIEHIx1/TIELOx1_ASAP7_75t_R) are logical: synthesis maps constants onto them and the floorplan
# step looks them up in the Liberty (repair_tie_fanout), hence the tie Liberty. The block has no
# constant, so no tie cell is placed; the Liberty is there for the flow's look-up.
#
# The platform's config.mk is read after this file and assigns LIB_FILES with `+=` (the shipped
# NLDM files of its CORNER) and DONT_USE_CELLS with `=` (*x1p*_ASAP7* *xp*_ASAP7*: NAND2xp5,
# NOR3xp33, AOI22xp5, XOR2xp5 and MAJIxp5 among them). `override` makes those later assignments
# void here, in every sub-make of the flow, as a command-line variable would, without the command
# line having to carry them.
ICMIL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ICMIL_BUILD ?= $(abspath $(ICMIL_FLOW_DIR)/../build)
export ICMIL_LIBERTY ?= $(ICMIL_BUILD)/icmil_TT_extracted.lib
export ICMIL_TIE_LIBERTY ?= $(ICMIL_BUILD)/flow/icmil_flow_tie_TT.lib

export PLATFORM    = asap7
export DESIGN_NAME = icmil_dp4
export DESIGN_NICKNAME = icmil_dp4
export VERILOG_FILES = $(ICMIL_FLOW_DIR)/dp4.v
export SDC_FILE      = $(ICMIL_FLOW_DIR)/dp4.sdc

# Icmil's cells come in three threshold flavours (_R, _L, _SL): the platform adds the LVT and
# SLVT LEF (and filler cells) for them. Its Liberty additions do not apply (LIB_FILES below).
export ASAP7_USE_VT = RVT LVT SLVT
# The platform's typical corner (TC: 0.70 V, the supply of Icmil's TT; the platform's default
# is BC). Only the platform's own figures (IR-drop supply) read it: LIB_FILES is set here.
export CORNER = TC

override export LIB_FILES = $(ICMIL_LIBERTY) $(ICMIL_TIE_LIBERTY)
override export DONT_USE_CELLS =
# The platform's adder step maps Yosys's full and half adders onto FAx1_ASAP7_75t_R and
# HAxp5_ASAP7_75t_R; HAxp5 is not characterised, so the step is off: the block's full adders are
# instantiated in flow/dp4.v, and ABC maps the rest onto Icmil's single-output cells.
override export ADDER_MAP_FILE =
# The platform names BUFx2_ASAP7_75t_R (not characterised) as the flow's buffer for synthesis,
# hold repair and ABC's driving cell; Icmil's buffer is BUFx4_ASAP7_75t_SL.
export MIN_BUF_CELL_AND_PORTS = BUFx4_ASAP7_75t_SL A Y
export HOLD_BUF_CELL          = BUFx4_ASAP7_75t_SL
export ABC_DRIVER_CELL        = BUFx4_ASAP7_75t_SL

# A small block: a low utilisation leaves room for the taps and the router.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY = 0.60
