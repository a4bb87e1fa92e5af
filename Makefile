# pocketsense: build and test
BUILD := build
RTL := rtl/ps_core.sv
COSIM := $(BUILD)/rtl/ps_core_cosim
CORE_CELLS := ps_bias ps_comp ps_lsdown ps_swshare ps_swdis ps_rdis ps_cint
CORE_GDS := $(CORE_CELLS:%=$(BUILD)/layout/%.gds)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout convert test signoff clean

all: rtl

rtl: $(COSIM)

$(COSIM): $(RTL) rtl/ps_core_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

layout: $(CORE_GDS)

# One run of the script writes every cell.
$(CORE_GDS) &: layout/draw_core.py
	python3 layout/draw_core.py

convert: rtl
	signoff sim signoff/pocketsense.toml conv --corner tt

test: rtl layout
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
