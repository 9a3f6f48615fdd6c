HOLSI model: operating points and .noise at full scale for the model's noise and sensitivities
* model/holsi_model.py runs it at nominal devices, with the model deck's header and cells, and
* fills in the net probes and the idle pixels' front-end sinks.
* KLU breaks .noise, so this deck keeps ngspice's default solver.

.include $ROOT/spice/periphery.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/benches/lib/fe_cascode.spice
.include $ROOT/benches/lib/pixel_idle.spice
.include $ROOT/benches/lib/column_last_only.inc
.include $ROOT/benches/lib/loop_closed.inc

* supplies and static inputs, full scale in high gain
vsupply vdd_clean 0 {vdd} ac 1
rsupply vdd_clean vdd 1
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/input_drive.inc
.include $ROOT/benches/lib/trim_drive.inc
.include $ROOT/benches/lib/static_drive.inc
.param code=255 trim=16 gain=1 sel_first=0 sel_last=1 inj=1

* currents as voltages for .noise
hsense sense 0 vfe_last 1
rsense sense 0 1g
hcolumn sense_column 0 vcol_last 1
rcolumn sense_column 0 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vdd_level = @vsupply[dc]
let code6_level = @vcode6[dc]

* noise densities at 1 MHz, front-end current and column current into the pixel
* They run ahead of the save list, which would drop the noise vectors.
noise v(sense) vsupply lin 2 1meg 1.001meg
setplot previous
let density = onoise_spectrum[0]
echo "front_noise = $&density"
noise v(sense_column) vsupply lin 2 1meg 1.001meg
setplot previous
let density = onoise_spectrum[0]
echo "column_noise = $&density"

* full scale at the corner, then code 191 for gm/Id from ln I against the gate voltages
PROBES
op
wrdata model_op_corner.txt PROBE_VECTORS
alter vcode6 dc = 0
op
wrdata model_op_corner_low.txt PROBE_VECTORS
alter vcode6 dc = $&code6_level

* supply 50 mV up
let raised = vdd_level + 0.05
alter vsupply dc = $&raised
op
wrdata model_op_supply.txt PROBE_VECTORS
alter vsupply dc = $&vdd_level

* idle front ends off, so the column ground carries only the last pixel's return
SINKS_OFF
op
wrdata model_op_ground.txt PROBE_VECTORS
SINKS_ON

* the tester's condition on the corner's process, 27 C and 1.8 V
option temp=27
alter vsupply dc = 1.8
op
wrdata model_op_tester.txt PROBE_VECTORS
alter vcode6 dc = 0
op
wrdata model_op_tester_low.txt PROBE_VECTORS
.endc
.end
