# Slow corner out of reach with ideal node capacitors

The ring nodes were first loaded with ideal capacitors of 290 fF, scaled by cscale. At ss the ring then ran at 2.85 GHz with vr held at 0.45 V, against 4.06 GHz at tt, and reached only 3.48 GHz at 0.53 V (ring with vr from a source, schematic). 4.0 GHz at ss would have needed vr near 0.6 V, far past the 0.515 V that leaves 0.15 V across the DAC.

Two effects added up. The capacitors grow by 15 % at ss while the devices slow down, and nothing in the load tracks the devices.

We replaced the capacitors with 4000-fin NMOS loads whose gate is held at vdd and whose source and drain sit on the node. Their channel is on over the whole swing, so the load is nearly linear, and the gate capacitance falls at ss with its thicker oxide. The ring now runs at 4.55 GHz at ss with vr at 0.50 V, and 4.0 GHz at ss needs about 0.46 V. The P bank is made of the same devices, so its unit gain tracks the load over the corners.

## Lane loads of the benches

The benches that measure the ring used to load each lane buffer with an ideal 0.3 fF, or with the data pin of a `sairo_sa` whose clock sat at `vdd`. In the chip every lane buffer clocks a sampler, whose clock pin carries about 9 fins against 2 on a data pin. The DCO bench now clocks a whole `sairo_sa` from every lane, and the block and noise runs of the model carry the loop deck's loads (a whole sampler on lane 0 and `lane_clock` on lanes 1 to 7). In both the divider buffer clocks `sairo_prescaler` held in reset.

The ring sees only the buffer inputs, so the load behind a buffer barely moves its frequency. At tt with the 8-fin comparator in `sairo_phbuf`, band 24 at integral codes 0 and 255 and band 25 at 0 ran at 3.9172, 4.0393 and 3.9710 GHz with whole samplers on every lane (dco bench) and at 3.9173, 4.0394 and 3.9711 GHz with the loop's loads (blocks bench), at the same `vr`. With the 2-fin comparator, band 24 gave 3.9246 and 4.0480 GHz with whole samplers and 3.9247 and 4.0480 GHz with 0.3 fF.

The buffer's own input does load the ring. Going from 2 to 8 fins in the comparator lowered band 24 at integral code 255 from 4.0480 to 4.0393 GHz (0.21 %) at tt with `vr` unchanged at 0.4364 V.

The node loads, the DAC cells' current density and the bias that sets it changed later to cut the supply pushing (note "DCO supply pushing"), so the sizes and figures above are those of the earlier design.
