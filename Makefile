# upmix build and checks

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test check crossings clean

all: check

# the whole mixer at typical
sim:
	$(SIGNOFF) sim signoff/upmix.toml conversion --corner tt

test:
	tclsh tests/all.tcl

check: test
	@status=0; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

# each block's shortest bench at every crossing of bench/crossings.toml, outside CI
crossings:
	SIGNOFF=$(SIGNOFF) tclsh scripts/crossings.tcl run

clean:
	rm -rf build
