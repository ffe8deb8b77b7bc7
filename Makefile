# ============================================================================
# Makefile: build, simulate and sign off tahfoldadc
# ============================================================================
CONFIG  := signoff/tahfoldadc.toml
EXTRA   := config/ss_hot.toml
MODE    ?= 200
PYTHON  ?= python3
SIGNOFF ?= signoff

CORNERS := tt,ss_cold,ff_hot

.PHONY: all typical corners mc psr test pytest signoff gmid clean

all: build/encoder.vvp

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
	status=0; $(SIGNOFF) sim $(CONFIG) ramp_$(MODE) --corner $(CORNERS) --out build/corners_$(MODE) || status=$$?; \
	$(SIGNOFF) sim $(EXTRA) ramp_$(MODE) --corner ss_hot --out build/corners_$(MODE)_ss_hot || status=$$?; \
	$(PYTHON) -m tahfold.report build/corners_$(MODE) build/corners_$(MODE)_ss_hot; exit $$status

mc: all
	$(SIGNOFF) sim $(CONFIG) crossings --corner tt --samples 20 --out build/mc

psr: all
	$(SIGNOFF) sim $(CONFIG) supply_ripple --corner $(CORNERS) --out build/psr

gmid:
	$(PYTHON) -m tahfold.gmid

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
