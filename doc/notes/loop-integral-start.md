# Integral path in the loop run

The first transistor loop started within a fraction of a MHz of 4.0 GHz, so its integral word hardly moved in 40 cycles and a reversed integral sign would have passed every loop row. The loop run now starts with the integral strap a few LSB off the code that the trim runs find, and the bench prints the word's integer part (dout word[19:12]) at the first and the last reference edge as `loop.integ_first` and `loop.integ_last`. The bench fails when the word did not move, or moved away from the trimmed code.

The acquisition gear moves the word by one whole LSB a cycle (`gear_step`) and ends when the spiral has closed, so the word at the end of the run shows what the gear and `ki` removed.

## Sign of the start offset

The start edge is placed with the divider 36 ps ahead of the reference (less the BBPD offset). The first version started 3 LSB slow (tt, ss, schematic, loop bench). A slow DCO lets a leading divider fall back by itself, so the two errors cancelled. During the gear the word went down 7 LSB while `bb` was 1 and came back up as the spiral closed, and it ended at its strap code at both corners (163 at tt, 159 at ss), 3 LSB under the trimmed code. The loop still locked (lock error 2.6 ps at tt and 2.1 ps at ss), with `bb` at 1 for 6 of the 20 judged cycles, so the P path held the rest of the frequency error. The bench failed both corners for an unmoved word, as it should.

The run now starts 3 LSB fast, so the frequency error adds to the lead and only the integral path can remove it. A reversed integral sign would push the word further up, and the bench would fail it.
