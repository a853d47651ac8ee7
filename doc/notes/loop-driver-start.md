# Pin drivers at time zero

Every logic output that reaches an IP pin passes a `sairo_drv` (two inverters), and the reference, `bb` and `div` reach the logic through one more each. The loop deck starts with `uic`, so every node that has no preset starts at 0 V.

From that state each driver pulsed its output before settling to its input. The middle node starts low, which turns on the output pull-up until the first inverter has charged it. At ff `gate_ref` reached 0.55 V at 3 ps, which clocked the logic at 1 ps, and `gate_bb` and `gate_div` reached 0.73 V and 0.52 V. The first trim run at ff then stopped at 36.9 ps, at the logic's first real clock edge, with "Timestep too small ... cause unrecorded" (ff, schematic, loop bench).

Every driver input is low at time zero (the reference source, `bb`, `div` and the bridge outputs), so the deck now presets each driver's middle node to `vdd`. With the presets the same ff trim deck ran its 24 ns through (295 s of CPU), and the pins hold their level until the logic's first outputs arrive about 60 ps after the first reference edge. The BBPD offset decks preset their drivers the same way.
