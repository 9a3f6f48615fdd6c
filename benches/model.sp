HOLSI model: the transistors' transfer curve and the error model's parameters on one sample
* model/holsi_model.py puts the corner header and the cells ahead of this text and fills in the
* net probes. The environment is that of the linearity bench. The model's parameters are read
* in the same run as the transistors' curve, so both see the same mismatch draws.

.include $ROOT/spice/periphery.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/benches/lib/fe_cascode.spice
.include $ROOT/benches/lib/pixel_idle.spice
.include $ROOT/benches/lib/column_last_only.inc
.include $ROOT/benches/lib/loop_closed.inc

* supplies
vsupply vdd_clean 0 {vdd}
rsupply vdd_clean vdd 1
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/input_drive.inc
.include $ROOT/benches/lib/trim_drive.inc
.param trim=16

* Slot 0 is code 0 in low gain, which the initial operating point settles exactly. GAIN then
* rises and the binary counter of the linearity bench, one slot late, gives codes 0 to 255.
.param slot=20u edge=1n
vgain gain_drive 0 pulse(0 {vdd} {slot} {edge} {edge} {1000 * slot} {2000 * slot})
vcode0 code0_drive 0 pulse(0 {vdd} {2 * slot} {edge} {edge} {slot - edge} {2 * slot})
vcode1 code1_drive 0 pulse(0 {vdd} {3 * slot} {edge} {edge} {2 * slot - edge} {4 * slot})
vcode2 code2_drive 0 pulse(0 {vdd} {5 * slot} {edge} {edge} {4 * slot - edge} {8 * slot})
vcode3 code3_drive 0 pulse(0 {vdd} {9 * slot} {edge} {edge} {8 * slot - edge} {16 * slot})
vcode4 code4_drive 0 pulse(0 {vdd} {17 * slot} {edge} {edge} {16 * slot - edge} {32 * slot})
vcode5 code5_drive 0 pulse(0 {vdd} {33 * slot} {edge} {edge} {32 * slot - edge} {64 * slot})
vcode6 code6_drive 0 pulse(0 {vdd} {65 * slot} {edge} {edge} {64 * slot - edge} {128 * slot})
vcode7 code7_drive 0 pulse(0 {vdd} {129 * slot} {edge} {edge} {128 * slot - edge} {256 * slot})
vsel_first sel_first_drive 0 0
vsel_last sel_last_drive 0 {vdd}
vinj inj_drive 0 {vdd}

.option reltol=1e-3 trtol=50 chgtol=1e-12 klu

.control
set num_threads=1
PROBES

* code 0 in low gain, then codes 0 to 255, read four times a slot
* The model reads each slot at its end. The reading a quarter slot earlier shows how far it settled.
let slot = 20u
let quarter = slot / 4
let last = 257 * slot
tran $&quarter $&last 0 $&quarter
linearize
set wr_singlescale
set wr_vecnames
wrdata model_slots.txt PROBE_VECTORS
rusage cputime
.endc
.end
