HOLSI pixel: transfer over the 256 code currents, INL and DNL by endpoint fit
* Row pixel_inl runs it on 30 mismatch samples at every corner, and signoff sim with --samples 0
* gives the nominal bow. The column is an ideal source, so the figures are the pixel's own bow,
* without the DAC's. model/linearity.py reads linearity.txt and prints INL and DNL.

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
save v(FE)
alter ICOL dc=0
op
let vfe_idle = v(FE)
set vfe_idle = "$&vfe_idle"
alter VDUMP dc=$vfe_idle

* transfer
save i(VFE)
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
* A margin is VDS less V* = 2 Id/gm, with gm/Id from ln I against the gate voltage between 290
* and 296 uA. V* is the overdrive in strong inversion and about 2n kT/q in weak inversion, above
* the kit's VDSAT there. The output cascode runs at a higher current density than the units, so
* it is held to its own V*, from ln I against VC - B.
save v(VDDP) v(COL) v(XPIX.MID) v(XPIX.XMIRROR.IN) v(XPIX.XMIRROR.A) v(XPIX.XMIRROR.B) v(XPIX.XMIRROR.VC) v(XPIX.XPULSER.A) v(XPIX.XPULSER.B) i(V.XPIX.VMID)
dc ICOL 290u 296u 6u
let mirror_gm_id = ln(296/290) / (v(XPIX.XMIRROR.IN)[1] - v(XPIX.XMIRROR.IN)[0])
let pulser_gm_id = ln(i(V.XPIX.VMID)[1] / i(V.XPIX.VMID)[0]) / (v(XPIX.MID)[0] - v(XPIX.MID)[1])
let mirror_vstar = 2 / mirror_gm_id
let pulser_vstar = 2 / pulser_gm_id
let vin = v(XPIX.XMIRROR.IN)[1]
let vcol = v(COL)[1]
let vmid = v(XPIX.MID)[1]
let lower_margin_in = v(XPIX.XMIRROR.A)[1] - mirror_vstar
let lower_margin_out = v(XPIX.XMIRROR.B)[1] - mirror_vstar
let cascode_vgs = v(XPIX.XMIRROR.VC) - v(XPIX.XMIRROR.B)
let cascode_gm_id = ln(296/290) / (cascode_vgs[1] - cascode_vgs[0])
let upper_margin_out = v(XPIX.MID)[1] - v(XPIX.XMIRROR.B)[1] - 2 / cascode_gm_id
let p1_margin = v(VDDP)[1] - v(XPIX.XPULSER.A)[1] - pulser_vstar
let p3_margin = v(VDDP)[1] - v(XPIX.XPULSER.B)[1] - pulser_vstar
echo "vin_296 = $&vin"
echo "vcol_296 = $&vcol"
echo "vmid_296 = $&vmid"
echo "mirror_gm_id_296 = $&mirror_gm_id"
echo "pulser_gm_id_296 = $&pulser_gm_id"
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
