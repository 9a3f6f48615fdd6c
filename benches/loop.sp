HOLSI loop: phase margins of the output and dump regulation loops, each broken at its OTA output
* Tian's method: a series voltage probe and a shunt current probe at the cascode gates, one
* AC run each, give the return ratio with the loading in place. With p = i1*vx2 - vx1*i2,
* where i is the probe current from the OTA side towards the gates, T = -p / (1 + p).
* While one loop is measured the other stays closed through its probes at zero.
*
* condition  code  gain  trim  X loop current     dump loop current
* 1          0     high  16    pedestal           full scale
* 2          1     high  16    two units
* 3          16    high  16
* 4          255   high  16    full scale         keep-alive unit
* 5          0     low   0     lowest (0.42 uA)   full scale, low gain
* 6          255   low   0     full scale         lowest (0.42 uA)

.include $ROOT/spice/periphery.spice
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/benches/lib/fe_cascode.spice
.include $ROOT/benches/lib/pixel_idle.spice
.include $ROOT/benches/lib/column.inc

* loop breaks
vprobe_x vg ota_out dc 0 ac 0
iprobe_x 0 vg dc 0 ac 0
vprobe_d vgd dump_ota_out dc 0 ac 0
iprobe_d 0 vgd dc 0 ac 0

* supplies and static inputs
vsupply vdd_clean 0 {vdd}
.include $ROOT/benches/lib/vdd_noise.inc
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/input_drive.inc
.include $ROOT/benches/lib/trim_drive.inc
.include $ROOT/benches/lib/static_drive.inc
.param code=0 trim=16 gain=1 sel_first=0 sel_last=1 inj=1

* KLU solves this matrix about twice as fast as the default solver.
.option klu

.control
set num_threads=1
let vdd_level = @vsupply[dc]
save v(ota_out) i(vprobe_x) v(dump_ota_out) i(vprobe_d)

compose codes values 0 1 16 255 0 255
compose gains values 1 1 1 1 0 0
compose trims values 16 16 16 16 0 0
set margins_x = ( )
set margins_d = ( )
set unities_x = ( )
set unities_d = ( )
let condition = 0
while condition < 6
  let code_now = codes[condition]
  let gain_now = gains[condition]
  let trim_now = trims[condition]
  let number = condition + 1
  let level = code_now
  let bit = 0
  while bit < 8
    let high = level - 2 * floor(level / 2)
    let drive = high * vdd_level
    alter vcode$&bit dc = $&drive
    let level = floor(level / 2)
    let bit = bit + 1
  end
  let level = trim_now
  let bit = 0
  while bit < 5
    let high = level - 2 * floor(level / 2)
    let drive = high * vdd_level
    alter vtrim$&bit dc = $&drive
    let level = floor(level / 2)
    let bit = bit + 1
  end
  let drive = gain_now * vdd_level
  alter vgain dc = $&drive

  * output loop, broken at the OTA output
  alter vprobe_x acmag=1
  alter iprobe_x acmag=0
  ac dec 20 100 1g
  set voltage_run = $curplot
  let vx1 = v(ota_out)
  let i1 = -i(vprobe_x)
  alter vprobe_x acmag=0
  alter iprobe_x acmag=1
  ac dec 20 100 1g
  let vx2 = v(ota_out)
  let i2 = -i(vprobe_x)
  alter iprobe_x acmag=0
  let vx1c = {$voltage_run}.vx1
  let i1c = {$voltage_run}.i1
  let p = i1c * vx2 - vx1c * i2
  let return = -p / (1 + p)
  let return_db = db(return)
  let return_phase = 180 / pi * cph(return)
  let unity = 0
  let phase = -180
  meas ac unity when return_db=0 fall=1
  meas ac phase find return_phase at=unity
  let margin = 180 + phase
  let dc = return_db[0]
  echo "output loop, condition $&number (code $&code_now, gain $&gain_now, trim $&trim_now): dc gain $&dc dB, unity at $&unity Hz, margin $&margin deg"
  set margins_x = ( $margins_x $&margin )
  set unities_x = ( $unities_x $&unity )

  * dump loop, broken at its OTA output
  alter vprobe_d acmag=1
  alter iprobe_d acmag=0
  ac dec 20 100 1g
  set voltage_run = $curplot
  let vx1 = v(dump_ota_out)
  let i1 = -i(vprobe_d)
  alter vprobe_d acmag=0
  alter iprobe_d acmag=1
  ac dec 20 100 1g
  let vx2 = v(dump_ota_out)
  let i2 = -i(vprobe_d)
  alter iprobe_d acmag=0
  let vx1c = {$voltage_run}.vx1
  let i1c = {$voltage_run}.i1
  let p = i1c * vx2 - vx1c * i2
  let return = -p / (1 + p)
  let return_db = db(return)
  let return_phase = 180 / pi * cph(return)
  let unity = 0
  let phase = -180
  meas ac unity when return_db=0 fall=1
  meas ac phase find return_phase at=unity
  let margin = 180 + phase
  let dc = return_db[0]
  echo "dump loop, condition $&number (code $&code_now, gain $&gain_now, trim $&trim_now): dc gain $&dc dB, unity at $&unity Hz, margin $&margin deg"
  set margins_d = ( $margins_d $&margin )
  set unities_d = ( $unities_d $&unity )

  let condition = condition + 1
end

compose margins values $margins_x $margins_d
compose dump_margins values $margins_d
compose output_margins values $margins_x
compose output_unities values $unities_x
compose dump_unities values $unities_d
let worst = vecmin(margins)
let worst_x = vecmin(output_margins)
let worst_d = vecmin(dump_margins)
let slowest_x = vecmin(output_unities) / 1e6
let slowest_d = vecmin(dump_unities) / 1e6
echo "pm_deg = $&worst"
echo "pm_output_deg = $&worst_x"
echo "pm_dump_deg = $&worst_d"
echo "ugf_min_mhz = $&slowest_x"
echo "ugf_dump_min_mhz = $&slowest_d"
.endc
.end
