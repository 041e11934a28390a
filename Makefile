# avlatch: build the library's views, test them, and run sign-off.
#   make                      drawn views of every cell, installed under views/ (the main job)
#   make test                 rebuild under build/, pytest, Icarus (when present), signoff run
# Working targets (DR-12):
#   make drawn CELLS="av_c2_1"     remake one cell's drawn views under build/ (under 2 minutes)
#   make views CELLS="av_c2_1"     the same, then copy them into views/ for commit
#   make pytest                    the unit tests only
#   make signoff ONLY=drc,lvs,lef  signoff run on some groups or checks

PYTHON   ?= python3
VENV     := .venv
PY       := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CELLS    ?= $(shell $(PYTHON) -c 'import sys; sys.path.insert(0, "."); from avlatch.catalog import all_cells; print(*all_cells())')
CONFIG   := signoff/avlatch.toml
VIEWDIRS := cdl mag lef verilog

.PHONY: all venv drawn views pytest signoff test clean

all: views

venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# drawn stage: catalog -> CDL -> layout on the recorded path -> GDS -> .mag, LEF, Verilog (build/)
drawn: venv
	@for c in $(CELLS); do \
	  $(PY) -m avlatch build $${c%_*} --drive $${c##*_} || exit 1; \
	done

# install the built views of CELLS under views/ (committed, each with its generator named)
views: drawn
	@for c in $(CELLS); do for v in $(VIEWDIRS); do \
	  mkdir -p views/$$v; cp build/$$v/$$c.* views/$$v/; \
	done; done

pytest: venv
	$(PY) -m pytest -q

signoff: venv
	signoff run $(CONFIG) $(if $(ONLY),--only $(ONLY))

test: venv
	@tools/timed drawn $(MAKE) --no-print-directory drawn
	@tools/timed pytest $(MAKE) --no-print-directory pytest
	@tools/timed signoff signoff run $(CONFIG)

clean:
	rm -rf build
