HOLSI pixel: transfer over the 256 code currents, INL and DNL by endpoint fit
* Run with signoff sim signoff/holsi.toml pixel_inl_tb --corner ss_cold. It has no row, so it runs on nominal devices.
* The column is an ideal source, so the figures are the pixel's own bow, without the DAC's.
* model/linearity.py reads linearity.txt and prints INL and DNL.

.include $ROOT/spice/pix_mirror.spice
.include $ROOT/spice/pulser.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/benches/lib/fe_cascode.spice

* supplies
VDD VDD 0 {vdd}
VDDP VDDP 0 {vdd}
VSSL VSSL 0 0
VHI VHI 0 3.3

* selected pixel, injecting into the front end
* Code k sends k + 1 units up the column (the pedestal unit is always on).
.param unit=1u
ICOL VHI COL {unit}
VSEL SEL 0 {vdd}
VINJ INJ 0 {vdd}
VDUMP DUMPP 0 0.5
VFE FE_PIX FE 0
XPIX VDDP VSSL COL SEL INJ FE_PIX DUMPP pixel
XFE VDD VSSL FE fe_cascode

.control
set num_threads=1

* DUMPP at the front end's idle voltage
alter ICOL dc=0
op
let vfe_idle = v(FE)
set vfe_idle = "$&vfe_idle"
alter VDUMP dc=$vfe_idle

* transfer
dc ICOL 1u 256u 1u
set sweep = $curplot
let current = i(VFE)
let points = length(current)
let full = points - 1
echo "points = $&points"
let ratio_code0 = current[0]/1u
let ratio_fs = current[full]/256u
let ratio_err_pct_code0 = (ratio_code0/0.1 - 1)*100
let ratio_err_pct_fs = (ratio_fs/0.1 - 1)*100
echo "ratio_err_pct_code0 = $&ratio_err_pct_code0"
echo "ratio_err_pct_fs = $&ratio_err_pct_fs"

* headroom at 296 uA, 29.6 uA a unit
alter ICOL dc=296u
op
let vin = v(XPIX.XMIRROR.IN)
let vcol = v(COL)
let vmid = v(XPIX.MID)
let lower_margin_in = v(XPIX.XMIRROR.A) - @m.xpix.xmirror.xib0.msky130_fd_pr__nfet_01v8[vdsat]
let lower_margin_out = v(XPIX.XMIRROR.B) - @m.xpix.xmirror.xob.msky130_fd_pr__nfet_01v8[vdsat]
let upper_margin_out = v(XPIX.MID) - v(XPIX.XMIRROR.B) - @m.xpix.xmirror.xot.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p1_margin = v(VDDP) - v(XPIX.XPULSER.A) - abs(@m.xpix.xpulser.xp1.msky130_fd_pr__pfet_01v8[vdsat])
let p3_margin = v(VDDP) - v(XPIX.XPULSER.B) - abs(@m.xpix.xpulser.xp3.msky130_fd_pr__pfet_01v8[vdsat])
echo "vin_296 = $&vin"
echo "vcol_296 = $&vcol"
echo "vmid_296 = $&vmid"
echo "lower_margin_in_296 = $&lower_margin_in"
echo "lower_margin_out_296 = $&lower_margin_out"
echo "upper_margin_out_296 = $&upper_margin_out"
echo "p1_margin_296 = $&p1_margin"
echo "p3_margin_296 = $&p3_margin"

* sweep file for model/linearity.py
setplot new
let current = {$sweep}.current
let code = vector(length(current))
setscale code
wrdata linearity.txt current
.endc

.end
