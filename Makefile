# ----------------------------------------------------------------------------
# Makefile  Benches, tests and sign-off of selvedge-clock
# ----------------------------------------------------------------------------
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CORNER  ?= tt
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export PATH     := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup test unit signoff lock vco-sweep plots bench op clean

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

signoff: setup
	@echo "---- open items (signoff/pending) ----"
	@cat signoff/pending
	signoff run signoff/pll.toml

# ---- benches ---------------------------------------------------------------
lock: setup
	$(PYTHON) benches/lock.py --corner $(CORNER) --out build/lock-$(CORNER)

vco-sweep: setup
	$(PYTHON) scripts/sweep_vco.py --corner $(CORNER) --out build/vco-sweep-$(CORNER)

# Redraws the committed plots from the last make lock and make vco-sweep at tt.
plots: setup
	$(PYTHON) scripts/plot_lock.py build/lock-tt/cycles.csv plots/lock_transient.png
	$(PYTHON) scripts/plot_vco.py build/vco-sweep-tt/tuning.csv plots/vco_tuning.png

# make bench B=vco CORNER=ss runs benches/vco.sp at the slow corner
bench: setup
	$(PYTHON) scripts/run_bench.py benches/$(B).sp --corner $(CORNER) --out build/benches/$(B)-$(CORNER)

op: setup
	$(PYTHON) scripts/run_bench.py benches/op.sp --corner $(CORNER) --out build/benches/op-$(CORNER)

clean:
	rm -rf build
