# Paths are relative to the project root, where this file is included or run with -f.
# The including Makefile keeps its own default goal.
RTL_SAVED_GOAL := $(.DEFAULT_GOAL)

RTL_CORE_SOURCES := rtl/sairo_core.sv rtl/sairo_regs.sv rtl/sairo_seq.sv rtl/sairo_dlf.sv \
  rtl/sairo_pico.sv rtl/sairo_dsm.sv
RTL_COSIM_SOURCES := rtl/sairo_cosim.v $(RTL_CORE_SOURCES)
RTL_BUILD ?= build
RTL_COSIM_DIR := $(RTL_BUILD)/cosim
RTL_TEST_DIR := $(RTL_BUILD)/rtl-test
RTL_SYNTH_DIR := $(RTL_BUILD)/rtl-synth
RTL_SCRIPTS ?= $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts)

.PHONY: cosim cosim-smoke rtl-lint rtl-test rtl-synth

# LINT
rtl-lint:
	verilator --lint-only -Wall --top-module sairo_core $(RTL_CORE_SOURCES)
	verilator --lint-only -Wall --top-module sairo_cosim $(RTL_COSIM_SOURCES)

# SELF-CHECK
$(RTL_TEST_DIR)/tb_sairo_core: tests/rtl/tb_sairo_core.sv tests/rtl/tb_main.cpp $(RTL_COSIM_SOURCES) rtl/rtl.mk
	rm -rf $(RTL_TEST_DIR)
	mkdir -p $(RTL_TEST_DIR)
	verilator --cc --exe --build --timing --timescale 1ns/1ps -CFLAGS -DVL_USER_FINISH \
	  --top-module tb_sairo_core --Mdir $(RTL_TEST_DIR) -o tb_sairo_core \
	  $(abspath tests/rtl/tb_main.cpp) tests/rtl/tb_sairo_core.sv $(RTL_COSIM_SOURCES) \
	  > $(RTL_TEST_DIR)/build.log 2>&1 || { tail -40 $(RTL_TEST_DIR)/build.log; exit 1; }

rtl-test: rtl-lint $(RTL_TEST_DIR)/tb_sairo_core
	$(RTL_TEST_DIR)/tb_sairo_core

# SYNTHESIS CHECK
rtl-synth:
	mkdir -p $(RTL_SYNTH_DIR)
	yosys -q -l $(RTL_SYNTH_DIR)/yosys.log -p "read_slang $(RTL_CORE_SOURCES) --top sairo_core; \
	  synth -top sairo_core; check -assert; tee -o $(RTL_SYNTH_DIR)/stat.txt stat"
	grep -E '^ +[0-9]+ +cells$$' $(RTL_SYNTH_DIR)/stat.txt

# D_COSIM LIBRARY
# vlnggen takes its shim from ./src when that exists. ngspice's own shim shifts an int by
# the bit index, which breaks every port bit above 30, so a copy with 64-bit shifts is used.
# The copy also keeps the Verilator context alive after setup, where the original frees it.
$(RTL_COSIM_DIR)/src/verilator_shim.cpp: $(RTL_SCRIPTS)/src/verilator_shim.cpp rtl/rtl.mk
	rm -rf $(RTL_COSIM_DIR)
	mkdir -p $(RTL_COSIM_DIR)/src
	cp -r $(RTL_SCRIPTS)/src/ngspice $(RTL_SCRIPTS)/src/verilator_main.cpp $(RTL_COSIM_DIR)/src/
	sed -e 's/(1 << /((uint64_t)1 << /g' \
	    -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
	    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
	    $< > $@.tmp
	! grep -q '(1 << ' $@.tmp
	grep -q 'VerilatedContext \*contextp = new VerilatedContext;' $@.tmp
	grep -q 'new Vlng{contextp}' $@.tmp
	mv $@.tmp $@

$(RTL_COSIM_DIR)/sairo_cosim.so: $(RTL_COSIM_DIR)/src/verilator_shim.cpp $(RTL_COSIM_SOURCES)
	rm -rf $(RTL_COSIM_DIR)/sairo_cosim_obj_dir $@
	cd $(RTL_COSIM_DIR) && ngspice vlnggen -- --top-module sairo_cosim \
	  $(abspath $(RTL_COSIM_SOURCES)) > vlnggen.log 2>&1 || { tail -40 vlnggen.log; exit 1; }
	@# vlnggen quits with status 0 when Verilator fails, so the library itself is the check.
	@test -f $@ || { tail -40 $(RTL_COSIM_DIR)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

cosim: $(RTL_COSIM_DIR)/sairo_cosim.so

# The smoke deck prints cosim_smoke_failures; only a printed 0 passes.
cosim-smoke: $(RTL_COSIM_DIR)/sairo_cosim.so
	printf 'set num_threads=1\n' > $(RTL_COSIM_DIR)/.spiceinit
	cd $(RTL_COSIM_DIR) && ngspice -b $(abspath tests/rtl/cosim_smoke.sp) > cosim_smoke.log 2>&1 \
	  || { tail -40 cosim_smoke.log; exit 1; }
	grep -E '^(smoke_|cosim_smoke_)' $(RTL_COSIM_DIR)/cosim_smoke.log
	grep -q '^cosim_smoke_failures = 0$$' $(RTL_COSIM_DIR)/cosim_smoke.log

.DEFAULT_GOAL := $(RTL_SAVED_GOAL)
