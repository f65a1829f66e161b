PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
BUILD := build/rtl
RTL := rtl/kairn_sar.sv rtl/kairn_clock_gate.sv
DRAWN := kairn_cdac kairn_bootstrap kairn_comparator
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl logic strips layout test check convert flow signoff crossings clean

all: rtl strips layout

rtl: $(BUILD)/tb_kairn_sar.vvp $(BUILD)/tb_kairn_reset.vvp $(BUILD)/kairn_sar_cosim.vvp

$(BUILD)/%.vvp: $(RTL) rtl/%.sv rtl/kairn_ideal.svh
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -I rtl -s $* -o $@ $(filter %.sv,$^)

$(BUILD)/kairn_sar_cosim.vvp: $(RTL) bench/kairn_sar_cosim.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s kairn_sar_cosim -o $@ $^

logic: $(BUILD)/tb_kairn_sar.vvp $(BUILD)/tb_kairn_reset.vvp
	vvp -n $(BUILD)/tb_kairn_sar.vvp
	vvp -n $(BUILD)/tb_kairn_reset.vvp

# the strip script rewrites the committed spice/kairn_strips.spice too, to the same content
STRIPS := build/kairn_strips.gds build/kairn_strips.txt spice/kairn_strips.spice

strips: $(STRIPS)

$(STRIPS) &: layout/kairn_strips.py
	$(PYTHON) layout/kairn_strips.py

# each cell is drawn in a folder of its own, since the device generators' cells carry hashed names
layout: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/lvs/%.spice)

# the netlists that LVS matches against the drawn blocks, written here at each build: each block's
# schematic less its lines marked "schematic view" (the strip capacitors and the wire estimates,
# which the drawn cell holds as wiring), with its includes taken from the project's root; no
# capacitor element may remain
build/lvs/%.spice: spice/%.spice
	@mkdir -p build/lvs
	sed -e '1i * written by make from $<, less its schematic view lines: the netlist that LVS matches' \
	  -e '/ \$$ schematic view$$/d' -e 's#^\.include \([^/ ][^ ]*\)$$#.include spice/\1#' $< > $@.new
	! grep -inE "^c|schematic view$$" $@.new
	mv $@.new $@

build/gds/kairn_cdac.gds: $(STRIPS)
build/gds/kairn_cdac.gds build/gds/kairn_bootstrap.gds build/gds/kairn_comparator.gds: layout/kairn_draw.tcl

build/gds/%.gds: layout/%.tcl spice/%.spice
	rm -rf build/gds/$* $@ && mkdir -p build/gds/$*
	cd build/gds/$* && $(MAGIC) $(CURDIR)/layout/$*.tcl </dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@# magic exits 0 after an error in the script, which then stops short of its gds write
	! grep -n "^Error" build/gds/$*/magic.log
	test -s $@ || { echo "$@ was not written, see build/gds/$*/magic.log"; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

# the tests: the measurement code's own tests, then sign-off on every configuration in signoff/
check: test signoff

convert:
	signoff sim signoff/kairn.toml convert --corner tt

# kairn_sar through the stock OpenROAD flow, then its slack, power and area, as the flow bench
flow:
	rm -rf build/flow && mkdir -p build/flow
	SIGNOFF_DIR=build/flow $(PYTHON) -m kairn.flow_bench

# the drawn blocks' own configurations run on one core each beside the converter's, which takes
# the rest; their output follows the converter's
CELL_CONFIGS := $(filter-out signoff/kairn.toml signoff/%.limits.toml,$(wildcard signoff/*.toml))
signoff:
	@mkdir -p build/signoff; status=0; pids=""; \
	for config in $(CELL_CONFIGS); do \
	  log=build/signoff/$$(basename $$config .toml).log; \
	  signoff run -j 1 "$$config" > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/kairn.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CELL_CONFIGS); do cat build/signoff/$$(basename $$config .toml).log; done; \
	exit $$status

# each block's shortest bench at the crossings, outside CI: ss at 1.89 V and 0 C, ff at 1.71 V and
# 100 C, and the passives against the transistors; doc/crossings.rst records the figures
CROSSING_BENCHES := track comparator dac
CROSSINGS := ss_cold@vdd=1.89 ff_hot@vdd=1.71 ss_passives_low ff_passives_high

crossings:
	@mkdir -p build/crossings; status=0; \
	for bench in $(CROSSING_BENCHES); do for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%@*}; at=$${crossing#$$corner}; at=$${at#@}; \
	  name=$$bench-$$corner$${at:+-$$at}; \
	  signoff sim crossings/kairn_crossings.toml $$bench --corner $$corner $${at:+--at $$at} -j 1 \
	    --out build/crossings/$$name > build/crossings/$$name.log 2>&1 || status=1; \
	  echo "$$name: $$(grep -E '^row ' build/crossings/$$name.log | tr '\n' ' ')"; \
	done; done; exit $$status

clean:
	rm -rf build
