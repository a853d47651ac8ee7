# Divider phase in the loop model

The loop model counts the falling edges of `divclk` in each reference cycle from a divider phase, and the logic's missing-reference detector takes them. That phase advanced by the reference period times the DCO's integral-path frequency over N, while the edge error also took the P bank's moves and the ring noise. In lock under a temperature ramp the P path leans one way for a long time, so the two parted. In the temperature ramp from 125 to -40 °C at ff (blocks and noise of the whole run at ce11799), after 74,301 cycles the phase had walked half a divider cycle off while the edge error stayed under 3 ps, the falls came two in one cycle and none in the next, and each pair sampled the reference toggle at the same value. After eight such falls the detector reported a missing reference and `lock` fell, so `drift_temperature` read one loss of lock at ff.

The divider phase now advances by the reference period over the divider's own period of that cycle, the same period that moves the edge error. The model test `test_falls_stay_with_the_edge_under_a_ramp` ramps the stub DCO by 2 kHz a cycle for 40,000 cycles: the divider's rising edges stayed within 0.002 of a cycle of the reference edge, against 0.5 with the old phase.

With the blocks and noise of the same run, the drift cases (`drift_figures`, outside the bench) then gave no loss of lock and no band search at tt, ss and ff, with 10, 19 and 4 band steps in lock.
