# DAC bias noise sets the DCO's white noise

The noise budget at tt puts the DCO's phase noise at 1 MHz at -81.2 dBc/Hz, and the DAC with its bias gives -81.6 dBc/Hz of it. The ring's own devices give about -97.6 dBc/Hz together (noise bench, tt, band 24, integral 157, schematic), and ss and ff look the same (see the noise budget note). The white-FM coefficient is 4.45e-16 s^2/s, about 1.33 ps rms a reference cycle, against the 0.31 ps a cycle that the plan's jitter budget assumed for the ring alone.

The cause is the current mirror that feeds the DAC. The diode `Npdiode` of `sairo_bias` has 128 fins, and the DAC cells that mirror it hold about 4700 fins of the same length at the tt codes, so the diode's channel noise reaches vr multiplied by about 37 in current. The resistor `Rref` and the band switches `Nng4` and `Nng3`, whose on-resistance lies between `vbp` and the cell gates, add noise of the same order. Nothing on `vbp` or on the cell gates filters it, and the vr capacitor only integrates it. The largest white contributions into vr were 3.7e-20 (`Npdiode`), 3.0e-20 (`Nng4`), 1.5e-20 (`Nng3`) and 1.1e-20 A^2/Hz (`Rref`), about 9.5e-20 A^2/Hz in all, against about 3e-22 A^2/Hz for a conducting ring device.

The fix belongs in `sairo_idac` and `sairo_bias`, outside the noise budget's files, and it has not been made. A low-pass on `vbp` (a series resistor into the cell gates and a gate capacitor of a few pF, corner near 1 MHz or below) would remove most of the white part above the corner, and a larger diode ratio would lower the rest. A filter corner inside the loop bandwidth leaves the band below it unfiltered, so the budget must be rerun after the change, and the loop model should take the coefficient from the run, not from the plan's estimate.
