# ---------------------------------------------------------------------------
# Makefile    Cutwake build, benches and tests
# ---------------------------------------------------------------------------

PYTHON_BASE ?= python3
VENV        := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

CONFIG := signoff/cutwake.toml

.PHONY: all wake test pytest signoff venv clean

all: seq

include mk/seq.mk
include mk/layout.mk
include mk/crossings.mk
include mk/logic.mk
include mk/flow.mk
include mk/load_step.mk
include mk/curves.mk

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Main job: wake-up at the typical corner, figures and plot
# ---------------------------------------------------------------------------

# One wake-up at 1 mA and 200 pF in the mode BOOST selects, on a 4 us record
# (the rows' 10 us also take in the split sink's slow release); WAKE_POINT=
# (empty) runs every point of the wake rows at tt instead. At a single point
# signoff sim judges every row there, whatever load the row names, so its
# status is kept only for the full set, and the single point must print its
# wake-up and PGOOD figures and write its record.
BOOST      ?= 0
WAKE_POINT ?= --at iload=0.001 --at cload=200p --at hold=68 --at boost=$(BOOST) --at rewake=0 --at tstop=4u

wake: venv seq layout
	@mkdir -p build
	status=0; signoff sim $(CONFIG) wake --corner tt $(WAKE_POINT) -j $(if $(WAKE_POINT),1,8) \
	  --out build/wake > build/wake.log 2>&1 || status=$$?; cat build/wake.log; \
	python3 -m cutwake.plots wake build/wake/spec/wake build/plots || exit 1; \
	$(if $(WAKE_POINT),grep -q 't_wake_us=[0-9].*t_pgood_us=[0-9]' build/wake.log,exit $$status)

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: pytest signoff

pytest: venv
	python3 -m pytest -q tests

# The core run goes ahead when the first run fails, and either failure is kept.
signoff: venv seq layout
	@echo "Pending items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || echo "  none"
	status=0; signoff run $(CONFIG) || status=$$?; \
	signoff run signoff/cutwake_core.toml || status=$$?; exit $$status

clean:
	rm -rf build
