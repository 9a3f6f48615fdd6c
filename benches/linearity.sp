HOLSI linearity: front-end current of the last pixel at all 256 codes
* The code counts up once, one code every 20 us, and each code's current is read at the end of
* its slot, where everything has settled to its DC value. A DC sweep of the whole circuit is no
* option, because Newton fails even from the previous code's solution (a 0.1 mV step on GAIN
* alone falls back to gmin stepping). The pulser of the selected pixel is enough to cause it.
* model/linearity.py reads linearity.txt and prints INL and DNL by endpoint fit.
* Only the last pixel is measured, so the first pixel is its column-facing devices here.

.include $ROOT/spice/periphery.spice
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/benches/lib/fe_cascode.spice
.include $ROOT/benches/lib/pixel_idle.spice
.include $ROOT/benches/lib/column_last_only.inc
.include $ROOT/benches/lib/loop_closed.inc

* supplies
* A transfer curve is a DC figure, so VDD keeps its supply resistance but not the noise source.
vsupply vdd_clean 0 {vdd}
rsupply vdd_clean vdd 1
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/input_drive.inc
.include $ROOT/benches/lib/trim_drive.inc
.param trim=16

* binary counter on the code inputs, 1 ns edges at the slot boundaries
.param slot=20u edge=1n
vcode0 code0_drive 0 pulse(0 {vdd} {slot} {edge} {edge} {slot - edge} {2 * slot})
vcode1 code1_drive 0 pulse(0 {vdd} {2 * slot} {edge} {edge} {2 * slot - edge} {4 * slot})
vcode2 code2_drive 0 pulse(0 {vdd} {4 * slot} {edge} {edge} {4 * slot - edge} {8 * slot})
vcode3 code3_drive 0 pulse(0 {vdd} {8 * slot} {edge} {edge} {8 * slot - edge} {16 * slot})
vcode4 code4_drive 0 pulse(0 {vdd} {16 * slot} {edge} {edge} {16 * slot - edge} {32 * slot})
vcode5 code5_drive 0 pulse(0 {vdd} {32 * slot} {edge} {edge} {32 * slot - edge} {64 * slot})
vcode6 code6_drive 0 pulse(0 {vdd} {64 * slot} {edge} {edge} {64 * slot - edge} {128 * slot})
vcode7 code7_drive 0 pulse(0 {vdd} {128 * slot} {edge} {edge} {128 * slot - edge} {256 * slot})
vgain gain_drive 0 {vdd}
vsel_first sel_first_drive 0 0
vsel_last sel_last_drive 0 {vdd}
vinj inj_drive 0 {vdd}

* Only settled values are read, so the step control may be loose. KLU is faster here.
* reltol=1e-3 takes 17 % fewer iterations than 1e-4 and moves no code by more than 0.001 LSB.
.option reltol=1e-3 trtol=50 chgtol=1e-12 klu

.control
set num_threads=1
save i(vfe_last) v(xperiphery.x) v(xperiphery.dump) v(col_foot) v(xperiphery.xarray.xu7_0_src) v(xperiphery.xarray.xu7_0_cas)
save v(xpixel_last.mid) v(xpixel_last.xmirror.b) v(xpixel_last.xmirror.vc) i(vcol_last)
save @m.xperiphery.xkeep.xm2.msky130_fd_pr__pfet_01v8[vdsat] @m.xperiphery.xcascode.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* read each code at the end of its slot, the time point where the next edge starts
* The output is kept from 0. Kept from the first read on, it started a step inside the first
* bit edge and read code 0 about 0.5 nA high.
let slot = 20u
let last = 256 * slot
let longest = slot / 4
tran $&slot $&last 0 $&longest
linearize
let full = length(time) - 1
let current = i(vfe_last)[1,full]
let points = length(current)
echo "points = $&points"

* headroom at code 255, the last point
let m2_margin = v(xperiphery.xarray.xu7_0_src)[full] - v(xperiphery.xarray.xu7_0_cas)[full] - abs(@m.xperiphery.xkeep.xm2.msky130_fd_pr__pfet_01v8[vdsat][full])
let m3_drop = 1e3 * (v(xperiphery.xarray.xu7_0_cas)[full] - v(xperiphery.x)[full])
let mc_margin = v(xperiphery.x)[full] - v(col_foot)[full] - abs(@m.xperiphery.xcascode.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat][full])
* the pixel's output cascode against its own V* = 2 Id/gm, as in the column bench
let gate = v(xpixel_last.xmirror.vc) - v(xpixel_last.xmirror.b)
let gm_over_id = ln(i(vcol_last)[full] / i(vcol_last)[full - 64]) / (gate[full] - gate[full - 64])
let cascode_margin = v(xpixel_last.mid)[full] - v(xpixel_last.xmirror.b)[full] - 2 / gm_over_id
let x_move = 1e3 * (vecmax(v(xperiphery.x)) - vecmin(v(xperiphery.x)))
let dump_offset = 1e3 * (v(xperiphery.dump)[full] - v(xperiphery.x)[full])
echo "m2_margin_v = $&m2_margin"
echo "m3_drop_mv = $&m3_drop"
echo "mc_margin_v = $&mc_margin"
echo "pixel_cascode_margin_v = $&cascode_margin"
echo "pixel_cascode_gm_id = $&gm_over_id"
echo "x_move_mv = $&x_move"
echo "dump_offset_mv = $&dump_offset"

* sweep file for model/linearity.py
set sweep = $curplot
setplot new
let current = {$sweep}.current
let code = vector(length(current))
setscale code
wrdata linearity.txt current
.endc
.end
