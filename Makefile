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

# signoff sim exits non-zero while a row it prints is missed; the plot is
# still written and that status is kept.
wake: venv seq layout
	status=0; signoff sim $(CONFIG) wake --corner tt || status=$$?; \
	python3 -m cutwake.plots wake build/signoff/cutwake.sim.wake/spec/wake build/plots --match "tt_*" && exit $$status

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
