# Band step in lock

The integral DAC spans about 2.3 band steps, so temperature and supply drift can walk the integral word to a rail while the loop is locked. Without help the loop then slips, the sequencer sees the loss near a rail and starts a band search, and lock is lost for about 600 cycles. The logic now moves the band by one before that happens and carries on in lock.

## Rule

While locked, not in hold, with the gear off and no step in progress, the sequencer steps the band when the word's integer part is at or above 230 (band up, unless the band is 63) or at or below 24 (band down, unless the band is 0). It decides at one edge and makes the step at the next, where three things change together:

- `band` moves by one,
- the integral word moves the other way by the BAND register's band step (bits 15:8, integral LSB, reset value 115), clamped as usual,
- the acquisition gear starts from the new word, with `kpen` at 0x7f and `gear_step` a cycle.

For the 32 cycles after the decision the gear is kept on whatever its closure rule says, and the run counter of the loss-of-lock detector is held at zero, so lock stays set. After that the gear closes by its own rule and runs are counted afresh. The frequency check restarts at the step, so its window opens four cycles after the new codes.

Because a band step (about 115 LSB) is well short of the 206 LSB between the thresholds, a step lands the word near mid-range (about 115 after a step up, 139 after a step down) and cannot trigger the opposite step. The thresholds lie 15 LSB inside the rail rule (9 and 245), which starts a band search when lock is lost near a rail, so a word that keeps drifting after a step at band 0 or 63 still ends in a search. A band step of 0 turns the rule off.

The stored step cannot match every corner: the band step is 113.2 LSB at ff, 114.7 at tt and 117.8 at ss (first loop, schematic, as quoted in "Design review of the SAIRO plan", section "Review of the changed plan"). The miss of up to about 4.6 LSB (1.6 MHz at ss) is what the gear is kept on for. At 1 LSB a cycle it removes the miss within a few cycles while the full P bank holds the phase, where `ki` = 64 alone would need several hundred cycles and the phase would walk past the run limit.

## Changes

| file | change |
|---|---|
| `rtl/sairo_seq.sv` | `shift_enable` in, `shift_up`, `shift_down`, `shifting` out, the decision in LOCKED, the band move, the run counter held |
| `rtl/sairo_dlf.sv` | `shift_up`, `shift_down`, `shifting`, `band_step` in, the word move above hold, the gear kept on |
| `rtl/sairo_regs.sv` | BAND bits 15:8 as `band_step`, read back with the band |
| `rtl/sairo_core.sv` | wiring, `shift_enable` = band step nonzero |

The wrapper's `din` and `dout` are unchanged. The sequencer's port list grows by the four signals above.

## What was run

- `make seq-test`: the sequencer self-check has a band-step case (no step at 229 or 25, one step up at 230 with one `acquire` pulse at the same edge, a run of 20 inside the 32 cycles without loss, a run of 9 after them losing lock, one step down at 24, none in hold, none with the rule off). 142 passed, 0 failed in Verilator and Icarus.
- `make rtl-test`: the core self-check starts locked at word 231 and sees the band, the word (less 0x73000) and the gear change at one edge, the gear on with lock held for 32 cycles and closing after, and no step after a BAND write with a step of 0. Its reference model of the word follows the step. The two rail cases write a band step of 0 first, because a locked word at the rail now steps the band. 190 passed, 0 failed.
- `make -f tests/model/model.mk model-test`: the recorded closed loop around the logic bench's behavioural analog (band step 113.7 LSB against the stored 115) drifts at 20 kHz a cycle in track with `ki` = 400. It made two steps up and two down with lock held throughout, and the same drift with a band step of 0 lost lock and went to band search. The model replays every edge bit-exact.

We also ran the self-checks on copies of the RTL with each of these faults, and each failed the cases named:

| fault | failing cases |
|---|---|
| run counter not held after the step | the run of 20 after the step, one step only |
| step only above 230, not at it | the step at 230 and the two after it |
| no band move on a step down | the step at 24 |
| gear not kept on after the step | gear kept 32 cycles with lock held |
| word not moved at the step | the band step edge, the model of the word |

Not run: the loop model's drift case over temperature and supply, and any transistor run of a band step.
