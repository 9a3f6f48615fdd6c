HOLSI whole circuit: injected pulses over the code sequence at the last pixel
* The controller (d_cosim of rtl/holsi_ctrl.sv in Icarus) leaves reset, takes one frame that
* selects the last pixel with 0.6 us pulses, shifts that pattern up the column's select chain,
* strobes it into the pixels' latches and waits out its select hold-off: that prelude ends at
* {prelude}. Every pixel holds its select stage, the two complete ones as transistors.
* Slot s then lasts 2 us: the code changes at its start, the trigger gives
* INJ high from 1.2 to 1.8 us, and the injected current is the front-end current in 1.5..1.8 us
* less that in 0.9..1.2 us.
* Each pulse's charge, read over 1.19..1.95 us less the same span at the idle current, is also
* compared with that current times INJ's width at half swing.
* Slots 0..9 take codes 0 1 2 4 .. 128 255 in high gain, slot 10 code 255 in low gain.

.include $ROOT/spice/periphery.spice
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/benches/lib/fe_cascode.spice
.include $ROOT/benches/lib/pixel_idle.spice
.include $ROOT/spice/pix_select.spice
.include $ROOT/benches/lib/column_chain.inc
.include $ROOT/benches/lib/loop_closed.inc

* supplies
vsupply vdd_clean 0 {vdd}
.include $ROOT/benches/lib/vdd_noise.inc
.include $ROOT/benches/lib/supplies.inc
.include $ROOT/benches/lib/input_drive.inc
.include $ROOT/benches/lib/trim_drive.inc

* controller: reset, frame and prelude length (make ctrl-cosim)
.include $ROOT/build/ctrl/whole_serial.inc
aclock 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[50meg 50meg] duty_cycle=0.5 init_phase=180
+ rise_delay=1p fall_delay=1p
vtrig trig_drive 0 pulse(0 {vdd} {prelude + 1.2u - 70n} 1n 1n 100n 2u)
abridge_in [rst_n_drive sck_drive sdi_drive sload_drive trig_drive] [rst_n sck sdi sload trig] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
acontroller [clk rst_n sck sdi sload trig] [inj_logic sclk_logic sdata_logic supd_logic srst_n_logic] controller
* Outputs leave 6 ns after their clock edge. A delay longer than the 5 ns step limit lets d_cosim
* schedule every output at once; a shorter one truncates the step, and a step that ngspice then
* cuts again lands behind Icarus, which cannot go back (a time reversal error).
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/holsi_ctrl_whole.vvp"]
+ delay=6n
abridge_out [inj_logic sclk_logic sdata_logic supd_logic srst_n_logic]
+ [inj_cell sclk_cell sdata_cell supd_cell srst_n_cell] to_cell
.model to_cell dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* output cells on the macro supply drive the column lines
xinj_out inj_cell 0 0 vdd vdd inj sky130_fd_sc_hd__buf_4
xsclk_out sclk_cell 0 0 vdd vdd sclk sky130_fd_sc_hd__buf_4
xsdata_out sdata_cell 0 0 vdd vdd sdata sky130_fd_sc_hd__buf_2
xsupd_out supd_cell 0 0 vdd vdd supd sky130_fd_sc_hd__buf_4
xsrst_n_out srst_n_cell 0 0 vdd vdd srst_n sky130_fd_sc_hd__buf_4
* input_drive.inc's SEL resistors reach no pixel here: each pixel takes SEL from its own latch
vsel_first_park sel_first 0 0
vsel_last_park sel_last 0 0

* CODE, GAIN and TRIM stay on the bench's sources: they do not move during a pulse, and each
* code step lies 1.2 us before its trigger
vcode0 code0_drive 0 pwl(0 0 {prelude + 2u} 0 {prelude + 2.001u} {vdd} {prelude + 4u} {vdd} {prelude + 4.001u} 0
+ {prelude + 18u} 0 {prelude + 18.001u} {vdd})
vcode1 code1_drive 0 pwl(0 0 {prelude + 4u} 0 {prelude + 4.001u} {vdd} {prelude + 6u} {vdd} {prelude + 6.001u} 0
+ {prelude + 18u} 0 {prelude + 18.001u} {vdd})
vcode2 code2_drive 0 pwl(0 0 {prelude + 6u} 0 {prelude + 6.001u} {vdd} {prelude + 8u} {vdd} {prelude + 8.001u} 0
+ {prelude + 18u} 0 {prelude + 18.001u} {vdd})
vcode3 code3_drive 0 pwl(0 0 {prelude + 8u} 0 {prelude + 8.001u} {vdd} {prelude + 10u} {vdd} {prelude + 10.001u} 0
+ {prelude + 18u} 0 {prelude + 18.001u} {vdd})
vcode4 code4_drive 0 pwl(0 0 {prelude + 10u} 0 {prelude + 10.001u} {vdd} {prelude + 12u} {vdd} {prelude + 12.001u} 0
+ {prelude + 18u} 0 {prelude + 18.001u} {vdd})
vcode5 code5_drive 0 pwl(0 0 {prelude + 12u} 0 {prelude + 12.001u} {vdd} {prelude + 14u} {vdd} {prelude + 14.001u} 0
+ {prelude + 18u} 0 {prelude + 18.001u} {vdd})
vcode6 code6_drive 0 pwl(0 0 {prelude + 14u} 0 {prelude + 14.001u} {vdd} {prelude + 16u} {vdd} {prelude + 16.001u} 0
+ {prelude + 18u} 0 {prelude + 18.001u} {vdd})
vcode7 code7_drive 0 pwl(0 0 {prelude + 16u} 0 {prelude + 16.001u} {vdd})

