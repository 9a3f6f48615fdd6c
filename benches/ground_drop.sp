HOLSI ground drop: pixel LSB at the last pixel against the first as the column ground rises
* The front-end sinks on the ground line are scaled from 0 to 6 times their 40 uA, which lifts
* the last pixel's ground from 2 mV to about 50 mV at full scale. Beside the macro sits a
* comparison circuit that is not part of it (benches/lib/voltage_mode_mirror.spice): the same
* mirror devices split into a diode on the periphery's ground and output units on the first and
* last pixels' grounds, joined by a gate line. Both print the LSB error of the last pixel.

.include $ROOT/spice/periphery.spice
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/benches/lib/fe_cascode.spice
.include $ROOT/benches/lib/pixel_idle.spice
.include $ROOT/benches/lib/voltage_mode_mirror.spice
.include $ROOT/benches/lib/column.inc
.include $ROOT/benches/lib/loop_closed.inc

* supplies and static inputs
* A DC figure, so VDD keeps its supply resistance but not the noise source.
vsupply vdd_clean 0 {vdd}
rsupply vdd_clean vdd 1
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/input_drive.inc
.include $ROOT/benches/lib/trim_drive.inc
.include $ROOT/benches/lib/static_drive.inc
.param code=0 trim=16 gain=1 sel_first=0 sel_last=1 inj=1
.option klu

* voltage-mode comparison, fed with ten times the pixel current of codes 0 and 255
ivm vdd vm_gate 1u
xvm_diode vm_gate 0 vm_diode
xvm_first vm_gate gnd_1 vm_first vm_output
vvm_first vm_first_drain gnd_1 0.6
vvm_first_meter vm_first_drain vm_first 0
xvm_last vm_gate gnd_64 vm_last vm_output
vvm_last vm_last_drain gnd_64 0.6
vvm_last_meter vm_last_drain vm_last 0

.control
set num_threads=1
save i(vfe_last) i(vfe_first) i(vvm_first_meter) i(vvm_last_meter) v(gnd_64)
let vddv = @vsupply[dc]
set vdd_level = "$&vddv"

foreach scale 0 1 2 3 4 5 6
  let level = 40u * $scale
  set sink = "$&level"
  foreach k 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    alter ife$k dc = $sink
  end

  * last pixel selected, code 0
  alter vsel_first dc = 0
  alter vsel_last dc = $vdd_level
  alter ivm dc = 1u
  foreach bit 0 1 2 3 4 5 6 7
    alter vcode$bit dc = 0
  end
  op
  let value = i(vfe_last)
  set last0 = "$&value"
  let value = i(vvm_first_meter)
  set vm_first0 = "$&value"
  let value = i(vvm_last_meter)
  set vm_last0 = "$&value"

  * last pixel, code 255
  alter ivm dc = 256u
  foreach bit 0 1 2 3 4 5 6 7
    alter vcode$bit dc = $vdd_level
  end
  op
  let value = i(vfe_last)
  set last255 = "$&value"
  let value = v(gnd_64) * 1e3
  set drop = "$&value"
  let value = i(vvm_first_meter)
  set vm_first255 = "$&value"
  let value = i(vvm_last_meter)
  set vm_last255 = "$&value"

  * first pixel, codes 255 and 0
  alter vsel_last dc = 0
  alter vsel_first dc = $vdd_level
  op
  let value = i(vfe_first)
  set first255 = "$&value"
  foreach bit 0 1 2 3 4 5 6 7
    alter vcode$bit dc = 0
  end
  op
  let value = i(vfe_first)
  set first0 = "$&value"

  let current_mode = 100 * (($last255 - $last0) / ($first255 - $first0) - 1)
  let voltage_mode = 100 * (($vm_last255 - $vm_last0) / ($vm_first255 - $vm_first0) - 1)
  echo "gnd_drop_mv_$scale = $drop"
  echo "lsb_err_pct_$scale = $&current_mode"
  echo "vm_lsb_err_pct_$scale = $&voltage_mode"
end
.endc
.end
