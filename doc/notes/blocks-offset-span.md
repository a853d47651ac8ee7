# Offset search span in requested skew

To save passes, the block measurements first searched the detector's offset over ±10 ps to 0.7 ps. Both the tt and the ss runs failed with "the decision did not change within 10 ps of zero skew" (blocks bench, schematic). The search steps the skew it asks of the reference source, and at tt the skew measured at the detector's pins is 11.5 ps lower than the one asked, so the switch at 1.65 ps at the pins lies at about 13 ps asked.

The search now spans ±20 ps to 1.3 ps, which still takes five passes. The offset is the mean of the skews measured at the pins on both sides of the switch, so its error is within about ±0.7 ps, well inside what the model needs from it.
