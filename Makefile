# SAIRO build, tests and sign-off
SIGNOFF ?= signoff
CONFIG  := signoff/sairo.toml

.PHONY: all loop beh flow datasheet registers test unit signoff pending plots clean

all: loop

include rtl/rtl.mk
include tests/rtl/seq.mk
include tests/tests.mk
include tests/model/model.mk
include tests/model_loop/model_loop.mk
include tests/noise/noise.mk
include tests/div/div.mk
include tests/crossings/crossings.mk
include tests/wire_loads/wire_loads.mk
include tests/packaged/packaged.mk
include tests/rtl/registers.mk

# MAIN JOB
# The whole transistor loop at the typical corner, with its lock figures.
loop: cosim
	@echo "loop bench at tt: about 30 minutes; its figures grow in build/signoff/sairo.sim.loop/spec/loop/tt/command.log"
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# TESTS
unit: rtl-test seq-test rtl-synth cosim-smoke tcl-test model-test model-loop-test noise-test packaged-test registers-test

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending (items open):"
	@cat signoff/pending

test: cosim unit
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	  echo "signoff/pending (items open):"; cat signoff/pending; exit $$status

# PLOTS
# From the tt runs of the last whole sign-off run
RUNS := build/signoff/sairo/spec
plots:
	python3 -m pip install --quiet matplotlib
	python3 model/plots.py tuning $(RUNS)/dco/tt/dco_tuning.txt doc/plots/tuning_curves.png \
	  --title "DCO bands at tt through the lane buffers (schematic, dco bench)"
	python3 model/plots.py lock $(RUNS)/loop/tt/run/errors.txt doc/plots/lock_transient.png \
	  --title "Whole transistor loop at tt, N = 16 (schematic, loop bench)"
	python3 model/noise.py plot $(RUNS)/model/ss/noise_measured.json doc/plots/phase_noise_ss.png \
	  "DCO phase noise by source, ss, 4.0 GHz (estimate, schematic)"
	python3 model/run.py plots $(RUNS)/model/ss/blocks.json $(RUNS)/model/ss/noise.json doc/plots/model_lock_ss.png
	python3 model/run.py startup $(RUNS)/model/ss/blocks.json $(RUNS)/model/ss/noise.json doc/plots/startup_ss.png

clean:
	rm -rf build

# REGISTER MAP
# doc/registers.md is generated from the register block's RTL
registers:
	tclsh rtl/regmap.tcl -states rtl/sairo_seq.sv rtl/sairo_regs.sv doc/registers.md

# DATASHEET
# The electrical table of doc/datasheet.md from the whole sign-off run in build/, which
# DATASHEET_RUN names in the text (for example "the whole CI run at 79009ef")
DATASHEET_RUN ?= the last whole sign-off run
datasheet:
	tclsh tb/datasheet.tcl -run "$(DATASHEET_RUN)"

# LOGIC FLOW
# The kit's stock OpenROAD flow of the logic, with its own timing and power reports, into build/flow
flow:
	tclsh flow/run.tcl build/flow

# BEHAVIOURAL LOOP
beh: cosim
	tclsh tb/loop_beh.tcl
