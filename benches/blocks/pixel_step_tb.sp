HOLSI pixel: full-scale injection step, settling and make-before-break
* Run with make block DECK=pixel_step_tb CORNER=tt (or ss_cold, ff_hot, or a crossing with CONFIG=benches/crossings.toml).

.include $ROOT/spice/pix_mirror.spice
.include $ROOT/spice/pulser.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/benches/lib/fe_cascode.spice

.param tr=200n tf=500n

* supplies
VDD VDD 0 {vdd}
VDDP VDDP 0 {vdd}
VSSL VSSL 0 0
VHI VHI 0 3.3

* column at full scale, 256 uA
ICOL VHI COL 256u
* column wire, estimate
CCOL COL 0 1p

* pixel
VSEL SEL 0 {vdd}
VINJ INJ 0 pwl(0 0 {tr} 0 {tr+0.2n} {vdd} {tf} {vdd} {tf+0.2n} 0)
VFE FE_PIX FE 0
VDS DUMPP_PIX DUMPP 0
XPIX VDDP VSSL COL SEL INJ FE_PIX DUMPP_PIX pixel
XFE VDD VSSL FE fe_cascode

* dump line to its holder, wire estimates; the holder is as in the periphery
CDUMP DUMPP 0 0.5p
RDUMP DUMPP HOLD 200
XHOLD HOLD HOLD 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1

* Gear integration: with the default trapezoidal rule the port currents showed a 1 uA tail
* decaying over 200 ns that no device current carried.
option method=gear
tran 0.05n 800n 0 0.1n

* step size from the settled levels
let ife = i(VFE)
let idump = i(VDS)
meas tran ihigh avg ife from=450n to=500n
meas tran ilow avg ife from=750n to=800n
let step = ihigh - ilow
let ife_high_ua = ihigh*1e6
let ife_low_ua = ilow*1e6
echo "ife_high_ua = $&ife_high_ua"
echo "ife_low_ua = $&ife_low_ua"

* settling to 1 % of the step, from the INJ edge
let err = abs(ife - ihigh)/step
let late = (err gt 0.01)*(time gt 200.1e-9)*(time lt 500e-9)
let settle_rise_ns = (maximum(late*time) - 200.1e-9)*1e9
let err = abs(ife - ilow)/step
let late = (err gt 0.01)*(time gt 500.1e-9)*(time lt 800e-9)
let settle_fall_ns = (maximum(late*time) - 500.1e-9)*1e9
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"

* make-before-break: a break would let P3 pull B up towards VDDP
meas tran b_idle find v(XPIX.XPULSER.B) at=199n
meas tran b_max_rise max v(XPIX.XPULSER.B) from=199n to=220n
meas tran b_max_fall max v(XPIX.XPULSER.B) from=499n to=520n
let b_peak_rise_mv = (b_max_rise - b_idle)*1e3
let b_peak_fall_mv = (b_max_fall - b_idle)*1e3
echo "b_idle = $&b_idle"
echo "b_peak_rise_mv = $&b_peak_rise_mv"
echo "b_peak_fall_mv = $&b_peak_fall_mv"

* switch-off after switch-on, at the switch gates
* A switch gate moves between IN (on) and A (off), so each edge is taken where its gate
* crosses the midpoint of the two. The drive's own nets are not labelled in the layout.
let between = (v(XPIX.XPULSER.A) + v(XPIX.MID)) / 2
let fe_gate = v(XPIX.XPULSER.GF) - between
let dump_gate = v(XPIX.XPULSER.GD) - between
meas tran t_fe_on when fe_gate=0 fall=1
meas tran t_dump_off when dump_gate=0 rise=1
meas tran t_dump_on when dump_gate=0 fall=1
meas tran t_fe_off when fe_gate=0 rise=1
let overlap_rise_ps = (t_dump_off - t_fe_on)*1e12
let overlap_fall_ps = (t_fe_off - t_dump_on)*1e12
echo "overlap_rise_ps = $&overlap_rise_ps"
echo "overlap_fall_ps = $&overlap_fall_ps"
.endc

.end
