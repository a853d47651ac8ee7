# DOUBLED WIRE LOADS
# Every bench with a row at tt, ss and ff, once at the corners' own wire load and once at twice
# it, in one signoff sim run outside CI (about 70 minutes on 6 cores). A run that misses or
# stops still leaves its values, so the table is written whatever the status.
WIRE_CONFIG  := signoff/sairo.toml
WIRE_BENCHES := loop model dco phases power div
WIRE_LOADS   := 1.5e-16,3e-16
WIRE_JOBS    ?= 6

.PHONY: wire-loads wire-loads-table wire-loads-test

wire-loads: cosim
	@mkdir -p build
	@status=0; $(SIGNOFF) sim $(WIRE_CONFIG) $(WIRE_BENCHES) --corner tt,ss,ff --at cwire=$(WIRE_LOADS) \
	  -j $(WIRE_JOBS) --out build/signoff/wire > build/wire-loads.log 2>&1 || status=$$?; \
	  echo "signoff sim exited with $$status (build/wire-loads.log)"; \
	  tclsh tb/wire_loads.tcl

wire-loads-table:
	tclsh tb/wire_loads.tcl

wire-loads-test:
	tclsh tests/all.tcl -file wire_loads.test
