# ifvtlut: LUTs, solver, Liberty, gates and sign-off
#
#   make        the main job: LUTs and the 30-corner grid library
#   make test   the CI job: the CI sample, unit tests, gates and signoff

# Run every module as python -m from this folder, so that a copy of the
# project (signoff's fault runs) imports its own sources
PYTHON := build/venv/bin/python
SIGNOFF ?= signoff
export TMPDIR := /tmp

# Print each stage's wall time; keep the stage's exit status
define timed
	@start=$$(date +%s); echo "== stage $(1)"; \
	$(2); status=$$?; \
	echo "== stage $(1): $$(( $$(date +%s) - start )) s (exit $$status)"; exit $$status
endef

SOURCES := $(wildcard ifvtlut/*.py ifvtlut/decks/*.sp) cells/ifvt_inv_1.spice cells/ifvt_inv_4.spice

.PHONY: all grid venv lut ci-lib kit-lib liberty-samples unit judge paths yosys \
	signoff-validate signoff-ci signoff-kit signoff-report signoff-grid pending test clean

all: grid

# Install the packages that pyproject.toml names, not the project itself
venv: build/venv/.installed
build/venv/.installed: pyproject.toml
	$(call timed,venv,python3 -m venv build/venv && build/venv/bin/pip install -q \
		$$(python3 -c "import tomllib; print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))"))
	@touch $@

# Sweep every device LUT the cells need (cached by deck, includes and ngspice version)
lut: build/lut/.built
build/lut/.built: build/venv/.installed $(SOURCES)
	$(call timed,lut,$(PYTHON) -m ifvtlut.lut)
	@touch $@

grid: lut
	$(call timed,grid,$(PYTHON) -m ifvtlut.tables grid)

ci-lib: lut
	$(call timed,ci-lib,$(PYTHON) -m ifvtlut.tables ci)

kit-lib: lut
	$(call timed,kit-lib,$(PYTHON) -m ifvtlut.cellgen --kit build/kit/cells && $(PYTHON) -m ifvtlut.tables kit)

# Refresh the two committed Liberty samples from the build
liberty-samples:
	cp build/lib/tt_025C_1v00.lib liberty/tt_025C_1v00.lib
	cp build/lib/tt_n40C_0v50.lib liberty/tt_n40C_0v50.lib

unit: venv
	$(call timed,unit,$(PYTHON) -m pytest -q -s tests)

judge: lut
	$(call timed,judge,$(PYTHON) -m ifvtlut.judge)

paths: ci-lib
	$(call timed,paths,$(PYTHON) -m ifvtlut.paths)

yosys: ci-lib
	$(call timed,yosys,$(PYTHON) -m ifvtlut.paths yosys)

# Check that the grid configuration reads; its first whole run comes with all six cells
signoff-validate:
	$(call timed,signoff-validate,$(SIGNOFF) validate signoff/ifvt.toml && $(SIGNOFF) validate signoff/ci.toml && $(SIGNOFF) validate signoff/kit.toml)

signoff-ci:
	$(call timed,signoff-ci,$(SIGNOFF) run signoff/ci.toml)

signoff-kit:
	$(call timed,signoff-kit,$(SIGNOFF) run signoff/kit.toml)

signoff-report:
	$(PYTHON) -m ifvtlut.report ci kit

signoff-grid: grid
	$(call timed,signoff-grid,$(SIGNOFF) run signoff/ifvt.toml)

pending:
	@echo "== signoff/pending: every unmet figure and every part not built yet"
	@cat signoff/pending

test: venv signoff-validate lut ci-lib kit-lib unit judge paths yosys signoff-ci signoff-kit signoff-report pending

clean:
	rm -rf build/lib build/kit build/tables build/runs build/signoff
