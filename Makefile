# upmix build and checks

SIGNOFF ?= signoff
MAGIC ?= magic
OPENVAF ?= openvaf
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC_RUN = $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# A parent cell reads its children's GDS, so the parents are drawn last.
PARENTS := upmix_iqcore upmix_iqdivcore
CELLS := $(sort $(basename $(notdir $(wildcard layout/upmix_*.tcl))))
DRAWN := $(filter-out $(PARENTS),$(CELLS)) $(filter $(PARENTS),$(CELLS))
LAYOUT := $(DRAWN:%=build/layout/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)
MODEL := build/model/upmix.osdi

DATASHEET_RUN ?= local sign-off run in build/signoff
DATASHEET_UPMIX ?= build/signoff/upmix
DATASHEET_CORE ?= build/signoff/core
DATASHEET_IQ ?= build/signoff/upmix_iq
DATASHEET_IQDIV ?= build/signoff/upmix_iqdiv
IQ_SEEDS ?= 40
PLOTS := plots/conversion_gain.gp plots/s11.gp plots/model_twotone.gp plots/model_im3.gp
IQ_CURVES_RUN ?= build/signoff/iq_curves
IQ_CURVES_TABLES = $(IQ_CURVES_RUN)/spec/iq_curves/tt

.PHONY: all sim test layout merged layout-png model check linearity crossings datasheet datasheet-plots datasheet-tables datasheet-iq-tables datasheet-iqdiv-tables iq-seeds plot-tool iq-curves iq-curves-plot clean
.PHONY: crossings-iqdiv lodiv-sensitivity lodiv-sensitivity-record iqdiv-seeds iqdiv-duty iqdiv-duty-record

all: check

# the whole mixer at typical, with the layouts and the model that signoff/upmix.toml names
sim: layout model
	$(SIGNOFF) sim signoff/upmix.toml conversion --corner tt

test:
	tclsh tests/all.tcl

# every drawn cell, one Magic script each, with its LEF abstract
# Magic does not fail on a script error, so the old GDS and LEF go first and a missing one fails.
layout:
	mkdir -p build/layout build/lef
	@for cell in $(DRAWN); do \
		echo "layout: $$cell"; \
		rm -f build/layout/$$cell.gds build/lef/$$cell.lef; \
		$(MAGIC_RUN) layout/$$cell.tcl </dev/null >build/layout/$$cell.log 2>&1; \
		test -s build/layout/$$cell.gds || { tail -n 20 build/layout/$$cell.log; echo "layout: build/layout/$$cell.gds was not written"; exit 1; }; \
		test -s build/lef/$$cell.lef || { tail -n 20 build/layout/$$cell.log; echo "layout: build/lef/$$cell.lef was not written"; exit 1; }; \
	done
	$(MAKE) merged

# the extractions that the whole-circuit rows simulate, each device's fingers merged into one
merged:
	rm -rf build/merged
	@for cell in $(DRAWN); do \
		echo "merged: $$cell"; \
		CELL=$$cell $(MAGIC_RUN) layout/extract.tcl </dev/null >build/layout/$$cell.extract.log 2>&1; \
		test -s build/merged/$$cell.fingers.spice || { tail -n 20 build/layout/$$cell.extract.log; echo "merged: Magic wrote no extraction of $$cell"; exit 1; }; \
		tclsh scripts/merge_fingers.tcl spice/$$cell.spice build/merged/$$cell.fingers.spice build/merged/$$cell.spice || exit 1; \
	done

# the behavioural model that signoff/upmix.toml loads into every simulation
model:
	mkdir -p build/model
	rm -f $(MODEL)
	$(OPENVAF) model/upmix.va -o $(MODEL)
	@test -s $(MODEL) || { echo "model: $(MODEL) was not written"; exit 1; }

