# sar_ctrl netlist from Yosys, as Verilog and as SPICE of kit cells

PDK_ROOT ?= /opt/pdk
LOGIC_BUILD ?= build/logic
LOGIC_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: netlist

netlist: $(LOGIC_BUILD)/sar_ctrl.spice

$(LOGIC_BUILD)/sar_ctrl.v $(LOGIC_BUILD)/sar_ctrl.json $(LOGIC_BUILD)/sar_ctrl_stat.txt &: \
		rtl/sar_ctrl.sv syn/sar_ctrl.tcl
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp LIBERTY=$(LOGIC_LIBERTY) OUT_DIR=$(LOGIC_BUILD) RTL=rtl/sar_ctrl.sv \
		yosys -q -l $(LOGIC_BUILD)/yosys.log -c syn/sar_ctrl.tcl

$(LOGIC_BUILD)/sar_ctrl.spice: $(LOGIC_BUILD)/sar_ctrl.json $(LOGIC_BUILD)/sar_ctrl_stat.txt \
		tools/yosys_to_spice.py tools/wire_estimate.py
	python3 tools/yosys_to_spice.py $< --stat $(LOGIC_BUILD)/sar_ctrl_stat.txt --cells $(LOGIC_CELLS) \
		--top sar_ctrl -o $@
