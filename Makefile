CORNER ?= tt
CODE ?= 7
CSENS ?= 100f
CONFIG := signoff/tultank.toml
PYTHON ?= python3

.PHONY: tran bank sense startup step78 drift test pytest signoff cases

# DESIGN RUNS
tran:
	signoff sim $(CONFIG) tran --corner $(CORNER) --at code=$(CODE) --at csens=$(CSENS)

bank:
	signoff sim $(CONFIG) bank --corner $(CORNER)

sense startup drift:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

step78:
	signoff sim $(CONFIG) step78 --corner tt

# TESTS
cases:
	cd tests/cases && $(PYTHON) make_cases.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG); status=$$?; echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff
