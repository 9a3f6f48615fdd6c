OTA and cascode: start-up from a 1 us VDD ramp at full-scale DAC current
* Run with make block DECK=ota_startup CORNER=tt (or ss_cold, ff_hot, or a crossing with CONFIG=benches/crossings.toml).
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cascode.spice

VDD VDD 0 PWL(0 0 1u {vdd})
VXREF VXREF 0 PWL(0 0 {0.6/vdd*1u} 0 1u {vdd-0.6})

* bias reference, 1 uA into W=1 L=2, ramped with VDD
IREF VDD VBN PWL(0 0 1u 1u)
XREF VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

XOTA VDD 0 VBN VXREF X VG ota
* dump gate on VG here, as a stand-in for the periphery's own dump regulator
XCAS X DUMP COL VG VG 0 cascode

* DAC stand-in built from transistors so that X and DUMP stay below VDD during the ramp
* about 100 uA from VBN (90 copies of the reference), mirrored 3:1 into X and 1:50 into DUMP
XSINK PD VBN 0 0 sky130_fd_pr__nfet_01v8 w=90 l=2 nf=90 ad=13.05 as=13.34 pd=116.1 ps=118.68
XPD PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XPX X PD VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XPU DUMP PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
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
tran 2n 20u
let icol = i(vpix)
meas tran ifinal find icol at=19.9u
meas tran xfinal find v(x) at=19.9u
meas tran vgfinal find v(vg) at=19.9u
let err = abs(icol - ifinal)/ifinal
let xerr = abs(v(x) - xfinal)
meas tran tsi when err=0.01 cross=last
meas tran tsx when xerr=1m cross=last
let startup_icol_settle_us = tsi*1e6
let startup_x_settle_1mv_us = tsx*1e6
let icol_final_ua = ifinal*1e6
let x_final = xfinal
let vg_final = vgfinal
print startup_icol_settle_us startup_x_settle_1mv_us icol_final_ua x_final vg_final
.endc
.end
