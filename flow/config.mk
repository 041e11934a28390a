# OpenROAD-flow-scripts configuration of the 2 by 2 NCL array on sky130hd
PROJECT := $(abspath $(dir $(DESIGN_CONFIG))..)

export PLATFORM        = sky130hd
export DESIGN_NAME     = ncl_array
export DESIGN_NICKNAME = ncl_array
export FLOW_VARIANT   ?= av

# the array as avlatch.fabric.array writes it: av cells, or the kit-only twin (the study's
# variants name the version apart from the variant)
export ARRAY_VERSION ?= $(FLOW_VARIANT)
export VERILOG_FILES = $(PROJECT)/build/array/ncl_array_$(ARRAY_VERSION).v

# The generator writes mapped cells only, so the flow takes its netlist as synthesised. Yosys'
# `check -assert` would refuse the tracks that two three-state drivers share.
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE      = $(PROJECT)/flow/constraint.sdc

# the avlatch cells just drawn and characterised (equal to views/, by signoff's [[rebuilt]])
export ADDITIONAL_LEFS = $(sort $(wildcard $(PROJECT)/build/lef/*.lef))
export ADDITIONAL_LIBS = $(PROJECT)/build/lib/avlatch__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(sort $(wildcard $(PROJECT)/build/gds/*.gds))

# every instance as the generator wrote it: supplies tied, then dont_touch (flow/dont_touch.tcl)
export PRE_FLOORPLAN_TCL = $(PROJECT)/flow/dont_touch.tcl

# the floorplan: a core of whole rows and sites that the array's cells and taps fill to 70%,
# written by `avlatch array --floorplan`; the flow prints what it reached
include $(PROJECT)/build/array/floorplan_$(FLOW_VARIANT).mk
export PLACE_DENSITY   ?= 0.75

# the power grid: met4 and met5 straps 10 um apart
export PDN_TCL = $(PROJECT)/flow/pdn.tcl
