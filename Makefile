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

# One wake-up at 1 mA and 200 pF, HOLD 68, in the mode BOOST selects, on the
# rows' record: the count-mode point of the locked rows, or the boost rows'
# point. Every key is pinned and the sampled rows are left out, so that
# signoff runs that one point. It judges every row there, whatever load or
# mode the row names, so its table is kept in build/wake.log and the summary
# comes from the point's own figures.
# WAKE_POINT= (empty) runs every point of the wake rows at tt and keeps
# signoff's status.
BOOST       ?= 0
WAKE_COUNT  := --at boost=0 --at tstop=10u
WAKE_BOOST  := --at boost=1 --at tstop=6u
WAKE_POINT  ?= --samples 0 --at iload=0.001 --at cload=200p --at hold=68 --at rewake=0 \
               $(if $(filter 1,$(BOOST)),$(WAKE_BOOST),$(WAKE_COUNT))
WAKE_OUT    ?= build/wake
WAKE_PLOTS  ?= build/plots

wake: venv seq layout
	@mkdir -p $(dir $(WAKE_OUT))
	@status=0; signoff sim $(CONFIG) wake --corner tt $(WAKE_POINT) -j $(if $(strip $(WAKE_POINT)),1,8) \
	  --out $(WAKE_OUT) > $(WAKE_OUT).log 2>&1 || status=$$?; \
	$(if $(strip $(WAKE_POINT)),,cat $(WAKE_OUT).log;) \
	python3 -m cutwake.plots wake $(WAKE_OUT)/spec/wake $(WAKE_PLOTS) || exit 1; \
	echo "signoff's table of the run: $(WAKE_OUT).log"; \
	$(if $(strip $(WAKE_POINT)),true,exit $$status)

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
