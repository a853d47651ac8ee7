# DAC bias noise sets the DCO's white noise

The noise budget at tt puts the DCO's phase noise at 1 MHz at -81.2 dBc/Hz, and the DAC with its bias gives -81.6 dBc/Hz of it. The ring's own devices give about -97.6 dBc/Hz together (noise bench, tt, band 24, integral 157, schematic), and ss and ff look the same (see the noise budget note). The white-FM coefficient is 4.45e-16 s^2/s, about 1.33 ps rms a reference cycle, against the 0.31 ps a cycle that the plan's jitter budget assumed for the ring alone.

The cause is the current mirror that feeds the DAC. The diode `Npdiode` of `sairo_bias` has 128 fins, and the DAC cells that mirror it hold about 4700 fins of the same length at the tt codes, so the diode's channel noise reaches vr multiplied by about 37 in current. The resistor `Rref` and the band switches `Nng4` and `Nng3`, whose on-resistance lies between `vbp` and the cell gates, add noise of the same order. Nothing on `vbp` or on the cell gates filters it, and the vr capacitor only integrates it. The largest white contributions into vr were 3.7e-20 (`Npdiode`), 3.0e-20 (`Nng4`), 1.5e-20 (`Nng3`) and 1.1e-20 A^2/Hz (`Rref`), about 9.5e-20 A^2/Hz in all, against about 3e-22 A^2/Hz for a conducting ring device.

The fix has been made in `sairo_bias` and `sairo_idac` (see the note on lower DAC and bias noise). The bias diode is now 2560 fins at 3.1 mA, with `Rref`, the follower and the copy branch scaled to keep `vbp` and the current a fin where they were, and the band pass devices are one fin for every 3.4 cell fins. The DAC and bias thermal term at tt fell from -81.6 to -92.9 dBc/Hz at 1 MHz, and the white-FM coefficient from 4.45e-16 to 4.23e-17 s^2/s (0.41 ps rms a reference cycle). The bias now draws 3.4 mA more (2.4 mW at tt). A low-pass on `vbp` was not added, because the 128 ns bias settle puts its corner above about 7 MHz, where it does nothing at 1 MHz, and the loop model should take the coefficient from the noise bench, not from the plan's estimate.
