PYTHON ?= python3
BUILD := build/rtl
RTL := rtl/kairn_sar.sv

.PHONY: all rtl logic strips test check convert signoff clean

all: rtl strips

rtl: $(BUILD)/tb_kairn_sar.vvp $(BUILD)/tb_kairn_reset.vvp $(BUILD)/kairn_sar_cosim.vvp

$(BUILD)/%.vvp: $(RTL) rtl/%.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s $* -o $@ $^

$(BUILD)/kairn_sar_cosim.vvp: $(RTL) bench/kairn_sar_cosim.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s kairn_sar_cosim -o $@ $^

logic: $(BUILD)/tb_kairn_sar.vvp $(BUILD)/tb_kairn_reset.vvp
	vvp -n $(BUILD)/tb_kairn_sar.vvp
	vvp -n $(BUILD)/tb_kairn_reset.vvp

strips:
	$(PYTHON) layout/kairn_strips.py

test:
	$(PYTHON) -m pytest -q tests

# the tests: the measurement code's own tests, then sign-off on every configuration in signoff/
check: test signoff

convert:
	signoff sim signoff/kairn.toml convert --corner tt

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case "$$config" in *.limits.toml) continue ;; esac; \
	  signoff run "$$config" || status=1; \
	done; exit $$status

clean:
	rm -rf build
