OTA and cascode: X and column current after a DAC step from 256 uA to 2 uA and back
* Run with make block DECK=ota_step CORNER=tt (or ss_cold, ff_hot, or a crossing with CONFIG=benches/crossings.toml).
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cascode.spice

VDD VDD 0 {vdd}
VXREF VXREF 0 {vdd-0.6}

* bias reference, 1 uA into W=1 L=2
IREF VDD VBN 1u
XREF VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA on its own supply source to read its current
VOTA VDDO 0 {vdd}
XOTA VDDO 0 VBN VXREF X VG ota
* dump gate on VG here, as a stand-in for the periphery's own dump regulator
XCAS X DUMP COL VG VG 0 cascode

* DAC stand-in, output and dump sides swap 254 uA at 10 us and back at 30 us
IDAC VDD X PWL(0 256u 10u 256u 10.01u 2u 30u 2u 30.01u 256u)
IDMP VDD DUMP PWL(0 40u 10u 40u 10.01u 294u 30u 294u 30.01u 40u)
* DAC array output capacitance (estimate)
CX X 0 1p

* column line, 95 ohm and 0.7 pF in three sections (wire load estimate)
R1 COL L1 31.7
C1 L1 0 0.233p
R2 L1 L2 31.7
C2 L2 0 0.233p
R3 L2 PIX 31.7
C3 PIX 0 0.233p

* pixel mirror input, current sensed at its drain
VPIX PIX PIXD 0
XPIX PIXD PIXD 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
tran 2n 50u
let icol = i(vpix)

* settled values just before each edge
meas tran xhigh find v(x) at=9.9u
meas tran xlow find v(x) at=29.9u
meas tran xend find v(x) at=49.9u
meas tran ilow find icol at=29.9u
meas tran ihigh find icol at=49.9u
meas tran xmin min v(x) from=10u to=30u
meas tran xmax max v(x) from=30u to=50u
meas tran vgmin min v(vg) from=5u to=50u
meas tran vgmax max v(vg) from=5u to=50u
meas tran iota avg i(vota) from=5u to=9.9u

* 1 % bands: current against its final value, X against its own excursion
let errdown = abs(icol - ilow)/ilow
let errup = abs(icol - ihigh)/ihigh
let xbanddown = 0.01*abs(xlow - xmin)
let xbandup = 0.01*abs(xmax - xend)
let xerrdown = abs(v(x) - xlow)
let xerrup = abs(v(x) - xend)
meas tran tidown when errdown=0.01 cross=last from=10u to=30u
meas tran tiup when errup=0.01 cross=last from=30u to=50u
meas tran txdown when xerrdown=xbanddown cross=last from=10u to=30u
meas tran txup when xerrup=xbandup cross=last from=30u to=50u

let settle_icol_down_us = (tidown - 10u)*1e6
let settle_icol_up_us = (tiup - 30u)*1e6
let settle_x_down_us = (txdown - 10u)*1e6
let settle_x_up_us = (txup - 30u)*1e6
let x_dip_mv = (xlow - xmin)*1e3
let x_peak_mv = (xmax - xend)*1e3
let icol_low_ua = ilow*1e6
let icol_high_ua = ihigh*1e6
let i_ota_ua = -iota*1e6
print settle_icol_down_us settle_icol_up_us settle_x_down_us settle_x_up_us
print x_dip_mv x_peak_mv icol_low_ua icol_high_ua vgmin vgmax i_ota_ua
.endc
.end
