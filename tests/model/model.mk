# Paths are relative to the project root, where this file is included or run with -f.
# The including Makefile keeps its own default goal.
MODEL_SAVED_GOAL := $(.DEFAULT_GOAL)

MODEL_RTL_SOURCES := rtl/sairo_cosim.v rtl/sairo_core.sv rtl/sairo_regs.sv rtl/sairo_seq.sv \
  rtl/sairo_dlf.sv rtl/sairo_pico.sv rtl/sairo_dsm.sv
MODEL_BUILD ?= build
MODEL_TEST_DIR := $(MODEL_BUILD)/model-test

.PHONY: model-test

# RECORDING BENCH
# The analog's delays are computed at run time, which Verilator warns of as ZERODLY.
$(MODEL_TEST_DIR)/tb_record: tests/model/tb_record.sv tests/logic/logic_analog.sv \
    $(MODEL_RTL_SOURCES) tests/model/model.mk
	rm -rf $(MODEL_TEST_DIR)
	mkdir -p $(MODEL_TEST_DIR)
	verilator --binary --timing -j 2 -Wno-ZERODLY --top-module tb_record --Mdir $(MODEL_TEST_DIR) \
	  -o tb_record tests/logic/logic_analog.sv tests/model/tb_record.sv $(MODEL_RTL_SOURCES) \
	  > $(MODEL_TEST_DIR)/build.log 2>&1 || { tail -40 $(MODEL_TEST_DIR)/build.log; exit 1; }

# BIT-EXACT REPLAY
# The record is made afresh on every run, so a stale one never passes.
model-test: $(MODEL_TEST_DIR)/tb_record
	rm -f $(MODEL_TEST_DIR)/record.txt
	$(MODEL_TEST_DIR)/tb_record +record=$(MODEL_TEST_DIR)/record.txt \
	  > $(MODEL_TEST_DIR)/record.log 2>&1 \
	  || { tail -20 $(MODEL_TEST_DIR)/record.log; exit 1; }
	grep '^record:' $(MODEL_TEST_DIR)/record.log
	python3 tests/model/test_replay.py $(MODEL_TEST_DIR)/record.txt

.DEFAULT_GOAL := $(MODEL_SAVED_GOAL)
