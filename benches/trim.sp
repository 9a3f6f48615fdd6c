HOLSI trim: full-scale current at the dump pin (INJ low) or the front end (INJ high)
* Run by model/trim.py, which puts the corner header, the cells and .param trim and inj
* ahead of this text, and replaces ROOT.

.include $ROOT/spice/periphery.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/benches/lib/fe_cascode.spice
.include $ROOT/benches/lib/pixel_idle.spice
.include $ROOT/benches/lib/column.inc
.include $ROOT/benches/lib/loop_closed.inc

* supplies and static inputs
vsupply vdd_clean 0 {vdd}
.include $ROOT/benches/lib/vdd_noise.inc
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/input_drive.inc
.include $ROOT/benches/lib/trim_drive.inc
.include $ROOT/benches/lib/static_drive.inc
.param code=255 gain=1 sel_first=0 sel_last=1

* tester on the dump pin
* The reading (INJ low) takes the holder off and reads DUMPP through the test switch, with the
* pin held where FE sits. The held run (INJ high) leaves the holder on, as in use.
.param dump_test={1 - inj} vdumpp=0.55
.option klu
vdumpp dumpp_pin 0 {vdumpp}

.control
set num_threads=1
save i(vfe_last) i(vdumpp)
op
let dump = i(vdumpp) * 1e6
let front = i(vfe_last) * 1e6
echo "idump_ua = $&dump"
echo "ife_ua = $&front"
.endc
.end
