# upmix build and checks

SIGNOFF ?= signoff
MAGIC ?= magic
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUT := build/layout/upmix_core.gds

DATASHEET_RUN ?= local sign-off run in build/signoff
DATASHEET_UPMIX ?= build/signoff/upmix
DATASHEET_CORE ?= build/signoff/core
PLOTS := plots/conversion_gain.gp plots/s11.gp

.PHONY: all sim test layout layout-png check crossings datasheet datasheet-plots datasheet-tables clean

all: check

# the whole mixer at typical
sim:
	$(SIGNOFF) sim signoff/upmix.toml conversion --corner tt

test:
	tclsh tests/all.tcl

# Magic does not fail on a script error, so the old GDS goes first and a missing one fails.
layout:
	mkdir -p build/layout
	rm -f $(LAYOUT)
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/upmix_core.tcl </dev/null >build/layout.log 2>&1 || true
	@test -s $(LAYOUT) || { tail -n 20 build/layout.log; echo "layout: $(LAYOUT) was not written"; exit 1; }

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT) doc/upmix_core_layout.png

check: test layout
	@status=0; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

# each block's shortest bench at every crossing of bench/crossings.toml, outside CI
crossings:
	SIGNOFF=$(SIGNOFF) tclsh scripts/crossings.tcl run

# curves at tt and ss_hot, their plots and the tables of a sign-off run, outside CI
datasheet: layout
	$(SIGNOFF) sim bench/datasheet.toml curves --corner tt
	$(SIGNOFF) sim bench/datasheet.toml curves --corner ss_hot
	$(MAKE) datasheet-plots datasheet-tables

datasheet-plots:
	@command -v gnuplot >/dev/null || { \
		echo "datasheet: installing gnuplot-nox"; \
		export DEBIAN_FRONTEND=noninteractive; \
		apt-get update -q && apt-get install -y -q gnuplot-nox; \
	} || { echo "datasheet: gnuplot is missing and gnuplot-nox could not be installed"; exit 1; }
	@command -v gnuplot >/dev/null || { echo "datasheet: gnuplot is still not on PATH"; exit 1; }
	for plot in $(PLOTS); do gnuplot $$plot || exit 1; done

datasheet-tables:
	tclsh scripts/datasheet.tcl "$(DATASHEET_RUN)" $(DATASHEET_UPMIX) $(DATASHEET_CORE)

clean:
	rm -rf build
