# mimlock build and test targets

PYTHON ?= /usr/bin/python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/mimlock.toml
JOBS ?= $(shell nproc)

.PHONY: all venv layout loop plots noise-plot behavioural unit signoff ci clean

all: loop

# Python for the benches and the model
$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/done

# Drawn blocks from the kit's PCells; the GDS stays under build/
DRAWN := sspd sscp
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
DRAWN_CONFIG := signoff/mimlock_drawn.toml

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py layout/kit.py | $(VENV)/done
	$(PY) layout/$*.py $@

# Plots go under build/ unless PLOTS=doc/plots asks to refresh the committed ones
PLOTS ?= build/plots
SIM := build/signoff/mimlock.sim

# Typical-corner loop on transistors with its progress as it runs, and its plot
loop: venv layout
	mkdir -p $(PLOTS)
	mk/follow.sh $(SIM).loop/spec/loop/tt/command.log signoff sim $(CONFIG) loop --corner tt
	$(PY) doc/plots/plot_lock.py $(SIM).loop/spec/loop/tt/errors.csv $(PLOTS)/lock_tt.png \
	  "loop bench, typical corner, transistors with the sampler and pump extracted, make loop on commit $$(git rev-parse --short HEAD)"

# Tuning curves from the typical vco bench
plots: venv layout
	mkdir -p $(PLOTS)
	mk/follow.sh $(SIM).vco/spec/vco/tt/command.log signoff sim $(CONFIG) vco --corner tt
	$(PY) doc/plots/plot_tuning.py $(SIM).vco/spec/vco/tt/tuning.csv $(PLOTS)/tuning_tt.png

# Phase noise by source from the model bench of a whole run at tt (RUN is its output folder)
RUN ?= build/signoff/mimlock
noise-plot: venv
	mkdir -p $(PLOTS)
	$(PY) doc/plots/plot_noise.py $(RUN) $(PLOTS)/phase_noise_tt.png "$(RUN_NAME)"

# Loop on ideal views at the plan's numbers
behavioural: venv
	$(PY) benches/loop_behavioural.py

unit: venv
	$(PY) -m pytest -q tests

signoff: venv layout
	signoff run $(DRAWN_CONFIG) -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

# What CI runs. signoff already runs a bench on every core, so each bench runs its own simulations one at a time,
# which keeps the load near the core count. In the CI run of commit c033127, with 13 to 15 processes on 8 cores, the
# oscillator and divider benches took 1.7 to 1.9 times the CPU time they take alone on the machine.
ci: unit layout
	signoff run $(DRAWN_CONFIG) -j $(JOBS); drawn=$$?; \
	MIMLOCK_WORKERS=1 MODEL_WORKERS=1 VCO_WORKERS=1 signoff run $(CONFIG) -j $(JOBS); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; [ $$drawn -eq 0 ] && exit $$status || exit $$drawn

clean:
	rm -rf build/signoff build/layout build/loop build/vco build/settle build/loop_behavioural build/crossings

# Block benches at the crossing corners, by hand
include mk/crossings.mk
