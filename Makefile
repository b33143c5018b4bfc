# Wuqrit characterisation and sign-off

VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
WUQRIT := python3 -m wuqrit
TABLE := models/extracted/qcrit_tables.csv
REBUILT := build/rebuilt/$(TABLE)
INSTALLED := $(VENV)/installed
STAMP = @echo "== $@ $$(date +%T)"

.PHONY: all install extract tables rebuilt test unit signoff pending clean

all: tables

install: $(INSTALLED)

$(INSTALLED): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

extract: $(INSTALLED)
	$(STAMP)
	$(WUQRIT) extract

tables: extract
	$(WUQRIT) tables --view extracted --drivers nor3_1 inv_8 --corners tt tt_1y tt_10y --into $(TABLE)

# Write the nor3_1 rows at tt and tt_10y again into a copy of the committed table
rebuilt: extract
	$(STAMP)
	mkdir -p $(dir $(REBUILT))
	cp $(TABLE) $(REBUILT)
	$(WUQRIT) tables --view extracted --drivers nor3_1 --corners tt tt_10y --into $(REBUILT) --runs build/rebuilt/runs

unit: $(INSTALLED)
	$(STAMP)
	python3 -m pytest -q

signoff: $(INSTALLED)
	$(STAMP)
	signoff run signoff/wuqrit.toml

pending:
	$(STAMP)
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit rebuilt signoff pending

clean:
	rm -rf build
