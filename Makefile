# avlatch: the cells, their views and characterisation, the routed array and sign-off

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
# the routed block, the array: OpenROAD-flow-scripts (FLOW_HOME) with flow/config.mk, one folder
# per version under build/array
FLOW_HOME ?= /opt/orfs/flow
ARRAY     := build/array
ORFS      := TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
             DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(ARRAY) NUM_CORES=$(JOBS)
RESULTS_OF = $(ARRAY)/results/sky130hd/ncl_array/$(1)
RUN_OF     = $(call RESULTS_OF,$(1)) $(ARRAY)/logs/sky130hd/ncl_array/$(1)

.PHONY: all venv drawn views generator routeraccess extract models install block array test pytest signoff study study-tree topologies clean

all: views routeraccess models install block array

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

# drawn views of CELLS into views/, which is also what a fault's build remakes
views: drawn
	@for c in $(CELLS); do for v in $(DRAWN); do \
	  mkdir -p views/$$v; cp build/$$v/$$c.$$v views/$$v/; \
	done; done
	cp build/cells.toml signoff/cells.toml

# every cell drawn by the search without its recorded placement, into reports/generator.md
generator: venv
	$(PY) -m avlatch generator $(CELLS) --out reports/generator.md --commit $$(git rev-parse --short HEAD) \
	  --jobs $(JOBS)

# OpenROAD's pin access on every pin of the cells just drawn
routeraccess: venv
	$(PY) -m avlatch routeraccess $(foreach c,$(ALL_CELLS),build/lef/$(c).lef) --dir build/routeraccess \
	  --jobs $(JOBS)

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

# one version of the array (av, or kit: the kit-only twin), from a clean folder: generator ->
# OpenROAD-flow-scripts -> routed odb, gds and netlist; then its figures
block-%: venv
	$(PY) -m avlatch array $(if $(filter kit,$*),--kit) --out $(ARRAY)/ncl_array_$*.v \
	  --floorplan $(ARRAY)/floorplan_$*.mk --lef build/lef
	rm -rf $(foreach d,results logs reports objects,$(ARRAY)/$(d)/sky130hd/ncl_array/$*)
	$(ORFS) FLOW_VARIANT=$*
	$(PY) -m avlatch blocksummary $(call RUN_OF,$*)

# the routed array of av cells (signoff's [routed]) and its Icarus bench on the routed netlist:
# the five configurations of tb/array, each with the Liberty's delays alone and with the pin delay
# draw of every seed of tb/delay_seeds; the routed netlist must draw every pin as the generator's
ROUTED := $(call RESULTS_OF,av)/6_final.v
block: block-av
	rm -rf $(ARRAY)/tb/routed
	$(PY) -m avlatch delays $(ROUTED) --seed 1 --same-as $(ARRAY)/ncl_array_av.v --forks array
	$(PY) -m avlatch arraybench $(ROUTED) --dir $(ARRAY)/tb/routed --jobs $(JOBS)

# the array's generator netlist and the same bench on it; the pipeline's netlist and its bench,
# its three configurations with the same draws
TB_CONFIG := --config tb/config.mem --config tb/config_invert.mem --config tb/config_park.mem
array: venv
	rm -rf $(ARRAY)/tb/structural build/pipeline && mkdir -p $(ARRAY) build/pipeline
	$(PY) -m avlatch array --out $(ARRAY)/ncl_array.v
	$(PY) -m avlatch arraybench $(ARRAY)/ncl_array.v --dir $(ARRAY)/tb/structural --jobs $(JOBS)
	$(PY) -m avlatch block --out build/pipeline/ncl_pipeline.v
	$(PY) -m avlatch blockbench build/pipeline/ncl_pipeline.v --dir build/pipeline/tb \
	  --jobs $(JOBS) $(TB_CONFIG)

