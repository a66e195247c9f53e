# ----------------------------------------------------------------------------
# Makefile  Benches, tests and sign-off of selvedge-clock
# ----------------------------------------------------------------------------
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CORNER  ?= tt
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export PATH     := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup test unit signoff lock outage blocks loop logic flow noise fits vco-sweep vco-crossings vco-step crossings plots bench op phases delay-sigma layout clean

all: signoff

# ---- set-up ----------------------------------------------------------------
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ---- tests and sign-off ----------------------------------------------------
test: unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

# The drawn phase generator is judged alone first, then in the whole PLL.
signoff: setup layout
	@echo "---- open items (signoff/pending) ----"
	@cat signoff/pending
	signoff run signoff/phase_gen.toml
	signoff run signoff/pll.toml

# ---- benches ---------------------------------------------------------------
lock: setup
	$(PYTHON) benches/lock.py --corner $(CORNER) --out build/lock-$(CORNER)

# Sign-off runs the lock bench's reference outage at tt alone. make outage
# CORNER=ss runs the lock bench with its outage at another corner.
outage: setup
	$(PYTHON) benches/lock.py --corner $(CORNER) --outage --out build/outage-$(CORNER)

blocks: setup
	$(PYTHON) benches/blocks.py --corner $(CORNER) --out build/blocks-$(CORNER)

loop: setup
	$(PYTHON) benches/loop.py --corner $(CORNER) --out build/loop-$(CORNER)

phases: setup
	$(PYTHON) benches/phases.py --corner $(CORNER) --out build/phases-$(CORNER)

logic: setup
	$(PYTHON) benches/logic.py --out build/logic

flow: setup
	$(PYTHON) benches/flow.py --out build/flow

noise: setup
	$(PYTHON) benches/noise.py --corner $(CORNER) --out build/noise-$(CORNER)

# Writes the committed parameter sets that the logic bench uses: the three
# corners, and the two crossings of slow devices, bcs passives and 1.26 V,
# which lift the bank furthest above the lowest channel. The PFD and divider
# chain decks find no operating point at ss_cold_high, so that set fits its VCO
# and filter and takes the other blocks from ss_hot_high.
fits: setup
	for corner in tt ss ff ss_hot_high; do \
	    $(PYTHON) scripts/fit_models.py --corner $$corner --out models/fitted/$$corner.toml || exit 1; \
	done
	$(PYTHON) scripts/fit_models.py --corner ss_cold_high --out models/fitted/ss_cold_high.toml \
	    --blocks-from models/fitted/ss_hot_high.toml

vco-sweep: setup
	$(PYTHON) scripts/sweep_vco.py --corner $(CORNER) --out build/vco-sweep-$(CORNER)

vco-crossings: setup
	for crossing in ff_hot_low ss_cold_high ss_hot_high tt_wcs_low tt_bcs_high; do \
	    $(PYTHON) scripts/sweep_vco.py --corner $$crossing --step 0.1 --out build/vco-sweep-$$crossing || exit 1; \
	done

# make vco-step CORNER=ss runs the VCO's tuning step at the slow corner, and
# PARAMS="vstep=-0.05 tstop=100n" sets its band, vctrl, vstep or tstop
vco-step: setup
	$(PYTHON) scripts/vco_step.py --corner $(CORNER) --out build/vco-step-$(CORNER) \
	    $(foreach param,$(PARAMS),--$(param))

# Every block's shortest bench at the four crossings, judged against the
# block budgets. Misses are recorded in build/crossings/summary.csv, and make
# stops only when a bench could not run.
crossings: setup
	$(PYTHON) scripts/crossings.py --jobs 2 --out build/crossings

# Redraws the committed plots: the lock transient and the phase noise from the
# sign-off run's tt records, the tuning curves from make vco-sweep at tt, ss
# and ff, and the phase generator's layout from make layout.
plots: setup layout
	$(PYTHON) scripts/plot_lock.py build/signoff/pll/spec/lock/tt/cycles.csv plots/lock_transient.png
	$(PYTHON) scripts/plot_vco.py build/vco-sweep-tt/tuning.csv build/vco-sweep-ss/tuning.csv \
	    build/vco-sweep-ff/tuning.csv plots/vco_tuning.png
	$(PYTHON) scripts/plot_noise.py build/signoff/pll/spec/noise/tt/phase_noise.csv plots/phase_noise.png \
	    "extracted phase generator"
	KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz -rd gds=build/gds/phase_gen.gds \
	    -rd png=plots/phase_gen_layout.png -r scripts/plot_layout.py

# make bench B=vco CORNER=ss runs benches/vco.sp at the slow corner, and
# PARAMS="band=10 vctrl=0.45" sets the deck's parameters (here the VCO's band
# and control level)
bench: setup
	$(PYTHON) scripts/run_bench.py benches/$(B).sp --corner $(CORNER) --out build/benches/$(B)-$(CORNER) \
	    $(foreach param,$(PARAMS),--param $(param))

op: setup
	$(PYTHON) scripts/run_bench.py benches/op.sp --corner $(CORNER) --out build/benches/op-$(CORNER)

# make delay-sigma CORNER=ss gives the delay sigma of the extracted phase
# generator with each group of its devices mismatched alone, at the top end of
# the range. The corner's header and extracted cells come from a signoff sim
# run without samples. Both start one ngspice a core, so run make under taskset.
delay-sigma: setup layout
	signoff sim signoff/pll.toml phases --corner $(CORNER) --samples 0
	$(PYTHON) scripts/delay_sigma.py --corner $(CORNER)

# ---- layout ----------------------------------------------------------------
# The kit's PCells load in KLayout's own Python, so the scripts run there.
layout:
	mkdir -p build/gds
	for cell in phase_gen cml_div2; do \
	    KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz -rd out=build/gds/$$cell.gds \
	        -r layout/$$cell.py || exit 1; \
	done

clean:
	rm -rf build
