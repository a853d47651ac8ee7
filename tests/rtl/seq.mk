# Paths are relative to the project root, where this file is included or run with -f.
# The including Makefile keeps its own default goal.
SEQ_SAVED_GOAL := $(.DEFAULT_GOAL)

SEQ_SOURCES := rtl/sairo_seq.sv
SEQ_BUILD ?= build
SEQ_TEST_DIR := $(SEQ_BUILD)/seq-test
SEQ_SYNTH_DIR := $(SEQ_BUILD)/seq-synth

.PHONY: seq-lint seq-test seq-synth

# LINT
# Icarus is the simulator of the four-state reset test, so the source must compile there too.
seq-lint:
	verilator --lint-only -Wall --top-module sairo_seq $(SEQ_SOURCES)
	mkdir -p $(SEQ_TEST_DIR)
	iverilog -g2012 -o $(SEQ_TEST_DIR)/lint.vvp $(SEQ_SOURCES)

# SELF-CHECK
$(SEQ_TEST_DIR)/verilator/tb_sairo_seq: tests/rtl/tb_sairo_seq.sv tests/rtl/tb_seq_main.cpp $(SEQ_SOURCES) tests/rtl/seq.mk
	rm -rf $(SEQ_TEST_DIR)/verilator
	mkdir -p $(SEQ_TEST_DIR)/verilator
	verilator --cc --exe --build --timing --timescale 1ns/1ps -CFLAGS -DVL_USER_FINISH \
	  --top-module tb_sairo_seq --Mdir $(SEQ_TEST_DIR)/verilator -o tb_sairo_seq \
	  $(abspath tests/rtl/tb_seq_main.cpp) $(SEQ_SOURCES) tests/rtl/tb_sairo_seq.sv \
	  > $(SEQ_TEST_DIR)/verilator.log 2>&1 || { tail -40 $(SEQ_TEST_DIR)/verilator.log; exit 1; }

$(SEQ_TEST_DIR)/tb_sairo_seq.vvp: tests/rtl/tb_sairo_seq.sv $(SEQ_SOURCES) tests/rtl/seq.mk
	mkdir -p $(SEQ_TEST_DIR)
	iverilog -g2012 -o $@ $(SEQ_SOURCES) tests/rtl/tb_sairo_seq.sv

# Verilator runs two-state, so the same testbench also runs in Icarus, where an unknown
# output fails. vvp exits with 0 whatever the checks say, so its last line is the verdict.
seq-test: seq-lint $(SEQ_TEST_DIR)/verilator/tb_sairo_seq $(SEQ_TEST_DIR)/tb_sairo_seq.vvp
	$(SEQ_TEST_DIR)/verilator/tb_sairo_seq
	vvp -n $(SEQ_TEST_DIR)/tb_sairo_seq.vvp > $(SEQ_TEST_DIR)/icarus.log 2>&1 \
	  || { tail -40 $(SEQ_TEST_DIR)/icarus.log; exit 1; }
	grep -v '\$$finish called' $(SEQ_TEST_DIR)/icarus.log | tail -1 | sed 's/^/icarus: /'
	grep -v '\$$finish called' $(SEQ_TEST_DIR)/icarus.log | tail -1 | grep -Eq '^[1-9][0-9]* passed, 0 failed$$'

# SYNTHESIS CHECK
seq-synth:
	mkdir -p $(SEQ_SYNTH_DIR)
	yosys -q -l $(SEQ_SYNTH_DIR)/yosys.log -p "read_slang $(SEQ_SOURCES) --top sairo_seq; \
	  synth -top sairo_seq; check -assert; tee -o $(SEQ_SYNTH_DIR)/stat.txt stat"
	grep -E '^ +[0-9]+ +cells$$' $(SEQ_SYNTH_DIR)/stat.txt

.DEFAULT_GOAL := $(SEQ_SAVED_GOAL)