# the study, not in CI: run when its figures change. The reports name the commit it started
# from, so a tree with uncommitted changes to tracked files is refused.
STUDY_COMMIT := $(shell git describe --always --dirty 2>/dev/null)
study-tree:
	@case "$(STUDY_COMMIT)" in ""|*-dirty) echo "make study: refused: the tree has uncommitted" \
	  "changes to tracked files ($(or $(STUDY_COMMIT),no git commit)); commit them first, so that the" \
	  "reports name a run that can be made again" >&2; exit 1;; esac

STUDY := $(ARRAY)/study
KIT_TT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
study: study-tree venv
	$(PY) -m avlatch compare $(ALL_CELLS) --out build/compare --jobs $(JOBS) \
	  --report reports/kit-comparison.md --commit $(STUDY_COMMIT)
	$(MAKE) --no-print-directory block-av block-kit
	rm -rf $(STUDY) && mkdir -p $(STUDY)
	$(MAKE) --no-print-directory -j4 study-utilisation-av study-utilisation-kit study-null-av \
	  study-null-kit
	$(PY) -m avlatch arraysta $(call RESULTS_OF,av) > $(STUDY)/sta_av.txt
	$(PY) -m avlatch arraysta $(call RESULTS_OF,kit) --lib $(KIT_TT) > $(STUDY)/sta_kit.txt
	$(PY) -m avlatch arrayreport --av $(call RUN_OF,av) --kit $(call RUN_OF,kit) --study $(STUDY) \
	  --out reports/array.md --commit $(STUDY_COMMIT)

# the utilisation searches share the cores; each NULL transient is one ngspice thread
study-utilisation-%: venv
	$(PY) -m avlatch utilisation $* --jobs $$(( ($(JOBS) + 1) / 2 )) > $(STUDY)/utilisation_$*.txt \
	  || { cat $(STUDY)/utilisation_$*.txt; exit 1; }
	cat $(STUDY)/utilisation_$*.txt

study-null-%: venv
	$(PY) -m avlatch nullstudy --gds $(call RESULTS_OF,$*)/6_final.gds --out $(STUDY)/null_$* > $(STUDY)/null_$*.txt \
	  || { cat $(STUDY)/null_$*.txt; exit 1; }
	cat $(STUDY)/null_$*.txt

# topology trials (reports/topologies.md): the chosen cells and each patch of reports/topologies/
# (CELL-TRIAL.patch) on a copy of the committed tree, compared with the kit before layout
TRIALS := $(basename $(notdir $(wildcard reports/topologies/*.patch)))
topologies: study-tree venv
	rm -rf build/topologies && mkdir -p build/topologies
	$(PY) -m avlatch compare --schematic av_cd2_1 av_th23_1 --out build/topologies/chosen \
	  --jobs $(JOBS) --commit $(STUDY_COMMIT) --report build/topologies/chosen.md
	@for t in $(TRIALS); do \
	  mkdir -p build/topologies/$$t/tree && git archive HEAD | tar -x -C build/topologies/$$t/tree && \
	  patch -s -p1 -d build/topologies/$$t/tree < reports/topologies/$$t.patch && \
	  (cd build/topologies/$$t/tree && PYTHONPATH=. $(CURDIR)/$(VENV)/bin/python -m avlatch compare \
	    --schematic $${t%%-*} --out ../compare --jobs $(JOBS) --commit "$(STUDY_COMMIT) with $$t.patch" \
	    --report ../$$t.md) || exit 1; \
	done

# the tests in parallel, one worker per core (a layout draw or an ngspice run each)
pytest: venv
	$(PY) -m pytest -q -n $(JOBS)

signoff: venv
	signoff run $(CONFIG) $(if $(ONLY),--only $(ONLY))

test: venv
	@tools/timed drawn $(MAKE) --no-print-directory drawn CELLS="$(ALL_CELLS)"
	@tools/timed routeraccess $(MAKE) --no-print-directory routeraccess
	@tools/timed models $(MAKE) --no-print-directory models
	@tools/timed block $(MAKE) --no-print-directory block
	@tools/timed array $(MAKE) --no-print-directory array
	@tools/timed pytest $(MAKE) --no-print-directory pytest
	@tools/timed signoff signoff run $(CONFIG)

clean:
	rm -rf build
