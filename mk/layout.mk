# ---------------------------------------------------------------------------
# layout.mk    Core layout and its picture
# ---------------------------------------------------------------------------

LAYOUT_DIR := build/layout
CORE_GDS   := $(LAYOUT_DIR)/cutwake_core.gds
PYTHON_EXE ?= python3

.PHONY: layout layout-picture

layout: $(CORE_GDS)

$(CORE_GDS): layout/cutwake_core.py
	@mkdir -p $(LAYOUT_DIR)
	$(PYTHON_EXE) layout/cutwake_core.py $@

layout-picture: doc/core_layout.png

doc/core_layout.png: $(CORE_GDS) doc/core_layout.py
	$(PYTHON_EXE) doc/core_layout.py $(CORE_GDS) $@
