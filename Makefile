PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
BUILD := build/rtl

# abc hangs when TMPDIR is long or TERM is unset
export TMPDIR := /tmp
export TERM ?= xterm

.PHONY: all rtl test clean

all: rtl

rtl: $(BUILD)/diecal_ctrl.spice

$(BUILD)/diecal_ctrl.json $(BUILD)/diecal_ctrl.v: rtl/diecal_ctrl.sv
	mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/yosys.log -p "\
	  read_liberty -lib $(LIBERTY); \
	  read_slang rtl/diecal_ctrl.sv --top diecal_ctrl; \
	  hierarchy -check -top diecal_ctrl; \
	  synth -top diecal_ctrl -flatten; \
	  dfflibmap -liberty $(LIBERTY); \
	  abc -liberty $(LIBERTY); \
	  opt -purge; \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt_clean -purge; \
	  check -assert; \
	  stat -liberty $(LIBERTY); \
	  write_verilog -noattr $(BUILD)/diecal_ctrl.v; \
	  write_json $(BUILD)/diecal_ctrl.json"

$(BUILD)/diecal_ctrl.spice: $(BUILD)/diecal_ctrl.json rtl/netlist_to_spice.py
	python3 rtl/netlist_to_spice.py $(BUILD)/diecal_ctrl.json $(CELL_SPICE) diecal_ctrl $@

test:
	python3 -m pytest -q tests

clean:
	rm -rf $(BUILD)
