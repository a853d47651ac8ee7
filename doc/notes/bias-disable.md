# Bias stayed on after the enable fell

When the bias was scaled up for lower DAC noise, the first sizes kept `Nnoff` at 2 fins while the copy `Npcopy` grew from 128 to 512 fins. With `en` pulsed high from 5 to 60 ns, the DAC still gave 4.5 mA at ss and 6.7 mA at ff at 159 ns, with `vbp` near 0.47 V (a transient of `sairo_bias` and `sairo_idac` into a held `vr`, band 24, integral 157, schematic). An operating point with `en` low found the same enabled state. The cause is that `Nnoff` must pull the follower's gate down against the copy's current. At 512 fins the copy supplies about 0.6 mA, more than 2 fins (and at tt and ss also 8 fins) of `Nnoff` can sink, so the loop held itself on.

We made `Nnoff` 16 fins. The same transient then gives 4.5 uA at tt, 122 uA at ss (the DAC cells' leakage at 125 C with `vbp` at 0.657 V, 112 uA before the change) and under 1 uA at ff. The settling bench now ends with `en` low and prints the DAC current.

With `Npoff` at 4 fins and `Nnoff` at 16, the settling run stopped at the enable edge at tt and ff with "Timestep too small" on `en`. We did not find the cause. With `Npoff` back at 2 fins and the input inverter (`Npe1`, `Nne1`) at 4 fins to drive the larger `Nnoff`, the settling bench and the enable pulse ran at tt, ss and ff without it.
