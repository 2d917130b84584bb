# Nictri build

PYTHON ?= python3

.PHONY: all test signoff clean

all:

include $(wildcard mk/*.mk)

clean:
	rm -rf build

# One-time set-up of the Python test runner
.PHONY: setup sim
setup:
	@$(PYTHON) -c "import pytest, numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy

# Tests of the measurement code and the decoder
test: setup all
	$(PYTHON) -m pytest -q tests

# The whole circuit at the typical corner, decoder included
sim: setup all
	signoff sim signoff/nictri.toml function --corner tt

# Every row at every corner
signoff: setup all
	signoff run signoff/nictri.toml
	signoff run signoff/nictri_array.toml

# Datasheet plots from the last sign-off run
.PHONY: plots plot-setup
plot-setup: setup
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib

plots: plot-setup
	$(PYTHON) scripts/plot_curves.py --inl build/signoff/nictri/spec/inl/tt_sample_*/levels.txt \
		--step build/signoff/nictri/spec/settling/tt/wave.txt --run "$(RUN)"
