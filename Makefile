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

# One wake-up at 1 mA and 200 pF in the mode BOOST selects; WAKE_POINT=
# (empty) runs every point of the wake rows at tt instead. signoff sim exits
# non-zero while a row it prints is missed; the plots are still written and
# that status is kept.
BOOST      ?= 0
WAKE_POINT ?= --at iload=0.001 --at cload=200p --at hold=68 --at boost=$(BOOST)

wake: venv seq layout
	status=0; signoff sim $(CONFIG) wake --corner tt $(WAKE_POINT) -j $(if $(WAKE_POINT),1,8) \
	  --out build/wake || status=$$?; \
	python3 -m cutwake.plots wake build/wake/spec/wake build/plots && exit $$status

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
