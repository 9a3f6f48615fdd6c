HOLSI whole circuit: injected pulses over the code sequence at the last pixel
* Slot s lasts 2 us: the code changes at its start, INJ is high from 1.2 to 1.8 us, and the
* injected current is the front-end current in 1.5..1.8 us less that in 0.9..1.2 us.
* Each pulse's charge, read over 1.19..1.95 us less the same span at the idle current, is also
* compared with that current times INJ's width at half swing.
* Slots 0..9 take codes 0 1 2 4 .. 128 255 in high gain, slot 10 code 255 in low gain.

.include $ROOT/spice/periphery.spice
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/benches/lib/fe_cascode.spice
.include $ROOT/benches/lib/pixel_idle.spice
.include $ROOT/benches/lib/column.inc
.include $ROOT/benches/lib/loop_closed.inc

* supplies
vsupply vdd_clean 0 {vdd}
.include $ROOT/benches/lib/vdd_noise.inc
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/input_drive.inc
.include $ROOT/benches/lib/trim_drive.inc

* code sequence with 1 ns edges
vcode0 code0_drive 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 18u 0 18.001u {vdd})
vcode1 code1_drive 0 pwl(0 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0 18u 0 18.001u {vdd})
vcode2 code2_drive 0 pwl(0 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0 18u 0 18.001u {vdd})
vcode3 code3_drive 0 pwl(0 0 8u 0 8.001u {vdd} 10u {vdd} 10.001u 0 18u 0 18.001u {vdd})
vcode4 code4_drive 0 pwl(0 0 10u 0 10.001u {vdd} 12u {vdd} 12.001u 0 18u 0 18.001u {vdd})
vcode5 code5_drive 0 pwl(0 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0 18u 0 18.001u {vdd})
vcode6 code6_drive 0 pwl(0 0 14u 0 14.001u {vdd} 16u {vdd} 16.001u 0 18u 0 18.001u {vdd})
vcode7 code7_drive 0 pwl(0 0 16u 0 16.001u {vdd})

* high gain until the last slot, trim 16, last pixel selected
.param trim=16
.option klu
vgain gain_drive 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
vsel_first sel_first_drive 0 0
vsel_last sel_last_drive 0 {vdd}
vinj inj_drive 0 pulse(0 {vdd} 1.2u 1n 1n 0.6u 2u)

.control
set num_threads=1
save i(vfe_last) v(inj)
tran 1n 22u 0 5n
meas tran off0 avg i(vfe_last) from=0.9u to=1.2u
meas tran on0 avg i(vfe_last) from=1.5u to=1.8u
meas tran off1 avg i(vfe_last) from=2.9u to=3.2u
meas tran on1 avg i(vfe_last) from=3.5u to=3.8u
meas tran off2 avg i(vfe_last) from=4.9u to=5.2u
meas tran on2 avg i(vfe_last) from=5.5u to=5.8u
meas tran off3 avg i(vfe_last) from=6.9u to=7.2u
meas tran on3 avg i(vfe_last) from=7.5u to=7.8u
meas tran off4 avg i(vfe_last) from=8.9u to=9.2u
meas tran on4 avg i(vfe_last) from=9.5u to=9.8u
meas tran off5 avg i(vfe_last) from=10.9u to=11.2u
meas tran on5 avg i(vfe_last) from=11.5u to=11.8u
meas tran off6 avg i(vfe_last) from=12.9u to=13.2u
meas tran on6 avg i(vfe_last) from=13.5u to=13.8u
meas tran off7 avg i(vfe_last) from=14.9u to=15.2u
meas tran on7 avg i(vfe_last) from=15.5u to=15.8u
meas tran off8 avg i(vfe_last) from=16.9u to=17.2u
meas tran on8 avg i(vfe_last) from=17.5u to=17.8u
meas tran off9 avg i(vfe_last) from=18.9u to=19.2u
meas tran on9 avg i(vfe_last) from=19.5u to=19.8u
meas tran off10 avg i(vfe_last) from=20.9u to=21.2u
meas tran on10 avg i(vfe_last) from=21.5u to=21.8u

* injected current of each slot
let pulse = vector(11)
let pulse[0] = on0 - off0
let pulse[1] = on1 - off1
let pulse[2] = on2 - off2
let pulse[3] = on3 - off3
let pulse[4] = on4 - off4
let pulse[5] = on5 - off5
let pulse[6] = on6 - off6
let pulse[7] = on7 - off7
let pulse[8] = on8 - off8
let pulse[9] = on9 - off9
let pulse[10] = on10 - off10

* error against the line through codes 0 and 255
compose codes values 0 1 2 4 8 16 32 64 128 255
let lsb = (pulse[9] - pulse[0]) / 255
let line = pulse[0] + lsb * codes
let high = pulse[0,9]
let error = abs(high - line) / lsb
let fs = pulse[9] * 1e6
let worst = vecmax(error)
let ratio = pulse[10] / pulse[9]
let code0 = pulse[0] * 1e6
let lsb_na = lsb * 1e9
echo "fs_ua = $&fs"
echo "code_err_lsb = $&worst"
echo "gain_ratio = $&ratio"
echo "code0_ua = $&code0"
echo "lsb_na = $&lsb_na"
print pulse

* charge of each pulse against I x T
set names = ( code0 code1 code2 code4 code8 code16 code32 code64 code128 code255 code255_low )
foreach slot 0 1 2 3 4 5 6 7 8 9 10
  let start = 2u * $slot
  let from = start + 1.19u
  let to = start + 1.95u
  let middle = start + 1.5u
  meas tran inj_high find v(inj) at=$&middle
  let half = inj_high / 2
  meas tran inj_rise when v(inj)=$&half rise=1 from=$&from to=$&to
  meas tran inj_fall when v(inj)=$&half fall=1 from=$&from to=$&to
  meas tran charge integ i(vfe_last) from=$&from to=$&to
  let error = ((charge - off$slot * (to - from)) / (pulse[$slot] * (inj_fall - inj_rise)) - 1) * 100
  let index = $slot + 1
  set index = "$&index"
  echo "charge_err_pct_$names[$index] = $&error"
end
.endc
.end
