PYTHON ?= .venv/bin/python
BUILD := build
COSIM := $(BUILD)/cosim

.PHONY: all gmid cosim rtl-test pytest signoff test run hold-droop clean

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

cosim: $(COSIM)/sar_logic_cosim.so $(COSIM)/sar_tester.so

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: pytest rtl-test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

run: cosim
	$(PYTHON) -m sapmon.converter convert --corner tt --input 0.3 --folder $(BUILD)/run

clean:
	rm -rf $(BUILD)
