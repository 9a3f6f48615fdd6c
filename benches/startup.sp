HOLSI start-up: VDD ramps from 0 in 1 us at full scale, trim codes 0 and 16
* Every input that sits high ramps with VDD. The supply noise alone moves the current by about
* 1 % from one 5 ns step to the next, so the current is averaged over a sliding 100 ns window,
* each value dated at the end of its window. The settling time is the last instant at which
* that mean lies more than 1 % from the mean over 9.5..11 us. A part that never starts reads
* the full 11 us.

.include $ROOT/spice/periphery.spice
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/benches/lib/fe_cascode.spice
.include $ROOT/benches/lib/pixel_idle.spice
.include $ROOT/benches/lib/column.inc
.include $ROOT/benches/lib/loop_closed.inc

* supplies and inputs
vsupply vdd_clean 0 pwl(0 0 1u {vdd})
.include $ROOT/benches/lib/vdd_noise.inc
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/input_drive.inc
.include $ROOT/benches/lib/trim_drive.inc
.param trim=0
.option klu
vcode0 code0_drive 0 pwl(0 0 1u {vdd})
vcode1 code1_drive 0 pwl(0 0 1u {vdd})
vcode2 code2_drive 0 pwl(0 0 1u {vdd})
vcode3 code3_drive 0 pwl(0 0 1u {vdd})
vcode4 code4_drive 0 pwl(0 0 1u {vdd})
vcode5 code5_drive 0 pwl(0 0 1u {vdd})
vcode6 code6_drive 0 pwl(0 0 1u {vdd})
vcode7 code7_drive 0 pwl(0 0 1u {vdd})
vgain gain_drive 0 pwl(0 0 1u {vdd})
vsel_first sel_first_drive 0 0
vsel_last sel_last_drive 0 pwl(0 0 1u {vdd})
vinj inj_drive 0 pwl(0 0 1u {vdd})

.control
set num_threads=1
save i(vfe_last) v(vdd_clean)

* trim 0
tran 1n 11u 0 5n
meas tran supply find v(vdd_clean) at=11u
set vdd_level = "$&supply"
linearize i(vfe_last)
meas tran final0 avg i(vfe_last) from=9.5u to=11u
let points = length(time)
let end = points - 1
let start = points - 101
let charge = integ(i(vfe_last))
let mean = (charge[100,$&end] - charge[0,$&start]) / 100n
let moment = time[100,$&end]
let outside = abs(mean - final0) gt 0.01 * abs(final0)
let settle = vecmax(outside * moment) * 1e6
let fs = final0 * 1e6
set settle0 = "$&settle"
set fs0 = "$&fs"

* trim 16, with TRIM4 held high by its source, which costs no new expansion of the deck
alter vtrim4 dc = $vdd_level
tran 1n 11u 0 5n
linearize i(vfe_last)
meas tran final16 avg i(vfe_last) from=9.5u to=11u
let points = length(time)
let end = points - 1
let start = points - 101
let charge = integ(i(vfe_last))
let mean = (charge[100,$&end] - charge[0,$&start]) / 100n
let moment = time[100,$&end]
let outside = abs(mean - final16) gt 0.01 * abs(final16)
let settle = vecmax(outside * moment) * 1e6
let fs = final16 * 1e6
set settle16 = "$&settle"
set fs16 = "$&fs"

compose settles values $settle0 $settle16
* A part that settles to almost nothing has not started: report the whole 11 us window.
compose currents values $fs0 $fs16
let worst = vecmax(settles) + 11 * (vecmin(currents) lt 12.75)
echo "settle_us = $&worst"
echo "settle_trim0_us = $settle0"
echo "settle_trim16_us = $settle16"
echo "fs_trim0_ua = $fs0"
echo "fs_trim16_ua = $fs16"
.endc
.end
