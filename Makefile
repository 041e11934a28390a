# avlatch: build the library's views, characterise them, test them, and run sign-off.
#   make                      every view of every cell, installed under views/ (the main job)
#   make test                 rebuild and characterise under build/, pytest, signoff run
# Working targets (DR-12):
#   make drawn CELLS="av_c2_1"     remake one cell's drawn views under build/ (under 2 minutes)
#   make views CELLS="av_c2_1"     the same, then copy them into views/ for commit
#   make models                    extract, characterise (tt, ss), Liberty and Verilog under build/
#   make pytest                    the unit tests only
#   make block                     the NCL pipeline block through OpenROAD, and its Icarus bench
#   make study                     each cell beside its kit-only equivalent (reports/kit-comparison.md),
#                                  and the block beside its kit-only twin (reports/block.md)
#   make signoff ONLY=drc,lvs,lef  signoff run on some groups or checks

PYTHON    ?= python3
VENV      := .venv
PY        := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
PDK_ROOT  ?= /opt/pdk
export PDK_ROOT
ALL_CELLS := $(shell $(PYTHON) -c 'import sys; sys.path.insert(0, "."); from avlatch.catalog import all_cells; print(*all_cells())')
CELLS     ?= $(ALL_CELLS)
CONFIG    := signoff/avlatch.toml
JOBS      ?= $(shell nproc)
DRAWN     := cdl mag lef
# the Liberty whose tables give the Verilog's specify delays (avlatch/verilog.py)
TYPICAL   := build/lib/avlatch__tt_025C_1v80.lib
# the routed block: OpenROAD-flow-scripts (FLOW_HOME) with flow/config.mk, one folder per version
FLOW_HOME ?= /opt/orfs/flow
BLOCK     := build/block
ORFS      := TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
             DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(BLOCK) NUM_CORES=$(JOBS)
RUN_OF     = $(BLOCK)/results/sky130hd/ncl_pipeline/$(1) $(BLOCK)/logs/sky130hd/ncl_pipeline/$(1)

.PHONY: all venv drawn views extract models install block test pytest signoff study clean

all: views models install block

venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# drawn stage: catalog -> CDL -> layout on the recorded path -> GDS -> .mag, LEF (build/), cells in parallel
drawn: venv
	@printf '%s\n' $(CELLS) | xargs -P $(JOBS) -I{} sh -c \
	  'c={}; $(PY) -m avlatch build $${c%_*} --drive $${c##*_}'
	$(PY) -m avlatch signoff-cells --out build/cells.toml

# install the drawn views of CELLS under views/ (what a fault's build remakes: DR-4)
views: drawn
	@for c in $(CELLS); do for v in $(DRAWN); do \
	  mkdir -p views/$$v; cp build/$$v/$$c.$$v views/$$v/; \
	done; done
	cp build/cells.toml signoff/cells.toml

# characterised stage: the layouts just drawn under build/, extracted as signoff extracts them
extract: venv
	signoff extract $(CONFIG) -D views=build -j $(JOBS) --out build/extract --to build/extracted $(ALL_CELLS)

models: extract
	$(PY) -m avlatch characterize $(ALL_CELLS) --netlists build/extracted --lef build/lef \
	  --out build/char --lib build/lib --jobs $(JOBS)
	$(PY) -m avlatch verilog $(ALL_CELLS) --lib $(TYPICAL) --out build/verilog

# install the Liberty and Verilog just made under views/ (committed; each names its generator)
install: models
	mkdir -p views/lib views/verilog
	cp build/lib/*.lib views/lib/
	for c in $(ALL_CELLS); do cp build/verilog/$$c.v views/verilog/; done

# one version of the block (av, or kit: the kit-only twin), from a clean folder: generator ->
# OpenROAD-flow-scripts -> routed odb, gds and netlist; then its figures
block-%: venv
	$(PY) -m avlatch block $(if $(filter kit,$*),--kit) --out $(BLOCK)/ncl_pipeline_$*.v \
	  --floorplan $(BLOCK)/floorplan_$*.mk --lef build/lef
	rm -rf $(foreach d,results logs reports objects,$(BLOCK)/$(d)/sky130hd/ncl_pipeline/$*)
	$(ORFS) FLOW_VARIANT=$*
	$(PY) -m avlatch blocksummary $(call RUN_OF,$*)

# the routed block of av cells (signoff's [routed]) and its Icarus four-phase bench
block: block-av
	$(PY) -m avlatch blockbench $(BLOCK)/results/sky130hd/ncl_pipeline/av/6_final.v --dir $(BLOCK)/tb

# the study (architecture section 4; not in CI): run when its figures change, the report names the run
study: venv
	$(PY) -m avlatch compare $(ALL_CELLS) --out build/compare --jobs $(JOBS) --report reports/kit-comparison.md
	$(MAKE) --no-print-directory block-av block-kit
	$(PY) -m avlatch blockreport --av $(call RUN_OF,av) --kit $(call RUN_OF,kit) --out reports/block.md

# the tests in parallel, one worker per core (a layout draw or an ngspice run each)
pytest: venv
	$(PY) -m pytest -q -n $(JOBS)

signoff: venv
	signoff run $(CONFIG) $(if $(ONLY),--only $(ONLY))

test: venv
	@tools/timed drawn $(MAKE) --no-print-directory drawn CELLS="$(ALL_CELLS)"
	@tools/timed models $(MAKE) --no-print-directory models
	@tools/timed block $(MAKE) --no-print-directory block
	@tools/timed pytest $(MAKE) --no-print-directory pytest
	@tools/timed signoff signoff run $(CONFIG)

clean:
	rm -rf build
