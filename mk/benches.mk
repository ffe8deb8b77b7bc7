# ============================================================================
# benches.mk: noise, speed change, record and datasheet
# ============================================================================
BENCH_CONFIG ?= $(CONFIG)
SIGNOFF_RUN  ?= build/signoff/tahfoldadc/spec

.PHONY: noise speed blocks record datasheet

# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------
noise: all
	$(SIGNOFF) sim $(BENCH_CONFIG) noise --corner $(CORNERS) -j $(JOBS) --out build/noise

speed: all
	$(SIGNOFF) sim $(BENCH_CONFIG) speed_change --corner ss_cold -j 1 --out build/speed

# Each drawn block's main figure at tt, from its extraction and its schematic
blocks: all
	status=0; for netlist in extracted schematic; do \
	  flag=$$([ $$netlist = schematic ] && echo --schematic); \
	  $(SIGNOFF) sim signoff/track_hold.toml track_hold_block --corner tt $$flag --out build/blocks/track_hold_$$netlist || status=1; \
	  $(SIGNOFF) sim signoff/clock_driver.toml clock_driver_block --corner tt $$flag --out build/blocks/clock_driver_$$netlist || status=1; \
	  $(SIGNOFF) sim signoff/latch.toml latch_alone --corner tt $$flag --out build/blocks/latch_$$netlist || status=1; \
	  $(SIGNOFF) sim $(CORE) crossings --corner tt --samples 0 $$flag --out build/blocks/core_$$netlist || status=1; \
	  $(SIGNOFF) sim $(CONFIG) comparator_offset --corner tt --samples 0 $$flag --out build/blocks/preamp_$$netlist || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Record and datasheet
# ----------------------------------------------------------------------------
# The record under doc/record keeps the figures of the last complete run,
# so that the datasheet builds in a clone with no run.
record:
	$(PYTHON) -m tahfold.datasheet record --run $(SIGNOFF_RUN)

datasheet:
	$(PYTHON) -m tahfold.datasheet build --run $(SIGNOFF_RUN)
