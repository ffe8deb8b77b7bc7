# ============================================================================
# benches.mk: noise, speed change, record and datasheet
# ============================================================================
BENCH_CONFIG ?= $(CONFIG)
SIGNOFF_RUN  ?= build/signoff/tahfoldadc/spec

.PHONY: noise speed record datasheet

# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------
noise: all
	$(SIGNOFF) sim $(BENCH_CONFIG) noise --corner $(CORNERS) -j $(JOBS) --out build/noise

speed: all
	$(SIGNOFF) sim $(BENCH_CONFIG) speed_change --corner ss_cold -j 1 --out build/speed

# ----------------------------------------------------------------------------
# Record and datasheet
# ----------------------------------------------------------------------------
# The record under doc/record keeps the figures of the last complete run,
# so that the datasheet builds in a clone with no run.
record:
	$(PYTHON) -m tahfold.datasheet record --run $(SIGNOFF_RUN)

datasheet:
	$(PYTHON) -m tahfold.datasheet build --run $(SIGNOFF_RUN)
