# Paths are relative to the project root, where this file is included or run with -f.
# The including Makefile keeps its own default goal.
REGISTERS_SAVED_GOAL := $(.DEFAULT_GOAL)

REGISTERS_BUILD ?= build
REGISTERS_TEST_DIR := $(REGISTERS_BUILD)/registers-test

.PHONY: registers-test

# The field table is made afresh from the RTL on every run, so a stale one never passes.
# vvp exits with 0 whatever the checks say, so its last line is the verdict.
registers-test:
	rm -rf $(REGISTERS_TEST_DIR)
	mkdir -p $(REGISTERS_TEST_DIR)
	tclsh rtl/regmap.tcl -svh $(REGISTERS_TEST_DIR)/fields.svh rtl/sairo_regs.sv \
	  $(REGISTERS_TEST_DIR)/registers.md
	iverilog -g2012 -I $(REGISTERS_TEST_DIR) -o $(REGISTERS_TEST_DIR)/tb_sairo_regs.vvp \
	  rtl/sairo_regs.sv tests/rtl/tb_sairo_regs.sv
	vvp -n $(REGISTERS_TEST_DIR)/tb_sairo_regs.vvp > $(REGISTERS_TEST_DIR)/icarus.log 2>&1 \
	  || { tail -40 $(REGISTERS_TEST_DIR)/icarus.log; exit 1; }
	@# A runtime error of vvp, such as a compare it cannot make, is printed and skipped.
	! grep -n 'ERROR' $(REGISTERS_TEST_DIR)/icarus.log
	grep -v '\$$finish called' $(REGISTERS_TEST_DIR)/icarus.log | tail -1 | sed 's/^/registers: /'
	grep -v '\$$finish called' $(REGISTERS_TEST_DIR)/icarus.log | tail -1 | grep -Eq '^[1-9][0-9]* passed, 0 failed$$'

.DEFAULT_GOAL := $(REGISTERS_SAVED_GOAL)
