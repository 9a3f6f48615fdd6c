HOLSI pixel: charge into the front end of a deselected pixel
* Run with make block DECK=pixel_deselect_tb CORNER=tt (or ss_cold, ff_hot).

.include $ROOT/spice/pix_mirror.spice
.include $ROOT/spice/pulser.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/benches/lib/fe_cascode.spice

* supplies
VDD VDD 0 {vdd}
VSSL VSSL 0 0
VHI VHI 0 3.3

* column at full scale, high gain, wire estimate
* The periphery would only set this current and hold DUMPP, so it stays out.
ICOL VHI COL 256u
CCOL COL 0 1p

* selects and INJ, each through 1 kohm with 1 ns edges
* SEL moves from the first pixel to the second at 2 us, while INJ is low as the controller
* keeps it. INJ is then high for 100 us and once more from 103 to 104 us.
VSEL_FIRST SEL_FIRST_DRIVE 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
RSEL_FIRST SEL_FIRST_DRIVE SEL_FIRST 1k
VSEL_SECOND SEL_SECOND_DRIVE 0 pwl(0 0 2u 0 2.001u {vdd})
RSEL_SECOND SEL_SECOND_DRIVE SEL_SECOND 1k
VINJ INJ_DRIVE 0 pwl(0 0 2.2u 0 2.201u {vdd} 102u {vdd} 102.001u 0 103u 0 103.001u {vdd}
+ 104u {vdd} 104.001u 0)
RINJ INJ_DRIVE INJ 1k

* pixels, each into its own front end
VFE_FIRST FE_FIRST_PIX FE_FIRST 0
XFIRST VDD VSSL COL SEL_FIRST INJ FE_FIRST_PIX DUMPP pixel
XFE_FIRST VDD VSSL FE_FIRST fe_cascode
VFE_SECOND FE_SECOND_PIX FE_SECOND 0
XSECOND VDD VSSL COL SEL_SECOND INJ FE_SECOND_PIX DUMPP pixel
XFE_SECOND VDD VSSL FE_SECOND fe_cascode

* dump line to its holder, wire estimates; the holder is as in the periphery
CDUMP DUMPP 0 0.5p
RDUMP DUMPP HOLD 200
VHOLD HOLD HOLD_DRAIN 0
XHOLD HOLD_DRAIN HOLD_DRAIN 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
save i(VFE_FIRST) i(VFE_SECOND) i(VHOLD)
tran 1n 104.5u 0 10n

* deselected pixel
* The window runs to 102.5 us so that the falling INJ edge at 102 us counts.
meas tran deselect_charge integ i(VFE_FIRST) from=2u to=102.5u
meas tran pulse_charge integ i(VFE_FIRST) from=102.5u to=104.5u
meas tran early avg i(VFE_FIRST) from=2.3u to=3.2u
meas tran tail avg i(VFE_FIRST) from=100u to=102u
meas tran first_dump avg i(VHOLD) from=1.5u to=2u

* selected pixel, INJ high against INJ low
meas tran second_on avg i(VFE_SECOND) from=101u to=102u
meas tran second_off avg i(VFE_SECOND) from=102.5u to=103u

* A run in which the first pixel carried no current before the change, or the second pixel
* gave no pulse, proves nothing, so it reads 1 pC.
let missing = ((second_on - second_off) lt 12.75u) + (first_dump lt 12.75u)
let deselect_fc = deselect_charge * 1e15 + 1000 * missing
let pulse_fc = pulse_charge * 1e15 + 1000 * missing
let early_na = early * 1e9
let tail_pa = tail * 1e12
let second_ua = (second_on - second_off) * 1e6
let first_dump_ua = first_dump * 1e6
echo "deselect_charge_fc = $&deselect_fc"
echo "pulse_charge_fc = $&pulse_fc"
echo "deselect_early_na = $&early_na"
echo "deselect_tail_pa = $&tail_pa"
echo "selected_pulse_ua = $&second_ua"
echo "first_dump_ua = $&first_dump_ua"
.endc
.end
