# ============================================================================
# model.mk: real-number model build and its spectrum runs
# ============================================================================
MODEL_BIN := build/model/tahfold_model
VERILATOR ?= verilator

.PHONY: model sndr

model: $(MODEL_BIN)

# One thread and no host tuning, so the binary behaves alike on every machine.
# UNOPTFLAT marks the encoder's position vector, whose bits depend on other
# bits of the same vector. It costs speed, not correctness.
$(MODEL_BIN): model/tahfold_model.sv rtl/encoder.sv
	mkdir -p build/model
	$(VERILATOR) --binary -j 1 --no-sched-zero-delay -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-UNOPTFLAT \
	  --top-module tahfold_model --Mdir build/model/obj -o ../tahfold_model \
	  model/tahfold_model.sv rtl/encoder.sv

# ----------------------------------------------------------------------------
# Model spectrum at tt, no mismatch
# ----------------------------------------------------------------------------
sndr: all $(MODEL_BIN)
	status=0; $(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 -j 1 --out build/sndr/run || status=$$?; \
	$(PYTHON) -m tahfold.model --summary build/sndr/run/spec/model/tt --mode $(MODE) --plot build/sndr/spectrum_$(MODE).png || status=$$?; \
	exit $$status
