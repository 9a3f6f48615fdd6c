HOLSI column: pixel LSB at the last pixel against the first, ground drop and idle leakage

.include $ROOT/spice/periphery.spice
.include $ROOT/spice/dac_array.spice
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
.param code=0 trim=16 gain=1 sel_first=0 sel_last=1 inj=1
.option klu

.control
set num_threads=1
save i(vfe_last) i(vfe_first) i(vcol) i(vcol_last) v(gnd_64) v(col_last) v(col_foot)
save v(xperiphery.x) v(xperiphery.xarray.xu7_0_src) v(xperiphery.xarray.xu7_0_cas) v(xpixel_last.mid) v(xpixel_last.xmirror.b)
save v(xpixel_last.xmirror.vc)
save @m.xperiphery.xkeep.xm2.msky130_fd_pr__pfet_01v8[vdsat] @m.xperiphery.xcascode.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* Every op starts a new plot, so each figure is kept as a variable. Inputs change by altering
* their sources, which costs nothing, where a parameter change would expand the deck again.

* last pixel, codes 0 and 255
op
let value = i(vfe_last)
set last0 = "$&value"
let vddv = @vsupply[dc]
set vdd_level = "$&vddv"
alter vcode0 dc = $vdd_level
alter vcode1 dc = $vdd_level
alter vcode2 dc = $vdd_level
alter vcode3 dc = $vdd_level
alter vcode4 dc = $vdd_level
alter vcode5 dc = $vdd_level
alter vcode6 dc = $vdd_level
alter vcode7 dc = $vdd_level
op
let value = i(vfe_last)
set last255 = "$&value"
let value = v(gnd_64) * 1e3
set drop = "$&value"
let value = (i(vcol) - i(vcol_last)) * 1e9
set leak = "$&value"
let value = 100 * (i(vcol) - i(vcol_last)) / i(vcol)
set leak_pct = "$&value"
let value = v(col_last)
set col_v = "$&value"

* headroom at full scale (R4): VDS less VDSAT of a bit-7 cascode and MC, the pixel's output
* cascode margin, and the drop across the bit-7 steering switch, which works in triode
* The array is its extraction, whose devices are renumbered, so the bit-7 cascode's VDSAT is
* read on the keep-alive unit's cascode, the same device at the same current and gate bias.
let value = v(xperiphery.xarray.xu7_0_src) - v(xperiphery.xarray.xu7_0_cas) - abs(@m.xperiphery.xkeep.xm2.msky130_fd_pr__pfet_01v8[vdsat])
set m2_margin = "$&value"
let value = (v(xperiphery.xarray.xu7_0_cas) - v(xperiphery.x)) * 1e3
set m3_drop = "$&value"
let value = v(xperiphery.x) - v(col_foot) - abs(@m.xperiphery.xcascode.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
set mc_margin = "$&value"
let value = v(xpixel_last.mid) - v(xpixel_last.xmirror.b)
set cascode_vds = "$&value"
let value = v(xpixel_last.xmirror.vc) - v(xpixel_last.xmirror.b)
set gate_255 = "$&value"
let value = i(vcol_last)
set column_255 = "$&value"

* The pixel's devices are renumbered once drawn, so its output cascode is held to its own
* V* = 2 Id/gm in place of its VDSAT. gm/Id is ln I against the cascode's VGS (VC - B) between
* codes 191 and 255. V* lies above the kit's VDSAT near weak inversion, so the margin reads
* lower than a VDSAT one.
alter vcode6 dc = 0
op
let gm_over_id = ln($column_255 / i(vcol_last)) / ($gate_255 - v(xpixel_last.xmirror.vc) + v(xpixel_last.xmirror.b))
let value = $cascode_vds - 2 / gm_over_id
set cascode_margin = "$&value"
set cascode_gm_id = "$&gm_over_id"
alter vcode6 dc = $vdd_level

* first pixel, codes 255 and 0
alter vsel_last dc = 0
alter vsel_first dc = $vdd_level
op
let value = i(vfe_first)
set first255 = "$&value"
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = 0
alter vcode6 dc = 0
alter vcode7 dc = 0
op
let value = i(vfe_first)
set first0 = "$&value"

* nothing selected, full scale
alter vsel_first dc = 0
alter vcode0 dc = $vdd_level
alter vcode1 dc = $vdd_level
alter vcode2 dc = $vdd_level
alter vcode3 dc = $vdd_level
alter vcode4 dc = $vdd_level
alter vcode5 dc = $vdd_level
alter vcode6 dc = $vdd_level
alter vcode7 dc = $vdd_level
op
let noselect = i(vcol) * 1e9

let lsb_last = ($last255 - $last0) / 255
let lsb_first = ($first255 - $first0) / 255
let err = 100 * (lsb_last / lsb_first - 1)
let lsb_na = lsb_last * 1e9
echo "lsb_err_pct = $&err"
echo "gnd_drop_mv = $drop"
echo "lsb_last_na = $&lsb_na"
echo "idle_leak_na = $leak"
echo "idle_leak_pct = $leak_pct"
echo "noselect_col_na = $&noselect"
echo "col_last_v = $col_v"
echo "m2_margin_v = $m2_margin"
echo "m3_drop_mv = $m3_drop"
echo "mc_margin_v = $mc_margin"
echo "pixel_cascode_margin_v = $cascode_margin"
echo "pixel_cascode_gm_id = $cascode_gm_id"
.endc
.end
