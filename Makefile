CONFIG := signoff/capspyk.toml
LAYOUT_CONFIG := signoff/capspyk_layout.toml
BLOCKS_CONFIG := signoff/capspyk_blocks.toml
GDS := build/layout/capspyk.gds
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: check test signoff pending typical mismatch-schematic budget crossings model-records plots layout layout-rules

check: test layout layout-rules signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(LAYOUT_CONFIG)
	signoff run $(BLOCKS_CONFIG)
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

typical: layout
	signoff sim $(CONFIG) function --corner tt -j 1

mismatch-schematic:
	signoff sim $(CONFIG) mismatch restart --schematic --out build/signoff/schematic

budget:
	$(PYTHON) -m capspyk.budget

crossings:
	$(PYTHON) -m capspyk.crossings

model-records: layout
	$(PYTHON) -m capspyk.records

plots:
	$(PYTHON) -m capspyk.plots

layout:
	$(PYTHON_EXE) layout/capspyk.py

layout-rules: layout
	$(PYTHON) -m capspyk.layout_rules $(GDS) --cell capspyk
