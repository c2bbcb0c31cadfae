# ---------------------------------------------------------------------------
# curves.mk    Datasheet curves from their own runs
# ---------------------------------------------------------------------------

CURVES_DIR   := build/curves
CURVES_CORES ?= 3

.PHONY: curves

# Every run gets its own folder, since signoff sim empties its folder first.
# The wake runs pin HOLD to 68, so the pgood_time row's HOLD 69 adds no
# second point, and leave out the short power-down; the boost-mode rows add
# their own points, which give the boost-mode curves. The dc runs leave out its mismatch rows and run it nominal.
# Every run goes ahead when one fails, and the failing status is kept.
curves: venv seq layout
	status=0; \
	signoff sim $(CONFIG) wake --corner tt,ss,ff --at iload=0.001 --at cload=200p --at hold=68 --at rewake=0 \
	  -j $(CURVES_CORES) --out $(CURVES_DIR)/wake_corners || status=$$?; \
	signoff sim $(CONFIG) wake --corner tt --at iload=0,0.001,0.02 --at cload=200p --at hold=68 --at rewake=0 \
	  -j $(CURVES_CORES) --out $(CURVES_DIR)/wake_loads || status=$$?; \
	signoff sim $(CONFIG) load_step --corner tt,ss,ff --at cload=200p \
	  -j $(CURVES_CORES) --out $(CURVES_DIR)/load_step || status=$$?; \
	signoff sim $(CONFIG) loop --corner tt --at iload=0,0.02 --at cload=200p \
	  -j $(CURVES_CORES) --out $(CURVES_DIR)/loop || status=$$?; \
	signoff sim $(CONFIG) psrr --corner tt -j 1 --out $(CURVES_DIR)/psrr || status=$$?; \
	signoff sim $(CONFIG) dc --corner tt,ss,ff --samples 0 \
	  -j $(CURVES_CORES) --out $(CURVES_DIR)/dc || status=$$?; \
	signoff sim $(CONFIG) model --corner tt -j 1 --out $(CURVES_DIR)/model || status=$$?; \
	python3 -m cutwake.curves $(CURVES_DIR) doc || status=$$?; exit $$status
