CORNER ?= tt
CODE ?= 7
CSENS ?= 100f
CONFIG := signoff/tultank.toml
VENV := build/venv

# The benches' post-processing runs python3 from the project's own environment.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: tran bank sense startup step78 drift crossings test pytest signoff cases venv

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

# CROSSINGS OF THE RATED RANGES
# Not part of the CI run; make -j4 crossings, then read build/signoff/crossings/*/spec.
CROSSINGS := ss_hot_low_supply ss_cold_high_supply ff_hot_low_supply ff_cold_high_supply \
	tt_high_supply_high_iref ss_high_supply_high_iref ff_high_supply_high_iref ss_passives_best ff_passives_worst

crossings: $(addprefix crossing-,$(CROSSINGS))

crossing-%: venv
	signoff sim benches/crossings.toml crossing --corner $* --out build/signoff/crossings/$*

# TESTS
cases: venv
	cd tests/cases && python3 make_cases.py

pytest: venv
	python3 -m pytest -q tests

signoff: venv
	signoff run $(CONFIG); status=$$?; echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff
