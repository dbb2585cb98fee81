# ifvtlut: LUTs, solver, Liberty, gates and sign-off
#
#   make        the main job: LUTs, the 30-corner grid library and the temperature study
#   make test   the CI job: the CI sample, unit tests, gates and signoff

# Run every module as python -m from this folder, so that a copy of the
# project (signoff's fault runs) imports its own sources
PYTHON := build/venv/bin/python
SIGNOFF ?= signoff
export TMPDIR := /tmp

# Use bash, whose PIPESTATUS the unit stage reads
SHELL := /bin/bash

# Print each stage's wall time; keep the stage's exit status
define timed
	@start=$$(date +%s); echo "== stage $(1)"; \
	$(2); status=$$?; \
	echo "== stage $(1): $$(( $$(date +%s) - start )) s (exit $$status)"; exit $$status
endef

SOURCES := $(wildcard ifvtlut/*.py ifvtlut/decks/*.sp ifvtlut/data/*.csv cells/*.spice)

.PHONY: all grid venv lut lut-kit-own lut-laws fits fits-all inversion monotonic monotonic-ci \
	temperature scaling plots plots-ci paths-all ci-lib kit-lib libs kit-own-lib kit-own merge liberty-samples \
	unit judge paths yosys signoff-validate signoff-ci signoff-kit signoffs signoff-report signoff-grid \
	kit-report performance pending test clean

all: grid temperature scaling plots

# Install the packages that pyproject.toml names, not the project itself
venv: build/venv/.installed
build/venv/.installed: pyproject.toml
	$(call timed,venv,python3 -m venv build/venv && build/venv/bin/pip install -q \
		$$(python3 -c "import tomllib; print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))"))
	@touch $@

# Sweep the LUTs of the own cells (tt) and of hd's own cells (kit corners);
# ngspice's output is cached by deck, includes, init and ngspice version
lut: build/lut/.built
build/lut/.built: build/venv/.installed $(SOURCES)
	$(call timed,lut,$(PYTHON) -m ifvtlut.lut own kit)
	@touch $@

# Sweep the LUTs of the own cells at the kit corners (outside CI)
lut-kit-own: build/lut/.built-kit-own
build/lut/.built-kit-own: build/lut/.built
	$(call timed,lut-kit-own,$(PYTHON) -m ifvtlut.lut kit-own)
	@touch $@

# Sweep the lvt pair and hd's hvt pull-up at the seven tt temperatures for
# the temperature laws (outside CI)
lut-laws: build/lut/.built-laws
build/lut/.built-laws: build/lut/.built
	$(call timed,lut-laws,$(PYTHON) -m ifvtlut.lut lvt hvt)
	@touch $@

# Merge each corner library from its per-cell files. A corner whose cells
# all missed has no per-cell file and no library. The sub-make after each
# tables run sees the files that run wrote.
merged = $(patsubst %/,%.lib,$(sort $(dir $(wildcard $(1)/lib/*/*.lib))))
LIB_ROOT ?= build

# Write one rule per root, since a pattern rule with several targets would
# claim that one run makes them all
.SECONDEXPANSION:
build/lib/%.lib: $$(wildcard build/lib/$$*/*.lib)
	$(PYTHON) -m ifvtlut.liberty merge $@ $* $^
build/kit/lib/%.lib: $$(wildcard build/kit/lib/$$*/*.lib)
	$(PYTHON) -m ifvtlut.liberty merge $@ $* $^
build/kit_own/lib/%.lib: $$(wildcard build/kit_own/lib/$$*/*.lib)
	$(PYTHON) -m ifvtlut.liberty merge $@ $* $^

merge: $(call merged,$(LIB_ROOT))

grid: lut
	$(call timed,grid,$(PYTHON) -m ifvtlut.tables grid && $(MAKE) -s --no-print-directory merge)

ci-lib: lut
	$(call timed,ci-lib,$(PYTHON) -m ifvtlut.tables ci && $(MAKE) -s --no-print-directory merge)

kit-lib: lut
	$(call timed,kit-lib,$(PYTHON) -m ifvtlut.cellgen --hd build/kit/cells && $(PYTHON) -m ifvtlut.tables kit \
		&& $(MAKE) -s --no-print-directory merge LIB_ROOT=build/kit)

# Build the CI corners and the kit corners in one pool, so that no worker
# idles while the other finishes the last corner of a set
libs: lut
	$(call timed,libs,$(PYTHON) -m ifvtlut.cellgen --hd build/kit/cells && $(PYTHON) -m ifvtlut.tables ci kit \
		&& $(MAKE) -s --no-print-directory merge && $(MAKE) -s --no-print-directory merge LIB_ROOT=build/kit)

# The own cells under hd names at the kit corners, and signoff's reference
# check on them: their offset from the kit, reported and not gated
kit-own-lib: lut-kit-own
	$(call timed,kit-own-lib,$(PYTHON) -m ifvtlut.cellgen --renamed build/kit_own/cells \
		&& $(PYTHON) -m ifvtlut.tables kit-own && $(MAKE) -s --no-print-directory merge LIB_ROOT=build/kit_own)

kit-own: kit-own-lib
	$(call timed,signoff-kit-own,$(SIGNOFF) run signoff/kit_own.toml --only reference)

# Refresh the two committed Liberty samples from the build
liberty-samples:
	cp build/lib/tt_025C_1v00.lib liberty/tt_025C_1v00.lib
	cp build/lib/tt_n40C_1v80.lib liberty/tt_n40C_1v80.lib

# Run the two slowest test files beside the rest, one pytest a core, and
# prefix each line with its group
SLOW_TESTS := tests/test_grid_point.py tests/test_figures.py
unit: venv
	$(call timed,unit,( $(PYTHON) -m pytest -q -s $(SLOW_TESTS) 2>&1 | sed -u 's/^/[slow] /'; \
		exit $${PIPESTATUS[0]} ) & slow=$$!; \
		$(PYTHON) -m pytest -q -s $(addprefix --ignore=,$(SLOW_TESTS)) tests 2>&1 | sed -u 's/^/[rest] /'; \
		rest=$${PIPESTATUS[0]}; wait $$slow; slow=$$?; test $$rest -eq 0 -a $$slow -eq 0)

judge: lut
	$(call timed,judge,$(PYTHON) -m ifvtlut.judge)

# Temperature laws of the devices CI sweeps, inversion voltages of every arc
# and the monotonicity scan at the reference point (CI), and the laws of
# every device and the scan at four points (outside CI)
fits: lut
	$(call timed,fits,$(PYTHON) -m ifvtlut.fit ci)

fits-all: lut-laws
	$(call timed,fits-all,$(PYTHON) -m ifvtlut.fit all)

inversion: lut
	$(call timed,inversion,$(PYTHON) -m ifvtlut.inversion)

monotonic-ci: lut
	$(call timed,monotonic-ci,$(PYTHON) -m ifvtlut.monotonic ci)

monotonic: lut
	$(call timed,monotonic,$(PYTHON) -m ifvtlut.monotonic)

temperature: fits-all inversion monotonic

# Scale delay and slew between the grid corners as a timer does and set the
# result against ngspice at the unseen points and a second draw (outside CI)
scaling: grid judge
	$(call timed,scaling,$(PYTHON) -m ifvtlut.scaling)

# Draw a histogram of each error population that CI produces (after the
# sign-offs), or of every population (outside CI)
plots-ci:
	$(call timed,plots,$(PYTHON) -m ifvtlut.plots ci)

plots: scaling
	$(call timed,plots-all,$(PYTHON) -m ifvtlut.plots all)

# Map the adder to the CI corner libraries that ci-lib or libs built, then
# time its worst paths; paths reads the netlists that yosys wrote
paths: venv
	$(call timed,paths,$(PYTHON) -m ifvtlut.paths)

# Time the sixteen-bit adder at every CI corner too (outside CI); its decks'
# times are the source of settings.PATH_ADDER16_LEFT
paths-all: venv
	$(call timed,paths-all,$(PYTHON) -m ifvtlut.synth && $(PYTHON) -m ifvtlut.paths --adder16-everywhere)

yosys: venv
	$(call timed,yosys,$(PYTHON) -m ifvtlut.synth)

# Check that every configuration reads, the ones that run outside CI too
signoff-validate:
	$(call timed,signoff-validate,for name in ifvt ci kit kit_own; do $(SIGNOFF) validate signoff/$$name.toml || exit 1; done)

signoff-ci:
	$(call timed,signoff-ci,$(SIGNOFF) run signoff/ci.toml)

signoff-kit:
	$(call timed,signoff-kit,$(SIGNOFF) run signoff/kit.toml)

signoff-report:
	$(PYTHON) -m ifvtlut.report ci kit

signoff-grid: grid
	$(call timed,signoff-grid,$(SIGNOFF) run signoff/ifvt.toml)

# Time the solver against ngspice on the table points of two corners, one
# core each (outside CI); prefix taskset -c N to choose the core
performance: lut
	$(call timed,performance,$(PYTHON) -m ifvtlut.performance)

# Kit medians per corner, cell and table of hd's netlists and the own cells
kit-report:
	$(PYTHON) -m ifvtlut.report kit-medians

pending:
	@echo "== signoff/pending: every unmet figure and every part not built yet"
	@cat signoff/pending

# Run the two CI sign-offs side by side: each leaves a core idle for part
# of its run (the reference medians, the liberty and logic checks)
signoffs:
	@$(MAKE) -j2 --no-print-directory --output-sync=target signoff-ci signoff-kit

test: venv signoff-validate lut libs unit judge fits inversion monotonic-ci yosys paths signoffs plots-ci \
	signoff-report pending

clean:
	rm -rf build/lib build/kit build/kit_own build/tables build/runs build/signoff
