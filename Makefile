# mimlock build and test targets

PYTHON ?= /usr/bin/python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/mimlock.toml
JOBS ?= $(shell nproc)

.PHONY: all venv loop plots behavioural unit signoff ci clean

all: loop

# Python for the benches and the model
$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/done

# Typical-corner loop on transistors, and its plot
loop: venv
	signoff sim $(CONFIG) loop --corner tt
	$(PY) doc/plots/plot_lock.py build/signoff/mimlock.sim.loop/spec/loop/tt/errors.csv doc/plots/lock_tt.png

# Tuning curves from the typical vco bench
plots: venv
	signoff sim $(CONFIG) vco --corner tt
	$(PY) doc/plots/plot_tuning.py build/signoff/mimlock.sim.vco/spec/vco/tt/tuning.csv doc/plots/tuning_tt.png

# Loop on ideal views at the plan's numbers
behavioural: venv
	$(PY) benches/loop_behavioural.py

unit: venv
	$(PY) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG) -j $(JOBS)

# What CI runs
ci: unit
	signoff run $(CONFIG) -j $(JOBS); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build/signoff build/loop build/vco build/settle build/loop_behavioural build/crossings

# Block benches at the crossing corners, by hand
include mk/crossings.mk
