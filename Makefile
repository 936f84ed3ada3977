CONFIG := signoff/capspyk.toml
PYTHON ?= python3

.PHONY: check test signoff pending typical budget crossings layout

check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

typical:
	signoff sim $(CONFIG) function --corner tt -j 1

budget:
	$(PYTHON) -m capspyk.budget

crossings:
	$(PYTHON) -m capspyk.crossings

layout:
	$(PYTHON_EXE) layout/capspyk.py
