# flow/config.mk: OpenROAD-flow-scripts configuration of the NCL pipeline block (architecture
# sections 4 and 7, step 4), on the platform sky130hd with the avlatch cells added.
# `make block` (and `make study` for the twin) run it from the project's root:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/block \
#        FLOW_VARIANT=av        (or kit: the kit-only twin)
PROJECT := $(abspath $(dir $(DESIGN_CONFIG))..)

export PLATFORM        = sky130hd
export DESIGN_NAME     = ncl_pipeline
export DESIGN_NICKNAME = ncl_pipeline
export FLOW_VARIANT   ?= av

# the block as avlatch.fabric.pipeline writes it: av cells, or the kit-only twin
export VERILOG_FILES = $(PROJECT)/build/block/ncl_pipeline_$(FLOW_VARIANT).v
export SDC_FILE      = $(PROJECT)/flow/constraint.sdc

# the avlatch cells just drawn and characterised (equal to views/, by signoff's [[rebuilt]])
export ADDITIONAL_LEFS = $(sort $(wildcard $(PROJECT)/build/lef/*.lef))
export ADDITIONAL_LIBS = $(PROJECT)/build/lib/avlatch__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(sort $(wildcard $(PROJECT)/build/gds/*.gds))

# every instance as the generator wrote it: supplies tied, then dont_touch (flow/dont_touch.tcl)
export PRE_FLOORPLAN_TCL = $(PROJECT)/flow/dont_touch.tcl

# the floorplan: a core of whole rows and sites that the block's cells and taps fill to 70% (the
# plan's utilisation), written by `avlatch block --floorplan`; the flow prints what it reached
include $(PROJECT)/build/block/floorplan_$(FLOW_VARIANT).mk
export PLACE_DENSITY    = 0.75

# a power grid for a core about 20 um wide (the platform's straps are 27 um apart)
export PDN_TCL = $(PROJECT)/flow/pdn.tcl
