HOLSI step: settling of the injected current on both INJ edges at full scale and at code 8
* INJ rises at 1 us and falls at 2 us (1 ns edges). Each edge settles when the front-end
* current last leaves a band of 1 % of the full-scale step around its final value. The code
* then falls to 8 at 2.3 us, and the same is done for a pulse from 3.7 to 4.4 us.
* The supply noise alone moves the injected current by about 1 % from one 5 ns step to the
* next, so the rising edge is judged against a second run with the same noise and INJ high
* from the start: their difference is the edge's own response. At code 8 the noise that VDD
* couples into FE while INJ is low is itself near 1 % of the step, so the code-8 falling edge
* is judged against the second run too, whose INJ falls 40 ns earlier.

.include $ROOT/spice/periphery.spice
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/benches/lib/fe_cascode.spice
.include $ROOT/benches/lib/pixel_idle.spice
.include $ROOT/benches/lib/column.inc
.include $ROOT/benches/lib/loop_closed.inc

* supplies and inputs
vsupply vdd_clean 0 {vdd}
.include $ROOT/benches/lib/vdd_noise.inc
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/input_drive.inc
.include $ROOT/benches/lib/trim_drive.inc
.param trim=16
* full scale, code 8 from 2.3 us
.param fall_to_8 = 2.3u
vcode0 code0_drive 0 pwl(0 {vdd} {fall_to_8} {vdd} {fall_to_8 + 1n} 0)
vcode1 code1_drive 0 pwl(0 {vdd} {fall_to_8} {vdd} {fall_to_8 + 1n} 0)
vcode2 code2_drive 0 pwl(0 {vdd} {fall_to_8} {vdd} {fall_to_8 + 1n} 0)
vcode3 code3_drive 0 {vdd}
vcode4 code4_drive 0 pwl(0 {vdd} {fall_to_8} {vdd} {fall_to_8 + 1n} 0)
vcode5 code5_drive 0 pwl(0 {vdd} {fall_to_8} {vdd} {fall_to_8 + 1n} 0)
vcode6 code6_drive 0 pwl(0 {vdd} {fall_to_8} {vdd} {fall_to_8 + 1n} 0)
vcode7 code7_drive 0 pwl(0 {vdd} {fall_to_8} {vdd} {fall_to_8 + 1n} 0)
vgain gain_drive 0 {vdd}
vsel_first sel_first_drive 0 0
vsel_last sel_last_drive 0 {vdd}
* With held=1, INJ is high before each rising edge, from 0 and again from 2.3 us, and low
* from 4.36 us, before the code-8 falling edge.
.param held=0
vinj inj_drive 0 pwl(0 {vdd * held} 0.9995u {vdd * held} 1.0005u {vdd} 1.9995u {vdd} 2.0005u 0
+ 2.2995u 0 2.3005u {vdd * held} 3.6995u {vdd * held} 3.7005u {vdd} 4.3595u {vdd}
+ 4.3605u {vdd * (1 - held)} 4.3995u {vdd * (1 - held)} 4.4005u 0)
* the held=1 waveform is written out below, where the second run alters the source to it
.option klu

.control
set num_threads=1
save i(vfe_last)

* both edges
tran 0.1n 5.1u 0 0.5n
linearize i(vfe_last)
set edge_run = $curplot
let current = i(vfe_last)
meas tran high avg i(vfe_last) from=1.7u to=1.95u
meas tran low avg i(vfe_last) from=2.7u to=2.95u
let band = 0.01 * (high - low)
let outside_fall = (abs(current - low) gt band) * (time gt 2u) * (time lt 2.7u)
let fall = (vecmax(outside_fall * time) - 2u) * 1e9
let fall = fall * (fall gt 0)
let step = (high - low) * 1e6
set fall_ns = "$&fall"
set step_ua = "$&step"
set band_a = "$&band"

* code 8 step
meas tran high8 avg i(vfe_last) from=4.15u to=4.35u
meas tran low8 avg i(vfe_last) from=4.85u to=5.05u
let band8 = 0.01 * (high8 - low8)
let step8 = (high8 - low8) * 1e6
set step8_ua = "$&step8"
set band8_a = "$&band8"

* same noise, INJ high from the start
let vdd_now = @vsupply[dc]
set inj_high = "$&vdd_now"
alter @vinj[pwl] = [ 0 $inj_high 0.9995u $inj_high 1.0005u $inj_high 1.9995u $inj_high 2.0005u 0 2.2995u 0 2.3005u $inj_high 3.6995u $inj_high 3.7005u $inj_high 4.3595u $inj_high 4.3605u 0 4.3995u 0 4.4005u 0 ]
tran 0.1n 5.1u 0 0.5n
linearize i(vfe_last)
let response = {$edge_run}.current - i(vfe_last)

* If the alter missed, this run would repeat the first and every response would read zero.
let early = (time gt 0.5u) * (time lt 0.95u)
let held_high = mean(i(vfe_last) * early) / mean(early)
let early8 = (time gt 3.2u) * (time lt 3.65u)
let held_high8 = mean(i(vfe_last) * early8) / mean(early8)
let held_missing = (held_high lt 0.5 * {$edge_run}.high) + (held_high8 lt 0.5 * {$edge_run}.high8)
let held_ua = held_high * 1e6
echo "held_high_ua = $&held_ua"
let outside_rise = (abs(response) gt $band_a) * (time gt 1u) * (time lt 1.7u)
let rise = (vecmax(outside_rise * time) - 1u) * 1e9
let rise = rise * (rise gt 0)
let outside_rise8 = (abs(response) gt $band8_a) * (time gt 3.7u) * (time lt 4.35u)
let rise8 = (vecmax(outside_rise8 * time) - 3.7u) * 1e9
let rise8 = rise8 * (rise8 gt 0)
let outside_fall8 = (abs(response) gt $band8_a) * (time gt 4.4u) * (time lt 4.85u)
let fall8 = (vecmax(outside_fall8 * time) - 4.4u) * 1e9
let fall8 = fall8 * (fall8 gt 0)
compose edges values $&rise $fall_ns
* A pulser that injects less than half of 25.5 uA has no step to settle: report the whole
* 700 ns window instead of the zero that an empty difference would give.
let worst = vecmax(edges) + 700 * ($step_ua lt 12.75) + 700 * (held_missing gt 0)
echo "settle_ns = $&worst"
echo "rise_ns = $&rise"
echo "fall_ns = $fall_ns"
echo "step_ua = $step_ua"

* code 8, the worse edge
* As above, a code-8 step under half of its 0.9 uA reads as the whole 650 ns window.
compose edges8 values $&rise8 $&fall8
let worst8 = vecmax(edges8) + 650 * ($step8_ua lt 0.45) + 650 * (held_missing gt 0)
echo "settle_ns_code8 = $&worst8"
echo "rise_ns_code8 = $&rise8"
echo "fall_ns_code8 = $&fall8"
echo "step_ua_code8 = $step8_ua"
.endc
.end
