# Wuqrit characterisation and sign-off

VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
WUQRIT := python3 -m wuqrit
TABLE := models/extracted/qcrit_tables.csv
REBUILT := build/rebuilt/$(TABLE)
INSTALLED := $(VENV)/installed
STAMP = @echo "== $@ $$(date +%T)"

# The main job reads only committed files; every target that reads the kit needs PDK_ROOT
KIT_GOALS := characterise extract library drivers model liberty held-out rebuilt test unit signoff
ifeq ($(PDK_ROOT),)
ifneq ($(filter $(KIT_GOALS) build/% models/% liberty/%,$(MAKECMDGOALS)),)
$(error PDK_ROOT is not set: point it at the folder that holds sky130A, which `make $(MAKECMDGOALS)` reads)
endif
endif
KIT := $(PDK_ROOT)/sky130A
LIBRARY := $(KIT)/libs.ref/sky130_fd_sc_hd

# Inputs of each step, so that make redoes only what they change
CELLS := nor3_1 nand4_2 o22ai_1 mux2i_2 xnor2_1 inv_1 inv_2 inv_4 inv_8 nand2_1 nor2_1 buf_4
NETLISTS := $(CELLS:%=build/netlists/extracted/sky130_fd_sc_hd__%.spice)
SOURCES := $(wildcard wuqrit/*.py)
DECKS := $(wildcard wuqrit/decks/*.sp)
KIT_LAYOUT := $(LIBRARY)/gds/sky130_fd_sc_hd.gds $(LIBRARY)/spice/sky130_fd_sc_hd.spice $(KIT)/libs.tech/magic/sky130A.magicrc
KIT_MODELS := $(KIT)/libs.tech/combined/sky130.lib.spice $(KIT)/libs.tech/combined/spinit
LIBRARY_DONE := build/done/library
DRIVERS := $(foreach view,extracted plain,$(foreach file,drivers pins thresholds areas,models/$(view)/$(file).csv))
MODELS := models/extracted/qcrit_model.json models/plain/qcrit_model.json
HELD_OUT_TABLES := models/extracted/held_out_tables.csv models/plain/held_out_tables.csv
CORNERS := tt tt_1y tt_10y
LIBERTY_EXTRACTED := $(CORNERS:%=liberty/extracted/wuqrit_extracted_%.lib)
LIBERTY_PLAIN := $(CORNERS:%=liberty/plain/wuqrit_plain_%.lib)

DESIGNS := b02 alu
DESIGN_TARGETS := $(DESIGNS:%=design-%)

.PHONY: all characterise install extract library drivers model liberty held-out rebuilt test unit signoff pending clean designs reports $(DESIGN_TARGETS)

# The per-net reports of the bundled designs, from the committed models, Liberty and SPEF
all: reports

reports: | $(INSTALLED)
	$(STAMP)
	for design in $(DESIGNS); do $(WUQRIT) nets $$design || exit 1; done

# The whole characterisation of the library
characterise: library drivers model liberty

install: $(INSTALLED)

$(INSTALLED): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

extract: $(NETLISTS)

$(NETLISTS) &: wuqrit/tcl/extract.tcl wuqrit/extract.py wuqrit/kit.py $(KIT_LAYOUT) | $(INSTALLED)
	$(STAMP)
	$(WUQRIT) extract

# Every driver into inv_1 A, and the fit's drivers into the other fan-out pins, in both views
library: $(LIBRARY_DONE)

$(LIBRARY_DONE): $(NETLISTS) $(DECKS) $(SOURCES) $(KIT_MODELS) | $(INSTALLED)
	$(STAMP)
	$(WUQRIT) library
	mkdir -p $(dir $@)
	touch $@

# Strength and critical area of every holding state, every input pin's capacitance and threshold, and
# each cell's transistor area, both views
drivers: $(DRIVERS)

$(DRIVERS) &: $(NETLISTS) $(DECKS) $(SOURCES) $(KIT_MODELS) | $(INSTALLED)
	$(STAMP)
	$(WUQRIT) drivers

# The shared model of each view, fitted to every point that models/held_out.csv does not hold out, with
# the range of its inputs over those points and the held-out ones
model: $(MODELS)

$(MODELS) &: $(LIBRARY_DONE) $(DRIVERS) $(HELD_OUT_TABLES) models/held_out.csv $(SOURCES) | $(INSTALLED)
	$(STAMP)
	$(WUQRIT) fit

# The Liberty of each view at every corner
liberty: $(LIBERTY_EXTRACTED) $(LIBERTY_PLAIN)

$(LIBERTY_EXTRACTED) &: $(NETLISTS) $(DECKS) $(SOURCES) $(KIT_MODELS) | $(INSTALLED)
	$(STAMP)
	$(WUQRIT) liberty --view extracted

$(LIBERTY_PLAIN) &: $(DECKS) $(SOURCES) $(KIT_MODELS) $(LIBRARY)/spice/sky130_fd_sc_hd.spice | $(INSTALLED)
	$(STAMP)
	$(WUQRIT) liberty --view plain

# Direct searches at the held-out loads, which no fit reads
held-out: $(HELD_OUT_TABLES)

$(HELD_OUT_TABLES) &: $(NETLISTS) $(DECKS) $(SOURCES) $(KIT_MODELS) models/held_out.csv | $(INSTALLED)
	$(STAMP)
	$(WUQRIT) held-out

# Write the nor3_1 rows at tt and tt_10y again into a copy of the committed table
rebuilt: $(NETLISTS)
	$(STAMP)
	mkdir -p $(dir $(REBUILT))
	cp $(TABLE) $(REBUILT)
	$(WUQRIT) tables --view extracted --drivers nor3_1 --corners tt tt_10y --into $(REBUILT) --runs build/rebuilt/runs

# Map each bundled design onto the fresh extracted Liberty, then place and route it with its SPEF
designs: $(DESIGN_TARGETS)

$(DESIGN_TARGETS): design-%: | $(INSTALLED)
	$(STAMP)
	$(WUQRIT) map $*
	$(WUQRIT) route $*

unit: $(INSTALLED)
	$(STAMP)
	python3 -m pytest -q

# Run both configurations, and fail when either fails
signoff: export WUQRIT_KEPT := $(CURDIR)/build/kept_searches
signoff: $(INSTALLED)
	$(STAMP)
	status=0; \
	signoff run signoff/wuqrit.toml || status=1; \
	signoff run signoff/wuqrit_plain.toml || status=1; \
	exit $$status

pending:
	$(STAMP)
	@echo "signoff/pending:"
	@cat signoff/pending

# The rebuilt rows come first, since signoff compares them; the unit tests run on one core, so they go
# beside signoff, each target's output printed whole when it ends
test: | $(INSTALLED)
	$(MAKE) rebuilt
	$(MAKE) -j2 --output-sync=target unit signoff
	$(MAKE) pending

clean:
	rm -rf build
