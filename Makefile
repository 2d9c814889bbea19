CORNER ?= tt
CODE ?= 7
CSENS ?= 100f
CONFIG := signoff/tultank.toml
VENV := build/venv

# The benches' post-processing runs python3 from the project's own environment.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: tran bank sense startup step78 drift test pytest signoff cases venv

# PYTHON ENVIRONMENT
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# DESIGN RUNS
tran: venv
	signoff sim $(CONFIG) tran --corner $(CORNER) --at code=$(CODE) --at csens=$(CSENS)

bank: venv
	signoff sim $(CONFIG) bank --corner $(CORNER)

sense startup drift: venv
	signoff sim $(CONFIG) $@ --corner $(CORNER)

step78: venv
	signoff sim $(CONFIG) step78 --corner tt

# TESTS
cases: venv
	cd tests/cases && python3 make_cases.py

pytest: venv
	python3 -m pytest -q tests

signoff: venv
	signoff run $(CONFIG); status=$$?; echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff
