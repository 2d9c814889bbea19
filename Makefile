CORNER ?= tt
CODE ?= 7
SCODE ?= 0
TEST ?= 0
CSENS ?= 100f
CONFIG := signoff/tultank.toml
CORE := signoff/core.toml
GDS := build/layout/tultank_core.gds
EXTRACTED := build/layout/tultank_core.spice
VENV := build/venv

# The benches' post-processing runs python3 from the project's own environment.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: tran bank sense startup step78 drift loop testexit enable powerup crossings test pytest signoff cases venv layout gds rules picture testmode reset flow \
	model model-bench model-records test-table cosim codestep

# INPUT CHECKS
# A design run refuses a bad code, TEST level, sensor or corner while make reads this file,
# before anything is built or simulated.
DESIGN_RUNS := tran bank sense startup drift loop testexit enable powerup step78 model model-bench
ifneq ($(filter $(DESIGN_RUNS),$(MAKECMDGOALS)),)
INPUT_ERROR := $(shell python3 -m tultank.inputs --code='$(CODE)' --scode='$(SCODE)' --test='$(TEST)' \
	--csens='$(CSENS)' --corner='$(CORNER)' 2>&1)
ifneq ($(.SHELLSTATUS),0)
$(error $(or $(INPUT_ERROR),tultank.inputs failed with no message))
endif
endif

# PYTHON ENVIRONMENT
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# DESIGN RUNS
tran: venv layout
	signoff sim $(CONFIG) tran --corner $(CORNER) --at code=$(CODE) --at csens=$(CSENS) --at test=$(TEST) --at scode=$(SCODE)

bank: venv layout
	signoff sim $(CONFIG) bank --corner $(CORNER)

sense startup drift loop testexit enable powerup: venv layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

step78: venv layout
	signoff sim $(CONFIG) step78 --corner tt

# MODEL
# The model at one point, its sign-off bench at one corner, and its records and TEST-mode table,
# which CI does not run. Each runs its own cell benches and whole-circuit runs.
model: venv layout
	python3 -m tultank.model --code $(CODE) --csens $(CSENS) --corner $(CORNER)

model-bench: venv layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model_$(CORNER)

model-records: venv layout
	mkdir -p build/model
	python3 -m tultank.model --records > build/model/records.rst
	@echo "build/model/records.rst: copy its tables into doc/model.rst"

test-table: venv layout
	python3 -m tultank.model --test-table tultank/model_test_mode.json

# CROSSINGS OF THE RATED RANGES
# Not part of the CI run; make -j4 crossings, then read build/signoff/crossings/*/spec.
CROSSINGS := ss_hot_low_supply ss_cold_high_supply ff_hot_low_supply ff_cold_high_supply \
	tt_high_supply_high_iref ss_high_supply_high_iref ff_high_supply_high_iref ss_passives_best ff_passives_worst

crossings: $(addprefix crossing-,$(CROSSINGS))

crossing-%: venv layout
	signoff sim benches/crossings.toml crossing --corner $* --out build/signoff/crossings/$*

# CODE CHANGES
# Not part of the CI run; make -j6 codestep, then read build/signoff/codestep/*/spec. Each run is
# named CORNER-START-TARGET and lasts 1.5 us, of which the last 100 ns must hold within 0.1 LSB.
CODESTEPS := slow-7-8 slow-0-15 slow-15-0 fast-7-8 fast-0-15 fast-15-0

codestep: $(addprefix codestep-,$(CODESTEPS))

codestep-%: venv layout
	signoff sim benches/codestep.toml codestep --corner $(word 1,$(subst -, ,$*)) --at code=$(word 2,$(subst -, ,$*)) \
		--at target=$(word 3,$(subst -, ,$*)) --at length=1.5u --out build/signoff/codestep/$*

# SUPPLY
# Not part of the CI run; read build/signoff/pushing/spec and build/signoff/supplystep/spec. Pushing
# comes from code 7 at the supply less and plus 50 mV, and the step moves the supply up 50 mV and back.
.PHONY: pushing supplystep

pushing supplystep: venv layout
	signoff sim benches/supply.toml $@ --corner tt --out build/signoff/$@

# LAYOUT
# Three drawn blocks, each drawn by its own script from its schematic's sizes with the helpers of
# tultank/draw.py. The benches simulate each through the project's netlist: Magic's extraction with the MOS
# fingers merged and the junctions mended (tultank/extracted.py). With netlist empty, signoff extract gives Magic's.
SENSE := signoff/sense.toml
DIVIDER := signoff/divider.toml
SENSE_GDS := build/layout/tultank_sense.gds
SENSE_EXTRACTED := build/layout/tultank_sense.spice
SENSE_RC := build/layout/tultank_sense_rc.spice
DIVIDER_GDS := build/layout/tultank_divider.gds
DIVIDER_EXTRACTED := build/layout/tultank_divider.spice
ALL_GDS := $(GDS) $(SENSE_GDS) $(DIVIDER_GDS)

layout: $(EXTRACTED) $(SENSE_EXTRACTED) $(SENSE_RC) $(DIVIDER_EXTRACTED)

gds: $(ALL_GDS)

$(GDS): tultank/layout.py tultank/draw.py spice/tultank_core.sp spice/tultank_pair.sp spice/tultank_varunit.sp spice/tultank_vardrv.sp | venv
	python3 -m tultank.layout

$(EXTRACTED): $(GDS) tultank/extracted.py spice/tultank_core.sp
	signoff extract -D netlist= $(CORE) tultank_core
	python3 -m tultank.extracted build/extracted/tultank_core.spice $@ --schematic spice/tultank_core.sp

# sensor network
# The whole-circuit benches simulate its capacitance alone, whose MOS fingers merge, and the block's own
# row its wiring's resistance too. The resistance moves the code 7 frequency by 0.02% at tt, and its
# unmerged fingers slow a whole-circuit run by about a third.
$(SENSE_GDS): tultank/layout_sense.py tultank/draw.py spice/tultank_sense.sp | venv
	python3 -m tultank.layout_sense

$(SENSE_EXTRACTED): $(SENSE_GDS) tultank/extracted.py spice/tultank_sense.sp
	signoff extract -D netlist= -D parasitics=c $(SENSE) tultank_sense
	python3 -m tultank.extracted build/extracted/tultank_sense.spice $@ --schematic spice/tultank_sense.sp

$(SENSE_RC): $(SENSE_EXTRACTED)
	signoff extract -D netlist= $(SENSE) tultank_sense
	python3 -m tultank.extracted build/extracted/tultank_sense.spice $@ --schematic spice/tultank_sense.sp

# divider chain
$(DIVIDER_GDS): tultank/layout_divider.py tultank/draw.py spice/tultank_divider.sp | venv
	python3 -m tultank.layout_divider

$(DIVIDER_EXTRACTED): $(DIVIDER_GDS) tultank/extracted.py spice/tultank_divider.sp
	signoff extract -D netlist= $(DIVIDER) tultank_divider
	python3 -m tultank.extracted build/extracted/tultank_divider.spice $@ --schematic spice/tultank_divider.sp

rules: $(ALL_GDS)
	status=0; for gds in $(ALL_GDS); do echo "--- $$gds"; python3 -m tultank.rules $$gds || status=1; done; exit $$status

picture: $(ALL_GDS)
	python3 doc/layout_pictures.py

# SEQUENCER
# The testbench plays the model's TEST-mode frequencies from tultank/model_test_mode.json.
testmode: venv
	python3 tests/testmode/run_testmode.py

reset:
	sh tests/reset/run_reset.sh

flow:
	python3 flow/run_flow.py

# The mixed-signal bench loads this build of the sequencer into ngspice's d_cosim.
COSIM := build/cosim/cosim_seq.vvp

cosim: $(COSIM)

$(COSIM): rtl/tultank_seq.sv benches/cosim_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/tultank_seq.sv benches/cosim_seq.sv

# TESTS
cases: venv
	cd tests/cases && python3 make_cases.py

pytest: venv
	python3 -m pytest -q tests

# The drawn blocks' own runs check their DRC, LVS and block rows; the main run simulates every row on
# their extractions.
signoff: venv layout $(COSIM)
	signoff run $(CORE) --out build/signoff/core
	signoff run $(SENSE) --out build/signoff/sense
	signoff run $(DIVIDER) --out build/signoff/divider
	signoff run $(CONFIG); status=$$?; echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: pytest rules signoff
