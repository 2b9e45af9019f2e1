# farlocksynth build, tests and benches

PYTHON ?= python3
CONFIG := signoff/farlocksynth.toml
CORNER ?= tt
BUILD := build

RTL := rtl/tdc_decode.sv rtl/loop_filter.sv rtl/dco_code.sv rtl/sequencer.sv \
       rtl/lock_detect.sv rtl/regs.sv rtl/pll_core.sv rtl/farlock_logic.sv

.PHONY: all build osdi rtl test signoff pending clean \
        bench-dco bench-tdc bench-divider bench-bias bench-output bench-logic loop tdc-sweep

all: build

build: osdi rtl

osdi: $(BUILD)/model/dco.osdi

$(BUILD)/model/dco.osdi: model/dco.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# elaboration check of the logic; the benches compile their own copies
rtl: $(BUILD)/rtl/farlock_logic.vvp

$(BUILD)/rtl/farlock_logic.vvp: $(RTL) rtl/tdc_raw.svh
	mkdir -p $(dir $@)
	iverilog -g2012 -Irtl -o $@ -s farlock_logic $(RTL)

test: build
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing: make bench-dco CORNER=ss
bench-%:
	signoff sim $(CONFIG) $* --corner $(CORNER)

# long runs, outside CI: the loop bench, and the quarter-LSB TDC sweep (step about 12 ps at tt)
loop: build $(BUILD)/loop.toml
	signoff sim $(BUILD)/loop.toml loop --corner $(CORNER)

# the sign-off cells with the loop bench added, so the two cell lists cannot drift apart
$(BUILD)/loop.toml: $(CONFIG)
	mkdir -p $(dir $@)
	sed '/^# ---- benches ----/q' $< > $@
	printf '[[bench]]\nname = "loop"\ncommand = "python3 benches/model.py loop"\nminutes = 180\ncell = [%s]\n' \
	  "$$(sed '/^# ---- benches ----/q' $< | sed -n 's/^name = \("[^"]*"\)$$/\1/p' | paste -sd, -)" >> $@

tdc-sweep: build
	TDC_FINE_STEP_PS=2.5 signoff sim $(CONFIG) tdc --corner $(CORNER) --samples 0

signoff: build
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
