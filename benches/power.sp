HOLSI power: mean power of the analog blocks at full scale in high gain, injecting half the time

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
.option klu
vcode0 code0_drive 0 {vdd}
vcode1 code1_drive 0 {vdd}
vcode2 code2_drive 0 {vdd}
vcode3 code3_drive 0 {vdd}
vcode4 code4_drive 0 {vdd}
vcode5 code5_drive 0 {vdd}
vcode6 code6_drive 0 {vdd}
vcode7 code7_drive 0 {vdd}
vgain gain_drive 0 {vdd}
vsel_first sel_first_drive 0 0
vsel_last sel_last_drive 0 {vdd}
vinj inj_drive 0 pulse(0 {vdd} 0.5u 1n 1n 0.5u 1u)

.control
set num_threads=1
save i(vsupply) v(vdd_clean) v(ibias)
tran 0.2n 3u 0 2n
* VDD feeds the pixels' VDDP too; IBIAS takes its source's current less the 100 Mohm's share
let delivered = -i(vsupply) * v(vdd_clean)
let biased = v(ibias) * (10e-6 - v(ibias) / 100e6)
meas tran supply avg i(vsupply) from=1u to=3u
meas tran drawn avg delivered from=1u to=3u
meas tran bias_drawn avg biased from=1u to=3u
let power = (drawn + bias_drawn) * 1e3
let bias_power = bias_drawn * 1e3
let current = -supply * 1e6
echo "analog_mw = $&power"
echo "ibias_mw = $&bias_power"
echo "idd_ua = $&current"
.endc
.end
