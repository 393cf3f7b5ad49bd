# CHIP-LEVEL MODEL
BUILD ?= build
MODEL_DIR := $(BUILD)/model
MODEL_BIN := $(MODEL_DIR)/ortolan_slot_model_tb
MODEL_SOURCES := model/ortolan_slot_model_tb.sv model/ortolan_slot_model.sv model/sar_core_model.sv rtl/sar_ctrl.sv rtl/clock_gate.sv rtl/decision_bit.sv

.PHONY: model

model: $(MODEL_BIN)

# Decision delays and tracking steps are read at run time, hence ZERODLY. The core model reacts to
# every change of dp and dn, which sar_ctrl also registers, hence SYNCASYNCNET.
$(MODEL_BIN): $(MODEL_SOURCES) model/model.mk
	rm -rf $(MODEL_DIR)/obj
	mkdir -p $(MODEL_DIR)
	verilator --binary --timing -Wall -Wno-ZERODLY -Wno-SYNCASYNCNET -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-UNUSEDPARAM \
	  --top-module ortolan_slot_model_tb -Mdir $(MODEL_DIR)/obj -o model_tb $(MODEL_SOURCES) > $(MODEL_DIR)/verilator.log 2>&1 \
	  || { tail -30 $(MODEL_DIR)/verilator.log; exit 1; }
	cp $(MODEL_DIR)/obj/model_tb $@
