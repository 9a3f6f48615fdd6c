HOLSI retarget: settling of the injected current after CODE, GAIN, TRIM and SEL changes
* INJ stays high and one input changes at each event below. The current has settled once it
* stays within 1 % of its mean over the last 0.5 us of the event's window, or within 10 nA
* (0.1 LSB in high gain) where that is wider. The current is first averaged over a sliding
* 100 ns window, because the 5 ns supply-noise steps alone move it by about 1 %, and each
* instant is dated at the end of its window. The seeded supply noise ends at 40 us.
*
* event  at (us)  window (us)  change                      code  gain  trim  pixel read
*  1      1        4           code 255 to 1                     high  16    last
*  2      5        4           code 1 to 255                     high  16    last
*  3      9        4           gain high to low            255         16    last
*  4     13        4           trim 16 to 0                255   low         last
*  5     17        4           select last to first        255   low   0     first
*  6     21        4           gain low to high            255         0     first
*  7     25        4           code 255 to 1                     high  0     first
*  8     29        6           select first to last        1     high  0     last
*  9     35        4           code 1 to 0                       high  0     last
* 10     39        6           select last to first        0     high  0     first
* 11     45        6           gain high to low            0           0     first
* 12     51       10           select first to last        0     low   0     last
* 13     61        4           code 0 to 1                       low   0     last
* 14     65       10           select last to first        1     low   0     first
* 15     75        4           code 1 to 0                       low   0     first
* 16     79       12           select first to middle      0     low   0     middle
* 17     93.5     10           un-kill after 2.5 us kill   0     low   0     middle
* 18    123.5     12           un-kill after 20 us kill    0     low   0     middle
*
* The middle pixel is never selected before event 16, so its pulser input sits where leakage
* alone holds a deselected pixel, as after power-up or a long idle. The kill mask then
* deselects it for 2.5 us and for 20 us, and no pixel is selected meanwhile, so the column
* current has nowhere to go but into COL and X. The short kill lifts COL by about 0.4 V. In the
* long one COL reaches X after about 9 us, both go to VDD and the OTA output to ground, and the
* un-kill waits for the OTA to slew back. A longer kill adds only the pulser input's drift,
* which the column's discharge at the un-kill overrides.
* Events 5, 8, 10, 12, 14, 16, 17 and 18 change a SEL and count as select events.

.include $ROOT/spice/periphery.spice
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/benches/lib/fe_cascode.spice
.include $ROOT/benches/lib/pixel_idle.spice
.include $ROOT/benches/lib/column.inc
.include $ROOT/benches/lib/loop_closed.inc

* middle pixel, complete, beside the idle pixel that the column already has there
* Its select device adds one more idle leakage to COL, about 0.06 nA at ff_hot.
vcol_middle col_32 col_middle 0
xpixel_middle vdd gnd_32 col_middle sel_middle inj fe_middle dmp_32 pixel
vfe_middle fe_middle fe_middle_in 0
xfe_middle vddfe gnd_32 fe_middle_in fe_cascode
rsel_middle sel_middle_drive sel_middle 1k

* supplies and inputs
vsupply vdd_clean 0 {vdd}
.include $ROOT/benches/lib/vdd_noise.inc
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/input_drive.inc
.option klu
vcode0 code0_drive 0 pwl(0 {vdd} 35u {vdd} 35.001u 0 61u 0 61.001u {vdd} 75u {vdd} 75.001u 0)
vcode1 code1_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd} 25u {vdd} 25.001u 0)
vcode2 code2_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd} 25u {vdd} 25.001u 0)
vcode3 code3_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd} 25u {vdd} 25.001u 0)
vcode4 code4_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd} 25u {vdd} 25.001u 0)
vcode5 code5_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd} 25u {vdd} 25.001u 0)
vcode6 code6_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd} 25u {vdd} 25.001u 0)
vcode7 code7_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd} 25u {vdd} 25.001u 0)
vgain gain_drive 0 pwl(0 {vdd} 9u {vdd} 9.001u 0 21u 0 21.001u {vdd} 45u {vdd} 45.001u 0)
vtrim0 trim0_drive 0 0
vtrim1 trim1_drive 0 0
vtrim2 trim2_drive 0 0
vtrim3 trim3_drive 0 0
vtrim4 trim4_drive 0 pwl(0 {vdd} 13u {vdd} 13.001u 0)
vsel_last sel_last_drive 0 pwl(0 {vdd} 17u {vdd} 17.001u 0 29u 0 29.001u {vdd} 39u {vdd} 39.001u 0
+ 51u 0 51.001u {vdd} 65u {vdd} 65.001u 0)
vsel_first sel_first_drive 0 pwl(0 0 17u 0 17.001u {vdd} 29u {vdd} 29.001u 0 39u 0 39.001u {vdd}
+ 51u {vdd} 51.001u 0 65u 0 65.001u {vdd} 79u {vdd} 79.001u 0)
vsel_middle sel_middle_drive 0 pwl(0 0 79u 0 79.001u {vdd} 91u {vdd} 91.001u 0 93.5u 0 93.501u {vdd}
+ 103.5u {vdd} 103.501u 0 123.5u 0 123.501u {vdd})
vinj inj_drive 0 {vdd}

