# CO-SIMULATION LIBRARY AND LOGIC TESTBENCH
BUILD ?= build
PDK_ROOT ?= /opt/pdk
COSIM_DIR := $(BUILD)/cosim
COSIM_SO := $(COSIM_DIR)/sar_ctrl_cosim.so
NGSPICE_SCRIPTS ?= /usr/local/share/ngspice/scripts
RTL_TB_DIR := $(BUILD)/rtl_tb
SYNTH_DIR := $(BUILD)/sar_ctrl_synth
SG13G2_TYP_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SAR_CTRL_RTL := rtl/sar_ctrl.sv rtl/clock_gate.sv rtl/decision_bit.sv

.PHONY: cosim rtl_tb sar_ctrl_synth

cosim: $(COSIM_SO)

# The stock verilator_shim.cpp shifts an int by the bit number, so bits 31 and
# up of the 37-bit output vector come out wrong. We build against a copy with
# 64-bit shifts, found first on the sourcepath set in the folder's .spiceinit
# (setcs, because set lowercases the value and the path may hold capitals).
# vlnggen names the library after a .v source and refuses a folder holding an
# inputs.h, so the wrapper is copied in under that name and the folder is fresh.
$(COSIM_SO): $(SAR_CTRL_RTL) rtl/sar_ctrl_cosim.sv rtl/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp -r $(NGSPICE_SCRIPTS)/src $(COSIM_DIR)/shim
	sed -i 's/(1 << /(1ULL << /g' $(COSIM_DIR)/shim/verilator_shim.cpp
	@grep -q '(1 << ' $(COSIM_DIR)/shim/verilator_shim.cpp && { echo "shim patch incomplete"; exit 1; } || true
	echo 'setcs sourcepath = ( $(abspath $(COSIM_DIR))/shim $$sourcepath )' > $(COSIM_DIR)/.spiceinit
	cp rtl/sar_ctrl_cosim.sv $(COSIM_DIR)/sar_ctrl_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module sar_ctrl_cosim -Wall \
	  $(abspath $(SAR_CTRL_RTL)) sar_ctrl_cosim.v > vlnggen.log 2>&1 || true
	@grep -q '$(abspath $(COSIM_DIR))/shim/verilator_shim.cpp' $(COSIM_DIR)/vlnggen.log \
	  || { tail -20 $(COSIM_DIR)/vlnggen.log; echo "patched shim not used"; rm -f $@; exit 1; }
	@test -s $@ || { tail -20 $(COSIM_DIR)/vlnggen.log; echo "no $@"; exit 1; }

# LOGIC TESTBENCH
rtl_tb: $(SAR_CTRL_RTL) tb/sar_ctrl_tb.sv
	mkdir -p $(RTL_TB_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $(RTL_TB_DIR)/sar_ctrl_tb.vvp tb/sar_ctrl_tb.sv $(SAR_CTRL_RTL)
	vvp -n $(RTL_TB_DIR)/sar_ctrl_tb.vvp | tee $(RTL_TB_DIR)/sar_ctrl_tb.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(RTL_TB_DIR)/sar_ctrl_tb.log

# SYNTHESIS CHECK
# The library has only a reset-to-0 flip-flop without enable, so dfflegalize
# comes before dfflibmap. The run fails on any latch.
sar_ctrl_synth: $(SAR_CTRL_RTL)
	mkdir -p $(SYNTH_DIR)
	yosys -q -l $(SYNTH_DIR)/yosys.log -p "read_liberty -lib $(SG13G2_TYP_LIB); \
	  read_slang -D SYNTHESIS $(SAR_CTRL_RTL) --top sar_ctrl; hierarchy -check -top sar_ctrl; synth -top sar_ctrl -flatten; \
	  select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*; \
	  dfflegalize -cell \$$_DFF_PN0_ 01; dfflibmap -liberty $(SG13G2_TYP_LIB); abc -liberty $(SG13G2_TYP_LIB); \
	  opt_clean -purge; check -assert; tee -o $(SYNTH_DIR)/stat.txt stat -liberty $(SG13G2_TYP_LIB); \
	  write_verilog -noattr $(SYNTH_DIR)/sar_ctrl.v"
	@grep -E '^ +[0-9]+ .* cells$$' $(SYNTH_DIR)/stat.txt
