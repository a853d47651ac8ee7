# vlnggen shim and wide ports

With the library built by the stock `ngspice vlnggen`, the smoke deck read `kp` = 117 and `ki` = 127 for straps of 21 and 300, `m` = 15 for N = 13, and `bias_en` = 0. Every bit above 30 of `din` and `dout` was wrong.

The cause is ngspice's `verilator_shim.cpp` (ngspice-45, and the same in the upstream source). It sets and reads port bits with `1 << bit`, an `int` shift, so a bit index of 32 or more wraps onto a low bit and bit 31 sign-extends over the upper half of the 64-bit port. The co-simulation interface needs 53 inputs and 61 outputs in one vector each, because vlnggen reorders separate ports. A vector stays at 64 bits or fewer, since the corrected shim shifts a 64-bit word.

We keep vlnggen and give it a corrected shim. vlnggen looks for `verilator_shim.cpp` on ngspice's `sourcepath`, which starts with the working directory, so `rtl/rtl.mk` writes `build/cosim/src/verilator_shim.cpp` from the installed file with `(uint64_t)1 << bit`, next to copies of the shim's headers and `verilator_main.cpp`. The same edit keeps the `VerilatedContext` alive after `Cosim_setup`, where the original frees it while the model still points to it. The rule fails if the installed shim no longer matches the edits. With the corrected shim every field of the smoke deck reads back as set.