layout-png: layout
	@for cell in $(DRAWN); do \
		$(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

check: test layout model
	@status=0; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

# transistor and model two-tone at tt and both slow corners, outside CI, recorded in doc/linearity.rst
LINEARITY_CORNERS := tt,ss_cold,ss_hot
linearity: layout model
	$(SIGNOFF) sim bench/linearity.toml twotone --corner $(LINEARITY_CORNERS) -j 2 --out build/signoff/linearity
	$(SIGNOFF) sim signoff/upmix.toml model --corner $(LINEARITY_CORNERS) -j 2 --out build/signoff/linearity-model
	tclsh scripts/linearity.tcl build/signoff/linearity/spec/twotone build/signoff/linearity-model/spec/model doc/linearity.rst $(LINEARITY_CORNERS)

# every bench of bench/crossings.toml and bench/crossings_iq.toml at every crossing, and their seed rows, outside CI
crossings: layout
	SIGNOFF=$(SIGNOFF) tclsh scripts/crossings.tcl run

# the divider's benches and the pair's conversion on it at every crossing, outside CI, recorded in doc/crossings_iqdiv.rst
CROSSINGS_IQDIV_BENCHES := iqdivcore iqdiv_division iqdiv_division_late iqdiv_conversion
CROSSING_CORNERS := ss_cold_hv,ss_cold_lowrc,ss_hot_lowrc,ff_hot_lv,ff_hot_lv_highrc,ff_cold_highrc
crossings-iqdiv: layout
	@for bench in $(CROSSINGS_IQDIV_BENCHES); do \
		$(SIGNOFF) sim bench/crossings_iqdiv.toml $$bench --corner $(CROSSING_CORNERS) -j 4 --samples 0 \
			--out build/signoff/crossings-iqdiv-$$bench || exit 1; \
	done

# curves at tt and ss_hot, their plots and the tables of a sign-off run, outside CI
datasheet: layout model
	$(SIGNOFF) sim bench/datasheet.toml curves --corner tt
	$(SIGNOFF) sim bench/datasheet.toml curves --corner ss_hot
	$(SIGNOFF) sim bench/datasheet.toml model_sweep --corner tt
	$(MAKE) datasheet-plots datasheet-tables

datasheet-plots: plot-tool
	for plot in $(PLOTS); do gnuplot $$plot || exit 1; done

datasheet-tables:
	tclsh scripts/datasheet.tcl "$(DATASHEET_RUN)" $(DATASHEET_UPMIX) $(DATASHEET_CORE)

# the I/Q pair's tables of a sign-off run of signoff/upmix_iq.toml
datasheet-iq-tables:
	tclsh scripts/datasheet_iq.tcl "$(DATASHEET_RUN)" $(DATASHEET_IQ)

# the tables of the pair on its divider from a sign-off run of signoff/upmix_iqdiv.toml
datasheet-iqdiv-tables:
	tclsh scripts/datasheet_iq.tcl "$(DATASHEET_RUN)" $(DATASHEET_IQDIV) upmix_iqdiv

# the I/Q pair's image rejection and carrier leakage over 40 seeds at tt, outside CI
iq-seeds: layout
	$(SIGNOFF) sim signoff/upmix_iq.toml iq_conversion --corner tt --samples $(IQ_SEEDS) -j 4 --out build/signoff/iq-seeds
	tclsh scripts/iq_seeds.tcl "run of $$(git rev-parse --short HEAD), $(IQ_SEEDS) seeds at tt" build/signoff/iq-seeds doc/iq_seeds.rst

plot-tool:
	@command -v gnuplot >/dev/null || { \
		echo "gnuplot: installing gnuplot-nox"; \
		export DEBIAN_FRONTEND=noninteractive; \
		apt-get update -q && apt-get install -y -q gnuplot-nox; \
	} || { echo "gnuplot: gnuplot is missing and gnuplot-nox could not be installed"; exit 1; }
	@command -v gnuplot >/dev/null || { echo "gnuplot: gnuplot is still not on PATH"; exit 1; }

# the I/Q pair's image rejection at tt, its plot and its table in doc/iq_curves.rst, outside CI
iq-curves: layout
	$(SIGNOFF) sim bench/iq_datasheet.toml iq_curves --corner tt -j 1 --out $(IQ_CURVES_RUN)
	$(MAKE) iq-curves-plot

iq-curves-plot: plot-tool
	tclsh scripts/iq_curves.tcl rst $(IQ_CURVES_TABLES) doc/iq_curves.rst
	gnuplot -e 'folder = "$(IQ_CURVES_TABLES)"' plots/iq_image_rejection.gp

# Records of the pair on its LO divider, outside CI. RECORDS_NETLIST = --schematic simulates every cell
# from its schematic, and LODIV_FREQUENCIES (GHz) and LODIV_STEPS shorten the curve for a trial.
RECORDS := bench/iqdiv_records.toml
RECORDS_RUN ?= build/signoff
RECORDS_NETLIST ?=
LODIV_CORNERS := tt,ss_cold
COMMA := ,
LODIV_FREQUENCIES ?=
LODIV_STEPS ?=
IQDIV_CONFIG ?= signoff/upmix_iqdiv.toml
IQDIV_SEEDS ?= 40

# the divider's sensitivity curve at tt and ss_cold, doc/lodiv_sensitivity.rst and its figure
lodiv-sensitivity: layout
	LODIV_FREQUENCIES="$(LODIV_FREQUENCIES)" LODIV_STEPS="$(LODIV_STEPS)" \
		$(SIGNOFF) sim $(RECORDS) lodiv_sensitivity --corner $(LODIV_CORNERS) -j 2 $(RECORDS_NETLIST) --out $(RECORDS_RUN)/lodiv-sensitivity
	$(MAKE) lodiv-sensitivity-record

lodiv-sensitivity-record: plot-tool
	tclsh scripts/lodiv_sensitivity.tcl record $(RECORDS_RUN)/lodiv-sensitivity doc/lodiv_sensitivity.rst \
		$(RECORDS_RUN)/lodiv-sensitivity/lodiv_sensitivity.txt $(LODIV_CORNERS)
	gnuplot -e 'table = "$(RECORDS_RUN)/lodiv-sensitivity/lodiv_sensitivity.txt"; corners = "$(subst $(COMMA), ,$(LODIV_CORNERS))"' \
		plots/lodiv_sensitivity.gp

# the pair's image rejection and carrier leakage over 40 seeds at tt, doc/iqdiv_seeds.rst
iqdiv-seeds: layout
	$(SIGNOFF) sim $(IQDIV_CONFIG) iqdiv_conversion --corner tt --samples $(IQDIV_SEEDS) -j 2 $(RECORDS_NETLIST) --out $(RECORDS_RUN)/iqdiv-seeds
	tclsh scripts/seeds_record.tcl $(IQDIV_CONFIG) iqdiv_conversion $(RECORDS_RUN)/iqdiv-seeds doc/iqdiv_seeds.rst

# the pair's image rejection with LO2 at 49, 50 and 51 percent duty at tt, doc/iqdiv_duty.rst
iqdiv-duty: layout
	$(SIGNOFF) sim $(RECORDS) iqdiv_duty --corner tt -j 1 $(RECORDS_NETLIST) --out $(RECORDS_RUN)/iqdiv-duty
	$(MAKE) iqdiv-duty-record

iqdiv-duty-record:
	tclsh scripts/iqdiv_duty.tcl record $(RECORDS_RUN)/iqdiv-duty doc/iqdiv_duty.rst

clean:
	rm -rf build
