# ============================================================================
# Makefile: build, simulate and sign off tahfoldadc
# ============================================================================
CONFIG  := signoff/tahfoldadc.toml
CORE    := signoff/folding_core.toml
BLOCKS  := $(CORE) signoff/track_hold.toml signoff/clock_driver.toml signoff/latch.toml
EXTRA   := config/ss_hot.toml
CROSSED := config/crossed.toml
JOBS    ?= 2
MODE    ?= 200
PYTHON  ?= python3
SIGNOFF ?= signoff

CORNERS         := tt,ss_cold,ff_hot
CROSSED_CORNERS := ss_cold_hv,ff_hot_lv,ss_cold_rc_low,ff_hot_rc_high

.PHONY: all typical corners nyquist probe overdrive crossed offset mc psr test pytest signoff gmid layout pex clean

all: build/encoder.vvp layout model

# ----------------------------------------------------------------------------
# Encoder for d_cosim
# ----------------------------------------------------------------------------
build/encoder.vvp: rtl/encoder.sv rtl/encoder_cosim.sv
	mkdir -p build
	iverilog -g2012 -s encoder_cosim -o $@ rtl/encoder_cosim.sv rtl/encoder.sv

# ----------------------------------------------------------------------------
# Converter runs
# ----------------------------------------------------------------------------
typical: all
	status=0; $(SIGNOFF) sim $(CONFIG) ramp_200 ramp_50 --corner tt --out build/typical || status=$$?; \
	$(PYTHON) -m tahfold.report build/typical; exit $$status

corners: all
	status=0; $(SIGNOFF) sim $(CONFIG) ramp_$(MODE) --corner $(CORNERS) -j $(JOBS) --out build/corners_$(MODE) || status=$$?; \
	$(SIGNOFF) sim $(EXTRA) ramp_$(MODE) --corner ss_hot -j 1 --out build/corners_$(MODE)_ss_hot || status=$$?; \
	$(PYTHON) -m tahfold.report build/corners_$(MODE) build/corners_$(MODE)_ss_hot; exit $$status

# Sine at 63/128 fs in both modes, every corner and ss_hot
nyquist: all
	status=0; $(SIGNOFF) sim $(CONFIG) sine_nyquist sine_nyquist_50 --corner $(CORNERS) -j $(JOBS) --out build/nyquist || status=$$?; \
	$(SIGNOFF) sim $(EXTRA) sine_nyquist sine_nyquist_50 --corner ss_hot -j $(JOBS) --out build/nyquist_ss_hot || status=$$?; \
	exit $$status

# Sampler error and phase residue near Nyquist, one mode, every corner and ss_hot
probe: all
	status=0; $(SIGNOFF) sim $(CONFIG) probe_$(MODE) --corner $(CORNERS) -j $(JOBS) --out build/probe_$(MODE) || status=$$?; \
	$(SIGNOFF) sim $(EXTRA) probe_$(MODE) --corner ss_hot -j 1 --out build/probe_$(MODE)_ss_hot || status=$$?; \
	exit $$status

# Slow sine 18 LSB past both ends, both modes, at tt and ss_cold
overdrive: all
	$(SIGNOFF) sim $(CONFIG) overdrive_200 overdrive_50 --corner tt,ss_cold -j $(JOBS) --out build/overdrive

# Shortest bench of each block, nominal devices
crossed: all
	$(SIGNOFF) sim $(CROSSED) track_hold latch_decision comparator_offset crossings short_200 short_50 \
	  --corner $(CROSSED_CORNERS) --samples 0 -j $(JOBS) --out build/crossed

offset:
	$(SIGNOFF) sim $(CONFIG) comparator_offset --corner tt --samples 20 -j $(JOBS) --out build/offset

mc: all
	$(SIGNOFF) sim $(CONFIG) crossings --corner tt --samples 20 --out build/mc

psr: all
	$(SIGNOFF) sim $(CONFIG) supply_ripple --corner $(CORNERS) --samples 20 --out build/psr

gmid:
	$(PYTHON) -m tahfold.gmid

# ----------------------------------------------------------------------------
# Layouts of the folding core and its neighbours
# ----------------------------------------------------------------------------
layout:
	$(PYTHON) layout/folding_core.py
	$(PYTHON) layout/ladder.py
	$(PYTHON) layout/bias.py
	$(PYTHON) layout/preamp.py
	$(PYTHON) layout/track_hold.py
	$(PYTHON) layout/clock_driver.py
	$(PYTHON) layout/latch.py

pex: layout
	$(SIGNOFF) sim $(CORE) crossings --corner tt --samples 20 -j 2 --out build/pex

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
# pytest runs beside the sign-off, and its report follows the verdicts
test: all
	status=0; $(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff || status=$$?; \
	wait $$tests || status=$$?; cat build/pytest.log; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, and any verdict can fail the target. The
# drawn blocks' runs go one after another on one job, beside the converter's
# long ramps, and their reports are printed after the converter's.
# The converter gets one job a core. With two a core every ramp shared its
# core, and the 50 MS/s ramp at ss_cold passed its 60 minute time-out. A
# converter testbench with every block extracted holds about 1.6 GB, and 16
# of them ran a machine of 8 cores and 23 GB out of memory, so the jobs also
# stop at one for each 2 GB available.
SIGNOFF_JOBS ?= $(shell awk -v cores=$$(nproc) '/^MemAvailable/ { jobs = int($$2 / 2000000); \
                  if (jobs > cores) jobs = cores; print (jobs < 1 ? 1 : jobs) }' /proc/meminfo)

signoff: all
	status=0; \
	( failed=0; for config in $(BLOCKS); do \
	    $(SIGNOFF) run $$config -j 1 > build/signoff_$$(basename $$config .toml).log 2>&1 || failed=1; \
	  done; exit $$failed ) & blocks=$$!; \
	$(SIGNOFF) run $(CONFIG) -j $(SIGNOFF_JOBS) || status=$$?; \
	wait $$blocks || status=$$?; \
	for config in $(BLOCKS); do cat build/signoff_$$(basename $$config .toml).log; done; exit $$status

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Model, encoder flow, block benches and datasheet
# ----------------------------------------------------------------------------
include $(sort $(wildcard mk/*.mk))