* high gain until the last slot, trim 16
.param trim=16
.option klu
vgain gain_drive 0 pwl(0 {vdd} {prelude + 20u} {vdd} {prelude + 20.001u} 0)

.control
set num_threads=1
* XSPICE devices would drop trtol to 1; keep the default 7 of the bench without them
set xtrtol=7
save i(vfe_last) v(inj_64) v(xpixel_first.sel) v(xpixel_last.sel)
let stop = prelude + 22u
tran 1n $&stop 0 5n
wrdata whole_pulses.txt i(vfe_last) v(inj_64)

* Each slot's INJ must rise 1.2 us into the slot, where the prelude and the trigger put it, and
* fall 0.6 us later, and stay low from the end of the prelude's reset to the first pulse and
* between pulses. A failed meas keeps its preset, so a missing edge reads as misplaced, and any
* misplaced pulse fails every row below (a select count that outlasts the prelude, a dropped or
* extra trigger, a wrong width).
let misplaced = 0
let from = 100n
let to = prelude + 1.19u
let stray = 1.8
meas tran stray max v(inj_64) from=$&from to=$&to
let misplaced = misplaced + (stray gt 0.9)
foreach slot 0 1 2 3 4 5 6 7 8 9 10
  let start = prelude + 2u * $slot
  let from = start + 1.19u
  let to = start + 1.23u
  let rise_at = 0
  meas tran rise_at when v(inj_64)=0.9 rise=1 from=$&from to=$&to
  let from = start + 1.79u
  let to = start + 1.83u
  let fall_at = 0
  meas tran fall_at when v(inj_64)=0.9 fall=1 from=$&from to=$&to
  let from = start + 1.84u
  let to = start + 3.19u
  if $slot = 10
    let to = stop
  end
  let stray = 1.8
  meas tran stray max v(inj_64) from=$&from to=$&to
  let misplaced = misplaced + (rise_at eq 0) + (fall_at eq 0) + (stray gt 0.9)
end
echo "misplaced_inj = $&misplaced"

* only the last pixel's latch may select it, over every slot
let from = prelude
let first_sel = 1.8
let last_sel = 0
meas tran first_sel max v(xpixel_first.sel) from=$&from to=$&stop
meas tran last_sel min v(xpixel_last.sel) from=$&from to=$&stop
let misplaced = misplaced + (first_sel gt 0.9) + (last_sel lt 0.9)
echo "first_sel_max = $&first_sel"
echo "last_sel_min = $&last_sel"

* front-end current of each slot, idle and pulsed
let pulse = vector(11)
let off = vector(11)
* A failed meas keeps the last slot's value, so each one first reads 1 A and a miss fails every row.
foreach slot 0 1 2 3 4 5 6 7 8 9 10
  let start = prelude + 2u * $slot
  let from = start + 0.9u
  let to = start + 1.2u
  let idle = 1
  meas tran idle avg i(vfe_last) from=$&from to=$&to
  let from = start + 1.5u
  let to = start + 1.8u
  let on = 1
  meas tran on avg i(vfe_last) from=$&from to=$&to
  let off[$slot] = idle
  let pulse[$slot] = on - idle
end

* error against the line through codes 0 and 255
compose codes values 0 1 2 4 8 16 32 64 128 255
let lsb = (pulse[9] - pulse[0]) / 255
let line = pulse[0] + lsb * codes
let high = pulse[0,9]
let error = abs(high - line) / lsb
let fs = pulse[9] * 1e6 * (misplaced eq 0)
let worst = vecmax(error) + 1000 * (misplaced gt 0)
let ratio = pulse[10] / pulse[9] * (misplaced eq 0)
let code0 = pulse[0] * 1e6
let lsb_na = lsb * 1e9
echo "fs_ua = $&fs"
echo "code_err_lsb = $&worst"
echo "gain_ratio = $&ratio"
echo "code0_ua = $&code0"
echo "lsb_na = $&lsb_na"

* each slot by name, for the main job's table
set names = ( code0 code1 code2 code4 code8 code16 code32 code64 code128 code255 code255_low )
foreach slot 0 1 2 3 4 5 6 7 8 9 10
  let index = $slot + 1
  set index = "$&index"
  let slot_ua = pulse[$slot] * 1e6
  echo "injected_ua_$names[$index] = $&slot_ua"
end

* charge of each pulse against I x T
foreach slot 0 1 2 3 4 5 6 7 8 9 10
  let start = prelude + 2u * $slot
  let from = start + 1.19u
  let to = start + 1.95u
  let middle = start + 1.5u
  meas tran inj_high find v(inj_64) at=$&middle
  let half = inj_high / 2
  let inj_rise = 0
  let inj_fall = 0
  meas tran inj_rise when v(inj_64)=$&half rise=1 from=$&from to=$&to
  meas tran inj_fall when v(inj_64)=$&half fall=1 from=$&from to=$&to
  meas tran charge integ i(vfe_last) from=$&from to=$&to
  let error = ((charge - off[$slot] * (to - from)) / (pulse[$slot] * (inj_fall - inj_rise)) - 1) * 100
  let index = $slot + 1
  set index = "$&index"
  echo "charge_err_pct_$names[$index] = $&error"
  let charge_fc = (charge - off[$slot] * (to - from)) * 1e15
  echo "charge_fc_$names[$index] = $&charge_fc"
  let start_us = start * 1e6
  echo "slot_start_us_$names[$index] = $&start_us"
end
.endc
.end
