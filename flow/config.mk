# OpenROAD-flow-scripts configuration of the NCL pipeline block on sky130hd
PROJECT := $(abspath $(dir $(DESIGN_CONFIG))..)

export PLATFORM        = sky130hd
export DESIGN_NAME     = ncl_pipeline
export DESIGN_NICKNAME = ncl_pipeline
export FLOW_VARIANT   ?= av

# the block as avlatch.fabric.pipeline writes it: av cells, or the kit-only twin
export VERILOG_FILES = $(PROJECT)/build/block/ncl_pipeline_$(FLOW_VARIANT).v

# The generator writes mapped cells only, so the flow takes its netlist as synthesised. Yosys'
# `check -assert` would refuse the output pair that two three-state drivers share.
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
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
