# Bias settling bench

The settling run of `sairo_bias` with `sairo_idac` is the bench `bias` (`tclsh tb/bias.tcl`, cells `sairo_bias`, `sairo_idac` and `sairo_drv`). Its deck is the plain ngspice file `tb/bias.sp`, and the script writes the run's values into `setup.inc` in the run folder: the start band and the four bands after it with their times, the integral code, the held DAC output and the enable and disable times. The deck turns the band and integral codes into pin levels itself, through the logic's drivers for the band bits and through 200 ohm for the integral bits. No row reads the bench. It is repeated with

    signoff sim signoff/sairo.toml bias --corner tt,ss,ff -j 1 --out build/signoff/bias

The plain deck gave every figure of the settling table in the note on the DAC bias noise fix (after columns) again to its last digit at tt, ss and ff, for example `vbp` 0.45505, 0.46182 and 0.46647 V and the worst band settling 0.36, 0.50 and 0.26 ns (runs `build/signoff/div-bias-tt` and `build/signoff/div-bias-ssff`, schematic). A corner takes about 41 s of CPU in one ngspice run.
