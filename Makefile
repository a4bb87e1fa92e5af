# pocketsense: build and test
SHELL := bash
.SHELLFLAGS := -o pipefail -c
BUILD := build
RTL := rtl/ps_core.sv
COSIM := $(BUILD)/rtl/ps_core_cosim
CORE_CELLS := ps_bias ps_comp ps_lsdown ps_swshare ps_swdis ps_rdis ps_cint
CORE_GDS := $(CORE_CELLS:%=$(BUILD)/layout/%.gds)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout rules logic flow convert window crossings linearity test signoff clean

all: rtl

rtl: $(COSIM)

$(COSIM): $(RTL) rtl/ps_core_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

layout: $(CORE_GDS)

# One run of the script writes every cell.
$(CORE_GDS) &: layout/draw_core.py
	python3 layout/draw_core.py

rules: layout
	python3 layout/check_rules.py $(CORE_GDS)

# ps_core benches in Icarus, and the stock OpenROAD flow with its timing session
logic:
	python3 logic/run_logic.py

flow:
	mkdir -p $(BUILD)
	python3 flow/run_flow.py | tee $(BUILD)/flow.log

# One conversion at typical, CEXT behind 500 ohm, after one discarded conversion
CEXT ?= 70p

convert: rtl layout
	@python3 benches/convert.py $(CEXT)

# Tester's pass window, outside CI: test mode at 27 C with slow, typical and fast devices and passives
WINDOW_CORNERS := tester_ss,tester_tt,tester_ff,tester_ss_fastrc,tester_ff_slowrc

window: rtl layout
	mkdir -p $(BUILD)/window
	signoff sim tester/window.toml tmode_tester --corner $(WINDOW_CORNERS) --samples 0 -j 2 \
		--out $(BUILD)/window/pin_on | tee $(BUILD)/window/pin_on.log
	signoff sim tester/window.toml tmode_tester --corner $(WINDOW_CORNERS) --samples 0 --at atest_pin=0 -j 2 \
		--out $(BUILD)/window/pin_off | tee $(BUILD)/window/pin_off.log
	signoff sim tester/window.toml tmode_tester --corner tester_tt --samples 8 -j 2 \
		--out $(BUILD)/window/mismatch | tee $(BUILD)/window/mismatch.log
	python3 tester/window.py $(BUILD)/window
	python3 doc/plots.py atest $(BUILD)/window --out $(BUILD)/window/atest.png

# Range crossings, outside CI: each block's shortest bench, the charge bench, then the channel at the
# first crossing. Every step runs even when an earlier one misses a row, and the target fails at the end.
CROSSINGS := ff_hot_low,ss_cold_fastrc,ff_hot_slowrc
CROSSING_BENCHES := pm pmsource pmopen cdelay startup powerup supmon switches offset

# A charge from 0 V crosses the step of the pad cell's dantenna in ngspice. At 125 C it stops there, so
# the charge bench starts the electrode at 0.2 V at every crossing, with 2 mismatch samples, as the
# stand-in rows at ss_hot do, and so does the channel's first conversion at the hot crossing. The cold
# crossing also charges from 0 V without samples, since at -40 C one of the mismatch samples crawls
# from 0 V with no series resistance.
CHARGE_COLD := ss_cold_fastrc
CHARGE_V0 := 0.2

crossings: rtl layout
	mkdir -p $(BUILD)/crossings
	status=0; \
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 2 -j 2 \
		--out $(BUILD)/crossings/blocks | tee $(BUILD)/crossings/blocks.log || status=1; \
	signoff sim crossings/crossings.toml charge --corner $(CHARGE_COLD) --at v0=0 --at rser=0,500 --samples 0 -j 2 \
		--out $(BUILD)/crossings/charge_cold | tee $(BUILD)/crossings/charge_cold.log || status=1; \
	signoff sim crossings/crossings.toml charge --corner $(CROSSINGS) --at v0=$(CHARGE_V0) --at rser=0,500 \
		--samples 2 -j 2 --out $(BUILD)/crossings/charge | tee $(BUILD)/crossings/charge.log || status=1; \
	signoff sim crossings/crossings.toml conv --corner ff_hot_low --at v0=$(CHARGE_V0) --samples 0 \
		--out $(BUILD)/crossings/channel | tee $(BUILD)/crossings/channel.log || status=1; \
	signoff sim crossings/crossings.toml tmode --corner ff_hot_low --samples 0 \
		--out $(BUILD)/crossings/tmode | tee $(BUILD)/crossings/tmode.log || status=1; \
	exit $$status

# Model linearity, outside CI: the model bench at the four corners, the model against the transistors
# at 20 and 70 pF, then the model from 20 to 70 pF with each corner's parameters
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_cold

linearity: rtl layout
	mkdir -p $(BUILD)/linearity
	signoff sim signoff/pocketsense.toml model --corner $(MODEL_CORNERS) -j 3 \
		--out $(BUILD)/linearity/runs | tee $(BUILD)/linearity/runs.log
	signoff sim model/ends.toml model20 model70 --corner $(MODEL_CORNERS) -j 3 \
		--out $(BUILD)/linearity/ends | tee $(BUILD)/linearity/ends.log
	python3 model/linearity.py $(BUILD)/linearity/runs/spec/model $(BUILD)/linearity/linearity.csv \
		doc/linearity.png | tee $(BUILD)/linearity/summary.txt

# Every sign-off configuration in signoff/, as CI runs them
signoff: rtl rules
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: rtl rules
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf $(BUILD)
