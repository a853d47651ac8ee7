# CROSSING RUNS
# Each block's shortest bench at the crossing corners of tb/crossings.toml, once and outside CI.
# A run leaves build/crossings/BENCH-CORNER.rc (exit status, wall seconds and configuration) even
# when it fails, so make goes on to the next run. Delete that file to run it again. The div and
# phases benches start four or five ngspice at once, so keep make at -j 1 while one is due.
CROSS_CONFIG  := tb/crossings.toml
CROSS_BENCHES := bias bbpd dco phases div divlow
CROSS_CORNERS := ss_cold ff_hot_low ss_passives_low ff_passives_high ss_cold_passives_low
CROSS_RUNS    := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),build/crossings/$(b)-$(c).rc))

.PHONY: crossings crossings-table crossings-test $(foreach b,$(CROSS_BENCHES),crossings-$(b))

crossings: $(CROSS_RUNS)
	tclsh tb/crossings.tcl -benches "$(CROSS_BENCHES)" -corners "$(CROSS_CORNERS)"

# The table and doc/crossings.csv from the runs there are, missing ones listed as not run
crossings-table:
	tclsh tb/crossings.tcl -benches "$(CROSS_BENCHES)" -corners "$(CROSS_CORNERS)"

$(foreach b,$(CROSS_BENCHES),crossings-$(b)): crossings-%:
	$(MAKE) $(foreach c,$(CROSS_CORNERS),build/crossings/$*-$(c).rc)

build/crossings/%.rc:
	@mkdir -p build/crossings
	@bench=$(word 1,$(subst -, ,$*)); corner=$(word 2,$(subst -, ,$*)); \
	  echo "crossing run: $$bench at $$corner"; \
	  start=$$(date +%s); status=0; \
	  $(SIGNOFF) sim $(CROSS_CONFIG) $$bench --corner $$corner --out build/signoff/crossings-$* \
	    > build/crossings/$*.log 2>&1 || status=$$?; \
	  echo "status=$$status wall_s=$$(( $$(date +%s) - start )) config=$(CROSS_CONFIG)" > $@; \
	  tail -n 3 build/crossings/$*.log

crossings-test:
	tclsh tests/all.tcl -file crossings.test