.control
set num_threads=1
save i(vfe_last) i(vfe_first) i(vfe_middle) v(xperiphery.x) v(col_32) v(ota_out) v(xpixel_middle.mid)
tran 1n 135.5u 0 5n

* middle pixel's pulser input from its idle state, and X, COL and the OTA through the kill
wrdata retarget_waves.txt v(xperiphery.x) v(col_32) v(ota_out) v(xpixel_middle.mid) i(vfe_middle)
meas tran middle_idle_v find v(xpixel_middle.mid) at=10n
meas tran middle_before_v find v(xpixel_middle.mid) at=78.9u
meas tran killed_x_v max v(xperiphery.x) from=91u to=93.5u
meas tran killed_col_v max v(col_32) from=91u to=93.5u
meas tran killed_ota_v max v(ota_out) from=91u to=93.5u
meas tran long_killed_x_v max v(xperiphery.x) from=103.5u to=123.5u
meas tran long_killed_col_v max v(col_32) from=103.5u to=123.5u
meas tran long_killed_ota_v max v(ota_out) from=103.5u to=123.5u

* sliding 100 ns mean on a 1 ns grid
linearize i(vfe_last) i(vfe_first) i(vfe_middle)
let points = length(time)
let end = points - 1
let start = points - 101
let charge_last = integ(i(vfe_last))
let charge_first = integ(i(vfe_first))
let charge_middle = integ(i(vfe_middle))
let mean_last = (charge_last[100,$&end] - charge_last[0,$&start]) / 100n
let mean_first = (charge_first[100,$&end] - charge_first[0,$&start]) / 100n
let mean_middle = (charge_middle[100,$&end] - charge_middle[0,$&start]) / 100n
let moment = time[100,$&end]

* events: start, end of window, pixel read (0 last, 1 first, 2 middle), kind (0 configuration, 1 select)
compose begins values 1u 5u 9u 13u 17u 21u 25u 29u 35u 39u 45u 51u 61u 65u 75u 79u 93.5u 123.5u
compose ends values 5u 9u 13u 17u 21u 25u 29u 35u 39u 45u 51u 61u 65u 75u 79u 91u 103.5u 135.5u
compose pixels values 0 0 0 0 1 1 1 0 0 1 1 0 0 1 1 2 2 2
compose kinds values 0 0 0 0 1 0 0 1 0 1 0 1 0 1 0 1 1 1
let events = length(begins)
let settles = begins * 0
let event = 0
while event < events
  let t0 = begins[event]
  let t1 = ends[event]
  let pixel = pixels[event]
  let read = mean_last * (pixel eq 0) + mean_first * (pixel eq 1) + mean_middle * (pixel eq 2)
  let inside = (moment gt t0) * (moment lt t1)
  let tail = (moment gt t1 - 0.5u) * (moment lt t1)
  let final = mean(read * tail) / mean(tail)
  let band = 0.01 * abs(final) + (10n - 0.01 * abs(final)) * (0.01 * abs(final) lt 10n)
  let outside = (abs(read - final) gt band) * inside
  let settles[event] = vecmax(outside * (moment - t0)) * 1e6
  let number = event + 1
  let settle = settles[event]
  let level = final * 1e6
  echo "event $&number: settles in $&settle us to $&level uA"
  let event = event + 1
end

let configuration = vecmax(settles * (1 - kinds))
let selects = vecmax(settles * kinds)
let worst = vecmax(settles)
echo "hold_us = $&worst"
echo "hold_configuration_us = $&configuration"
echo "hold_select_us = $&selects"

* the event behind each hold-off
let configuration_event = 0
let select_event = 0
let event = 0
while event < events
  let number = event + 1
  if kinds[event] = 0 and settles[event] = configuration and configuration_event = 0
    let configuration_event = number
  end
  if kinds[event] = 1 and settles[event] = selects and select_event = 0
    let select_event = number
  end
  let event = event + 1
end
echo "hold_configuration_event = $&configuration_event"
echo "hold_select_event = $&select_event"
let code_down = settles[0]
echo "code_down_us = $&code_down"
let code_up = settles[1]
echo "code_up_us = $&code_up"
let gain_down = settles[2]
echo "gain_down_us = $&gain_down"
let trim_down = settles[3]
echo "trim_down_us = $&trim_down"
let select = settles[4]
echo "select_us = $&select"
let gain_up = settles[5]
echo "gain_up_us = $&gain_up"
let select_code1_high = settles[7]
echo "select_code1_high_us = $&select_code1_high"
let select_code0_high = settles[9]
echo "select_code0_high_us = $&select_code0_high"
let gain_down_code0 = settles[10]
echo "gain_down_code0_us = $&gain_down_code0"
let select_code0_low = settles[11]
echo "select_code0_low_us = $&select_code0_low"
let select_code1_low = settles[13]
echo "select_code1_low_us = $&select_code1_low"
let code_down_low = settles[14]
echo "code_down_low_code0_us = $&code_down_low"
let select_powerup = settles[15]
echo "select_powerup_us = $&select_powerup"
let unkill = settles[16]
echo "unkill_us = $&unkill"
let unkill_long = settles[17]
echo "unkill_long_us = $&unkill_long"
.endc
.end
