HOLSI column: pixel LSB at the last pixel against the first, ground drop and idle leakage

.include $ROOT/spice/periphery.spice
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/benches/lib/fe_cascode.spice
.include $ROOT/benches/lib/pixel_idle.spice
.include $ROOT/benches/lib/column.inc
.include $ROOT/benches/lib/loop_closed.inc

* last pixel's output cascode, replicated on copies of its node voltages
* The pixel is its extraction, whose devices are renumbered, so the VDSAT of XOT is read on a
* bench device sized as XOT that sees the same terminal voltages and loads no node.
ecas_drain cas_drain 0 xpixel_last.mid 0 1
ecas_gate cas_gate 0 xpixel_last.xmirror.vc 0 1
ecas_source cas_source 0 xpixel_last.xmirror.b 0 1
xcas_replica cas_drain cas_gate cas_source gnd_64 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5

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
save @m.xperiphery.xkeep.xm2.msky130_fd_pr__pfet_01v8[vdsat] @m.xperiphery.xcascode.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcas_replica.msky130_fd_pr__nfet_01v8_lvt[vdsat]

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

* headroom at full scale (R4): VDS less VDSAT of a bit-7 cascode, MC and the pixel's output
* cascode, and the drop across the bit-7 steering switch, which works in triode
* The array is its extraction, whose devices are renumbered, so the bit-7 cascode's VDSAT is
* read on the keep-alive unit's cascode, the same device at the same current and gate bias.
let value = v(xperiphery.xarray.xu7_0_src) - v(xperiphery.xarray.xu7_0_cas) - abs(@m.xperiphery.xkeep.xm2.msky130_fd_pr__pfet_01v8[vdsat])
set m2_margin = "$&value"
let value = (v(xperiphery.xarray.xu7_0_cas) - v(xperiphery.x)) * 1e3
set m3_drop = "$&value"
let value = v(xperiphery.x) - v(col_foot) - abs(@m.xperiphery.xcascode.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
set mc_margin = "$&value"
let value = v(xpixel_last.mid) - v(xpixel_last.xmirror.b) - abs(@m.xcas_replica.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set cascode_margin = "$&value"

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
.endc
.end
