HOLSI ripple: mean full-scale pixel current with and without a 10 MHz square ripple on VDD
* The ripple is 50 mV peak to peak around VDD with 1 ns edges. Both runs carry the same
* seeded supply noise, and the mean is taken over 20 whole periods.

.include $ROOT/spice/periphery.spice
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/benches/lib/fe_cascode.spice
.include $ROOT/benches/lib/pixel_idle.spice
.include $ROOT/benches/lib/column.inc
.include $ROOT/benches/lib/loop_closed.inc

* supplies and static inputs
.param ripple=0
vsupply vdd_dc 0 {vdd}
vripple vdd_clean vdd_dc pulse({-ripple / 2} {ripple / 2} 0 1n 1n 49n 100n)
.include $ROOT/benches/lib/vdd_noise.inc
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/input_drive.inc
.include $ROOT/benches/lib/trim_drive.inc
.include $ROOT/benches/lib/static_drive.inc
.param code=255 trim=16 gain=1 sel_first=0 sel_last=1 inj=1
.option klu

.control
set num_threads=1
save i(vfe_last) v(vdd_clean) v(vdd_dc)
tran 0.2n 3u 0 2n
meas tran quiet avg i(vfe_last) from=1u to=3u
wrdata ripple_quiet.txt i(vfe_last)
set quiet_value = "$&quiet"
alter @vripple[pulse] = [ -25m 25m 0 1n 1n 49n 100n ]
tran 0.2n 3u 0 2n
meas tran rippled avg i(vfe_last) from=1u to=3u
wrdata ripple_rippled.txt i(vfe_last) v(vdd_clean)
let shift = 100 * (rippled / $quiet_value - 1)

* A ripple that did not reach VDD would pass with no shift, so it fails the row instead.
let ripple_wave = v(vdd_clean) - v(vdd_dc)
let swing = vecmax(ripple_wave) - vecmin(ripple_wave)
let swing_mv = swing * 1e3
echo "ripple_swing_mv = $&swing_mv"
let shift = shift + 100 * (swing lt 45m)
let fs = $quiet_value * 1e6
echo "shift_pct = $&shift"
echo "fs_quiet_ua = $&fs"
.endc
.end
