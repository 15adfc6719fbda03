PYTHON ?= .venv/bin/python
BUILD := build
COSIM := $(BUILD)/cosim

.PHONY: all gmid cosim gds extract layout-png rtl-test rtl-reset pytest signoff test run hold-droop switch-ron crossings comparator-offset-spread plots clean

all: cosim gmid

gmid:
	$(PYTHON) -m sapmon.gmid --out $(BUILD)/gmid

# vlnggen names its library after a .v source, so the SystemVerilog is copied under that name
$(COSIM)/%.so: $(COSIM)/%.v
	cd $(COSIM) && rm -rf $*_obj_dir && ngspice -- vlnggen -sv $*.v > $*.vlnggen.log 2>&1 && test -f $*.so

$(COSIM)/sar_logic_cosim.v: rtl/sar_logic_cosim.sv rtl/sar_logic.sv
	mkdir -p $(COSIM)
	cat rtl/sar_logic.sv rtl/sar_logic_cosim.sv > $@

$(COSIM)/sar_tester.v: benches/sar_tester.sv
	mkdir -p $(COSIM)
	cp $< $@

$(COSIM)/sar_port_bench.v: rtl/sar_logic.sv benches/sar_tester.sv benches/sar_port_bench.sv
	mkdir -p $(COSIM)
	cat $^ > $@

cosim: $(COSIM)/sar_logic_cosim.so $(COSIM)/sar_tester.so $(COSIM)/sar_port_bench.so

$(BUILD)/rtl/tb_sar_logic: rtl/sar_logic.sv tests/rtl/tb_sar_logic.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $^

rtl-test: $(BUILD)/rtl/tb_sar_logic
	cd $(BUILD)/rtl && vvp -n tb_sar_logic

# the reset part of the logic bench, as the sign-off figure
rtl-reset: $(BUILD)/rtl/tb_sar_logic
	@cd $(BUILD)/rtl && vvp -n tb_sar_logic > reset.log && grep '^reset_unknowns = ' reset.log

# droop of the held input over ten clocks at the leakiest corner, against a quarter LSB
hold-droop: extract
	$(PYTHON) -m sapmon.spice benches/hold_droop.sp --corner ff_hot --folder $(BUILD)/hold_droop

# on-resistance of the sampling switch at 0, 0.5 and 1.0 V input at the slowest corner
switch-ron: extract
	$(PYTHON) -m sapmon.spice benches/switch_ron.sp --corner ss_cold --folder $(BUILD)/switch_ron

gds:
	$(PYTHON) layout/sar_dac.py $(BUILD)/gds/sar_dac.gds

# the array as Magic extracts it, for design runs outside sign-off
extract: gds
	signoff extract signoff/sar_dac.toml

layout-png: gds
	$(PYTHON) layout/plot.py $(BUILD)/gds/sar_dac.gds doc/figures/sar_dac_layout.png

# datasheet curves from the tt codes of the last sign-off run; LABEL names that run
plots:
	test -n "$(LABEL)" || { echo "make plots LABEL='the run that made the codes'" >&2; exit 1; }
	$(PYTHON) -m sapmon.plots --sine $(BUILD)/signoff/sapmon/spec/sine/tt/codes.txt \
	  --dc $(BUILD)/signoff/sapmon/spec/dc_codes/tt/codes.txt --label "$(LABEL)"

# comparator thresholds on 50 mismatch seeds at tt, three runs side by side
comparator-offset-spread: extract
	$(PYTHON) -m sapmon.offset_spread --corner tt --seeds 50 --workers 3 --folder $(BUILD)/comparator_offset_spread

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim gds
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: pytest rtl-test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the dc_codes deck at tt: inputs in volts and their codes
run: cosim
	signoff sim signoff/sapmon.toml dc_codes --corner tt
	@cat $(BUILD)/signoff/sapmon.sim.dc_codes/spec/dc_codes/tt/codes.txt

clean:
	rm -rf $(BUILD)

# each block's shortest bench at the crossings of the ranges, table into doc/notes/crossings.rst
crossings: extract
	$(PYTHON) -m sapmon.crossings --folder $(BUILD)/crossings
