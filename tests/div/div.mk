# DIVIDER AT 3.0 GHZ
# No row reads the divlow bench, so a whole sign-off run leaves it out. Each corner starts five
# ngspice at once, and -j 1 runs the corners one after another to keep it at five.
.PHONY: divlow
divlow:
	$(SIGNOFF) sim $(CONFIG) divlow --corner tt,ss,ff -j 1 --out build/signoff/divlow
