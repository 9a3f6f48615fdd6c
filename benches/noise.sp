HOLSI noise: current noise into the front-end node at full scale, high gain, from .noise
* A 1 ohm current-controlled source turns the front-end current into a voltage for .noise.
* This is an estimate: ngspice has no periodic noise analysis, and the pulser is held on.

.include $ROOT/spice/periphery.spice
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/benches/lib/fe_cascode.spice
.include $ROOT/benches/lib/pixel_idle.spice
.include $ROOT/benches/lib/column.inc
.include $ROOT/benches/lib/loop_closed.inc

* supplies and static inputs
vsupply vdd_clean 0 {vdd} ac 1
.include $ROOT/benches/lib/vdd_noise.inc
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/input_drive.inc
.include $ROOT/benches/lib/trim_drive.inc
.include $ROOT/benches/lib/static_drive.inc
.param code=255 trim=16 gain=1 sel_first=0 sel_last=1 inj=1
hsense sense 0 vfe_last 1
rsense sense 0 1g

.control
set num_threads=1
noise v(sense) vsupply dec 10 1k 100meg
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
let at_1mhz = (frequency ge 0.999e6) * (frequency le 1.001e6)
let density_pa = vecmax(at_1mhz * onoise_spectrum) * 1e12
let found = vecmax(at_1mhz)
if found < 1
  echo "Error: no noise point at 1 MHz"
end
echo "in_1mhz_pa = $&density_pa"
.endc
.end
