HOLSI pixel: DC transfer, compliance, supply and ground shifts, idle leakage
* Run with make block DECK=pixel_tb CORNER=tt (or ss_cold, ff_hot, or a crossing with CONFIG=benches/crossings.toml).

.include $ROOT/spice/pix_mirror.spice
.include $ROOT/spice/pulser.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/benches/lib/fe_cascode.spice
.include $ROOT/benches/lib/pixel_idle.spice

* supplies
VDD VDD 0 {vdd}
VDDP VDDP 0 {vdd}
VSSL VSSL 0 0
VHI VHI 0 3.3

* selected pixel, injecting into the front end
* DUMPP is held at the front end's idle voltage, set in the control block.
ICOL VHI COL 256u
VSEL SEL 0 {vdd}
VINJ INJ 0 {vdd}
VDUMP DUMPP 0 0.5
VFE FE_PIX FE 0
XPIX VDDP VSSL COL SEL INJ FE_PIX DUMPP pixel
XFE VDD VSSL FE fe_cascode

* mirror alone, output held by a source
ICHK VHI COL_CHK 296u
VOUT OUT_CHK 0 1.0
XCHK COL_CHK VDDP 0 VDDP VSSL OUT_CHK pix_mirror

* deselected pixel and reduced idle pixel, column held at 0.9 V
VCOL_OFF COL_OFF 0 0.9 ac 1
VCOL_IDLE COL_IDLE 0 0.9 ac 1
VFE_OFF FE_OFF 0 0.5
XOFF VDDP VSSL COL_OFF 0 0 FE_OFF FE_OFF pixel
XIDLE COL_IDLE VDDP VSSL pixel_idle

.control
set num_threads=1

* front end idle voltage, DUMPP follows it
alter ICOL dc=0
op
let vfe_idle = v(FE)
let vdd_nom = v(VDDP)
set vfe_idle = "$&vfe_idle"
set vdd_nom = "$&vdd_nom"
echo "vfe_idle = $vfe_idle"
alter VDUMP dc=$vfe_idle
alter ICOL dc=256u
op
let vfe_fs = v(FE)
echo "vfe_fs = $&vfe_fs"

* leakage into deselected pixels
let leak_pixel_na = -i(VCOL_OFF)*1e9
let leak_idle_na = -i(VCOL_IDLE)*1e9
echo "leak_pixel_na = $&leak_pixel_na"
echo "leak_idle_na = $&leak_idle_na"
ac lin 1 1e6 1e6
let cap_pixel_ff = -imag(i(VCOL_OFF))/(2*pi*1e6)*1e15
let cap_idle_ff = -imag(i(VCOL_IDLE))/(2*pi*1e6)*1e15
echo "cap_pixel_ff = $&cap_pixel_ff"
echo "cap_idle_ff = $&cap_idle_ff"

* transfer
set tags = ( i0p42 i1 i10 i100 i256 i296 )
set currents = ( 0.42e-6 1e-6 10e-6 100e-6 256e-6 296e-6 )
foreach k 1 2 3 4 5 6
  set tag = $tags[$k]
  set icol = $currents[$k]
  alter ICOL dc=$icol
  op
  let iout = i(VFE)
  let err = (iout/($icol/10) - 1)*100
  let iout_ua = iout*1e6
  echo "iout_ua_$tag = $&iout_ua"
  echo "ratio_err_pct_$tag = $&err"
  let off_leak_ppm = i(VDUMP)/iout*1e6
  echo "off_leak_ppm_$tag = $&off_leak_ppm"
  let vmid = v(XPIX.MID)
  echo "vmid_$tag = $&vmid"
end
let vcol_296 = v(COL)
let vsel_drop_296 = v(COL) - v(XPIX.XMIRROR.IN)
echo "vcol_296 = $&vcol_296"
echo "vsel_drop_296 = $&vsel_drop_296"
alter VSSL dc=0.01
op
let vcol_296_vssl = v(COL)
echo "vcol_296_vssl = $&vcol_296_vssl"
alter VSSL dc=0

* local ground 10 mV up
foreach k 2 5
  set tag = $tags[$k]
  set icol = $currents[$k]
  alter ICOL dc=$icol
  alter VSSL dc=0
  op
  let iref = i(VFE)
  set iref = "$&iref"
  alter VSSL dc=0.01
  op
  let shift = (i(VFE)/$iref - 1)*100
  echo "vssl_shift_pct_$tag = $&shift"
end
alter VSSL dc=0

* pixel supply 1.7 V against 1.9 V
foreach k 2 3 5
  set tag = $tags[$k]
  set icol = $currents[$k]
  alter ICOL dc=$icol
  alter VDDP dc=1.7
  op
  let ilow = i(VFE)
  set ilow = "$&ilow"
  alter VDDP dc=1.9
  op
  let shift = (i(VFE)/$ilow - 1)*100
  echo "vddp_shift_pct_$tag = $&shift"
end
alter VDDP dc=$vdd_nom

* mirror output compliance, 0.4 V to VDDP-0.5 V
let vtop = $vdd_nom - 0.5
set vtop = "$&vtop"
foreach k 6 1
  set tag = $tags[$k]
  set icol = $currents[$k]
  alter ICHK dc=$icol
  alter VOUT dc=1.0
  op
  let inom = -i(VOUT)
  set inom = "$&inom"
  let err = (inom/($icol/10) - 1)*100
  echo "mirror_err_pct_$tag = $&err"
  dc VOUT 0.4 $vtop 0.01
  let iout = -i(VOUT)
  let span = (maximum(iout) - minimum(iout))/$inom*100
  echo "mirror_out_span_pct_$tag = $&span"
end
.endc

.end
