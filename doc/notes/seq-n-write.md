# Divider and lock apart for a cycle after a write of N

`m` was `n[4:1]` straight from the CTRL register, while `sw` and lock were flops set from the sequencer's next state. For one cycle after a write of a new N the divider therefore took the new M with the old `sw`, and lock was still set with the divider at neither N.

`m` is now a flop loaded with `sw`. Both take the new N at the edge where the restart from the write moves the sequencer out of lock, so lock falls at the same edge. A case in the core's self-check writes N = 13 over a lock at N = 14 and checks `m`, `sw` and lock at the write edge and at the next.
