# Wuqrit characterisation and sign-off

VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
WUQRIT := python3 -m wuqrit
TABLE := models/extracted/qcrit_tables.csv
REBUILT := build/rebuilt/$(TABLE)

.PHONY: all extract tables rebuilt test unit signoff pending clean

all: tables

$(VENV)/bin/python3: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

extract: $(VENV)/bin/python3
	$(WUQRIT) extract

tables: extract
	$(WUQRIT) tables --view extracted --drivers nor3_1 inv_8 --corners tt tt_1y tt_10y --into $(TABLE)

# Write the nor3_1 rows at tt and tt_10y again into a copy of the committed table
rebuilt: extract
	mkdir -p $(dir $(REBUILT))
	cp $(TABLE) $(REBUILT)
	$(WUQRIT) tables --view extracted --drivers nor3_1 --corners tt tt_10y --into $(REBUILT) --runs build/rebuilt/runs

unit: $(VENV)/bin/python3
	python3 -m pytest -q

signoff: $(VENV)/bin/python3
	signoff run signoff/wuqrit.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit rebuilt signoff pending

clean:
	rm -rf build
