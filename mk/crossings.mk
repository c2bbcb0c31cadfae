# ---------------------------------------------------------------------------
# crossings.mk    Block benches at the crossings, outside CI
# ---------------------------------------------------------------------------

CROSSINGS_CONFIG  := crossings/cutwake_crossings.toml
CROSSINGS_DIR     := build/crossings
CROSSINGS_BENCHES := ota bias miller follower pass levelshift guard
CROSSINGS_CORES   ?= 2

# The sequencer runs on VCCD alone, and signoff refuses to sweep VIN on a
# deck that never uses it, so its bench runs one corner at a time. VIN is
# the only difference between ss_cold_3v0 and ss_cold_3v6, so the latter is
# left out.
CROSSINGS_SEQ := ss_cold_3v0 ff_hot_3v0 ss_rc_low ff_rc_high

.PHONY: crossings

# The configuration has no rows, so the printed figures are the record and
# are kept beside each run folder. Every run goes ahead when one fails, and
# the failing status is kept.
crossings: venv seq
	signoff validate $(CROSSINGS_CONFIG)
	@mkdir -p $(CROSSINGS_DIR)
	status=0; \
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --schematic \
	  -j $(CROSSINGS_CORES) --out $(CROSSINGS_DIR)/blocks \
	  > $(CROSSINGS_DIR)/blocks.txt || status=$$?; \
	cat $(CROSSINGS_DIR)/blocks.txt; \
	for corner in $(CROSSINGS_SEQ); do \
	  signoff sim $(CROSSINGS_CONFIG) seq --corner $$corner --schematic \
	    -j 1 --out $(CROSSINGS_DIR)/seq_$$corner \
	    > $(CROSSINGS_DIR)/seq_$$corner.txt || status=$$?; \
	  cat $(CROSSINGS_DIR)/seq_$$corner.txt; \
	done; exit $$status

# ---------------------------------------------------------------------------
# Wake-up over mismatch seeds, outside CI
# ---------------------------------------------------------------------------

.PHONY: wake-mismatch

wake-mismatch: venv seq layout
	signoff sim crossings/cutwake_wake_mismatch.toml wake -j $(CROSSINGS_CORES) \
	  --out $(CROSSINGS_DIR)/wake_mismatch
