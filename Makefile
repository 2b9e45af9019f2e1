# farlocksynth build, tests and benches

PYTHON ?= python3
CONFIG := signoff/farlocksynth.toml
CORNER ?= tt
BUILD := build

RTL := rtl/tdc_decode.sv rtl/tdc_constants.sv rtl/loop_filter.sv rtl/dco_code.sv rtl/sequencer.sv rtl/freq_count.sv \
       rtl/band_search.sv rtl/gain_cal.sv rtl/drift_track.sv rtl/lock_detect.sv rtl/regs.sv \
       rtl/pll_core.sv rtl/farlock_logic.sv

.PHONY: all build osdi rtl test signoff pending clean \
        bench-dco bench-tdc bench-divider bench-bias bench-output bench-logic bench-loop loop-corners tdc-sweep tdc-monotonic tdc-wire \
        crossings model-ramp-1p3 model-directions

all: build

build: osdi rtl

osdi: $(BUILD)/model/dco.osdi

$(BUILD)/model/dco.osdi: model/dco.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# elaboration check of the logic; the benches compile their own copies
rtl: $(BUILD)/rtl/farlock_logic.vvp

$(BUILD)/rtl/farlock_logic.vvp: $(RTL) rtl/tdc_raw.svh rtl/farlock_map.svh
	mkdir -p $(dir $@)
	iverilog -g2012 -Irtl -o $@ -s farlock_logic $(RTL)

test: build
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing: make bench-dco CORNER=ss
bench-%:
	signoff sim $(CONFIG) $* --corner $(CORNER)

# the loop bench at ss and ff alone, as the sign-off run makes them
loop-corners: build
	signoff sim $(CONFIG) loop --corner ss,ff

# the model bench with the tracking gains forced to a 1.3 MHz bandwidth for the ramp, outside CI
model-ramp-1p3: build
	MODEL_RAMP_BW_MHZ=1.3 signoff sim $(CONFIG) model --corner $(CORNER) --out $(BUILD)/signoff/model_ramp_1p3_$(CORNER)

# the model bench with the dense sweep both ways and the worse of the two kept, outside CI
model-directions: build
	MODEL_DIRECTIONS=rising,falling signoff sim $(CONFIG) model --corner $(CORNER) --out $(BUILD)/signoff/model_directions_$(CORNER)

# the quarter-LSB TDC sweep, outside CI (step about 9.3 ps at tt)
tdc-sweep: build
	TDC_FINE_STEP_PS=2.5 signoff sim $(CONFIG) tdc --corner $(CORNER) --samples 0

# the quarter-LSB sweep at ss with the eight mismatch samples, in four parts side by side, outside CI
MONOTONIC_PARTS := 0 1 2 3
tdc-monotonic: build
	mkdir -p $(BUILD)/signoff; for part in $(MONOTONIC_PARTS); do \
	  TDC_PART=$$part/4 TDC_FINE_STEP_PS=3 signoff sim $(CONFIG) tdc --corner ss --samples 8 -j 2 \
	    --out $(BUILD)/signoff/tdc_monotonic_$$part > $(BUILD)/signoff/tdc_monotonic_$$part.log 2>&1 & \
	done; wait
	$(PYTHON) benches/tdc_monotonic.py $(addprefix $(BUILD)/signoff/tdc_monotonic_,$(MONOTONIC_PARTS))

# the TDC with 30 fF more on every ring node, as an estimate of the drawn TDC at ss, outside CI
tdc-wire: build
	TDC_WIRE_FF=30 signoff sim $(CONFIG) tdc --corner ss --samples 0 --out $(BUILD)/signoff/tdc_wire_ss

# each block's shortest bench once at the crossings of the ranges (benches/crossings.toml), outside CI
CROSSINGS := ss_cold ff_hot_low ff_wcs ss_bcs
CROSSING_BENCHES := bias output divider dco tdc

crossings: build
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	    --out $(BUILD)/crossings/$$bench-$$corner || exit 1; \
	done; done

# synthesis timing estimate of the logic at the slow and fast corners, no placement or wires
.PHONY: timing-estimate
timing-estimate:
	$(PYTHON) flow/timing_estimate.py

signoff: build
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
