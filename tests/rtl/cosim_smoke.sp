SAIRO logic through d_cosim: smoke test of the Verilator library
* Run from build/cosim, where sairo_cosim.so is built.

.param vdd=0.7

* SUPPLY AND STIMULUS
* Clock rises at 1 ns + 4k ns. Reset and bb change on falling edges (3 ns + 4k ns).
* bb alternates every cycle from the release, so the gear closes at its sixth change.
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vrst rst_n 0 pwl(0 0 10.99n 0 11.01n {vdd})
vbb bb 0 pulse(0 {vdd} 10.99n 20p 20p 3.98n 8n)

* INPUT BRIDGES
* din is listed MSB first, because d_cosim hands its first input to din[52].
* strap_skip = 1, divclk = 0, strap_n = 13, strap_mode = 0, strap_ki = 150, strap_kp = 21,
* strap_integ = 0x93, strap_band = 0x2a, cnt = 0
ain_skip  [vdd 0] [d52 d51] bridge_in
ain_n     [0 vdd vdd 0 vdd] [d50 d49 d48 d47 d46] bridge_in
ain_mode  [0 0] [d45 d44] bridge_in
ain_ki    [0 0 vdd 0 0 vdd 0 vdd vdd 0] [d43 d42 d41 d40 d39 d38 d37 d36 d35 d34] bridge_in
ain_kp    [0 0 vdd 0 vdd 0 vdd] [d33 d32 d31 d30 d29 d28 d27] bridge_in
ain_integ [vdd 0 0 vdd 0 0 vdd vdd] [d26 d25 d24 d23 d22 d21 d20 d19] bridge_in
ain_band  [vdd 0 vdd 0 vdd 0] [d18 d17 d16 d15 d14 d13] bridge_in
ain_cnt   [0 0 0 0 0 0 0 0 0 0] [d12 d11 d10 d9 d8 d7 d6 d5 d4 d3] bridge_in
ain_ctl   [bb rst_n clk] [d2 d1 d0] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* LOGIC
* The d_cosim delay is a kit flop's clock-to-output, above any bench's largest time step.
alogic [d52 d51 d50 d49 d48 d47 d46 d45 d44 d43 d42 d41 d40 d39 d38 d37 d36 d35 d34
+       d33 d32 d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17
+       d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+      [q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41 q40
+       q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22
+       q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2
+       q1 q0] sairo_logic
.model sairo_logic d_cosim(simulation="./sairo_cosim.so" delay=30p)

* OUTPUT BRIDGES
aout_word [q60 q59 q58 q57 q56 q55 q54 q53]
+         [word7 word6 word5 word4 word3 word2 word1 word0] bridge_out
aout_status [q52 q51 q50] [lock div_rst gear] bridge_out
aout_ki [q49 q48 q47 q46 q45 q44 q43 q42 q41 q40]
+         [ki9 ki8 ki7 ki6 ki5 ki4 ki3 ki2 ki1 ki0] bridge_out
aout_misc [q39 q38 q37 q36] [bias_en fc_clr fc_en sw] bridge_out
aout_m    [q35 q34 q33 q32] [m3 m2 m1 m0] bridge_out
aout_ibin [q31 q30 q29 q28] [ibin3 ibin2 ibin1 ibin0] bridge_out
aout_ith  [q21 q20] [ith8 ith7] bridge_out
aout_band [q12 q11 q10 q9 q8 q7] [band5 band4 band3 band2 band1 band0] bridge_out
aout_kpen [q6 q5 q4 q3 q2 q1 q0] [kpen6 kpen5 kpen4 kpen3 kpen2 kpen1 kpen0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                            t_rise=20p t_fall=20p)

.control
set num_threads=1
tran 2p 60n 0 10p

* FIELDS
let b_kpen = 64*(v(kpen6) gt 0.35) + 32*(v(kpen5) gt 0.35) + 16*(v(kpen4) gt 0.35)
+ + 8*(v(kpen3) gt 0.35) + 4*(v(kpen2) gt 0.35) + 2*(v(kpen1) gt 0.35) + (v(kpen0) gt 0.35)
let b_word = 128*(v(word7) gt 0.35) + 64*(v(word6) gt 0.35) + 32*(v(word5) gt 0.35)
+ + 16*(v(word4) gt 0.35) + 8*(v(word3) gt 0.35) + 4*(v(word2) gt 0.35)
+ + 2*(v(word1) gt 0.35) + (v(word0) gt 0.35)
let b_ki = 512*(v(ki9) gt 0.35) + 256*(v(ki8) gt 0.35) + 128*(v(ki7) gt 0.35)
+ + 64*(v(ki6) gt 0.35) + 32*(v(ki5) gt 0.35) + 16*(v(ki4) gt 0.35) + 8*(v(ki3) gt 0.35)
+ + 4*(v(ki2) gt 0.35) + 2*(v(ki1) gt 0.35) + (v(ki0) gt 0.35)
let b_band = 32*(v(band5) gt 0.35) + 16*(v(band4) gt 0.35) + 8*(v(band3) gt 0.35)
+ + 4*(v(band2) gt 0.35) + 2*(v(band1) gt 0.35) + (v(band0) gt 0.35)
let b_m = 8*(v(m3) gt 0.35) + 4*(v(m2) gt 0.35) + 2*(v(m1) gt 0.35) + (v(m0) gt 0.35)
let b_ibin = 8*(v(ibin3) gt 0.35) + 4*(v(ibin2) gt 0.35) + 2*(v(ibin1) gt 0.35)
+ + (v(ibin0) gt 0.35)
let b_gear = v(gear) gt 0.35
let b_lock = v(lock) gt 0.35
let b_div_rst = v(div_rst) gt 0.35
let b_sw = v(sw) gt 0.35
let b_ith8 = v(ith8) gt 0.35
let b_ith7 = v(ith7) gt 0.35
let b_bias = v(bias_en) gt 0.35
let b_fc = 2*(v(fc_clr) gt 0.35) + (v(fc_en) gt 0.35)

* RESET CODES (10 ns), GEAR STEPS (15 and 19 ns), GEAR (27 and 35 ns) AND SHIFT-DOWN (39 ns)
* A failed meas keeps the old value, so every result starts out of range.
foreach name ibin_reset ith8_reset ith7_reset word_reset word_down word_up band_value m_value
  let $name = -1
end
foreach name sw_value bias_value fc_value div_rst_value lock_value ki_value gear_on kpen_gear
  let $name = -1
end
foreach name gear_late kpen_late gear_off kpen_down gear_delay
  let $name = -1
end
meas tran ibin_reset find b_ibin at=10n
meas tran ith8_reset find b_ith8 at=10n
meas tran ith7_reset find b_ith7 at=10n
meas tran word_reset find b_word at=10n
meas tran word_down find b_word at=15n
meas tran word_up find b_word at=19n
meas tran band_value find b_band at=27n
meas tran m_value find b_m at=27n
meas tran sw_value find b_sw at=27n
meas tran bias_value find b_bias at=27n
meas tran fc_value find b_fc at=27n
meas tran div_rst_value find b_div_rst at=27n
meas tran lock_value find b_lock at=27n
meas tran ki_value find b_ki at=27n
meas tran gear_on find b_gear at=27n
meas tran kpen_gear find b_kpen at=27n
meas tran gear_late find b_gear at=35n
meas tran kpen_late find b_kpen at=35n
meas tran gear_off find b_gear at=39n
meas tran kpen_down find b_kpen at=39n

* Clock edge 10 is at 37 ns, where the sixth bb change shifts the gear down.
meas tran gear_delay trig v(clk) val=0.35 rise=10 targ v(gear) val=0.35 fall=1

let failures = 0
if ibin_reset ne 3 | ith8_reset ne 1 | ith7_reset ne 1
  let failures = failures + 1
  echo FAIL reset DAC code
end
if word_reset ne 147 | word_down ne 146 | word_up ne 147
  let failures = failures + 1
  echo FAIL word or gear step
end
if band_value ne 42 | m_value ne 6 | sw_value ne 1
  let failures = failures + 1
  echo FAIL band, m or sw
end
if bias_value ne 1 | fc_value ne 2 | div_rst_value ne 0 | lock_value ne 0
  let failures = failures + 1
  echo FAIL bias_en, fc_clr, fc_en, div_rst or lock
end
if ki_value ne 150
  let failures = failures + 1
  echo FAIL ki
end
if gear_on ne 1 | kpen_gear ne 127 | gear_late ne 1 | kpen_late ne 127 | gear_off ne 0 | kpen_down ne 21
  let failures = failures + 1
  echo FAIL gear or kpen
end
if gear_delay gt 80p | gear_delay lt 30p
  let failures = failures + 1
  echo FAIL output delay
end
let gear_delay_ps = gear_delay*1e12
echo smoke_gear_delay_ps = "$&gear_delay_ps"
echo cosim_smoke_failures = "$&failures"
.endc

.end
