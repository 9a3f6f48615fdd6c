HOLSI pixel select stage alone: shift, update and reset as driven from the column
* Run: signoff sim signoff/pix_select.toml pix_select --corner tt

.include $ROOT/spice/pix_select.spice

.option method=gear

vddp vddp 0 {vdd}
vssl vssl 0 0

* Column lines with 1 ns edges. SCLK gives one edge a shift, SDI moves half a period (20 ns)
* ahead of it, and SUPD strobes 20 ns after the shift. RST_N is released at 120 ns and
* asserted again at 480 ns.
vsclk sclk 0 pwl(0 0 20n 0 21n {vdd} 40n {vdd} 41n 0
+ 140n 0 141n {vdd} 160n {vdd} 161n 0
+ 260n 0 261n {vdd} 280n {vdd} 281n 0
+ 380n 0 381n {vdd} 400n {vdd} 401n 0)
vsdi sdi 0 pwl(0 {vdd} 240n {vdd} 241n 0 360n 0 361n {vdd})
vsupd supd 0 pwl(0 0 60n 0 61n {vdd} 80n {vdd} 81n 0
+ 180n 0 181n {vdd} 200n {vdd} 201n 0
+ 300n 0 301n {vdd} 320n {vdd} 321n 0
+ 420n 0 421n {vdd} 440n {vdd} 441n 0)
vrst rst_n 0 pwl(0 0 120n 0 121n {vdd} 480n {vdd} 481n 0)

xselect sclk sdi supd rst_n vddp vssl sdo sel pix_select

* SDO drives the next pixel's SDI: the flip-flop's D (1.7 fF in the kit's Liberty) and about
* 55 um of wire up the column (6 fF).
csdo sdo 0 8f

* SEL's load in the pixel: 45 fF for the mirror's select device (five W=8 L=0.15 nfet_01v8
* fingers, gate charge over 0 to 1.8 V at tt with COL at 0.3 V), 0.4 fF for the pulser's XHF,
* 9.3 fF for the Liberty inputs of XINJB, XOFFF, XPARKF and XSELB, and about 5 fF of wire.
csel sel 0 60f

.control
set num_threads=1
save v(sclk) v(supd) v(rst_n) v(sdo) v(sel)
tran 10p 520n 0 50p
let vdd_level = @vddp[dc]
let high = 0.9*vdd_level
let low = 0.1*vdd_level
let half = vdd_level/2
set mid = "$&half"

* Expected levels between the events in time order, each window clear of the edges: SEL low
* under reset through a strobe with SDO high, the 1 latched and held through the shift of the 0,
* the 0 latched, a 1 latched, reset again.
set nodes = ( sel sdo sel sdo sel sdo sel sel )
set levels = ( 0 1 1 0 0 1 1 0 )
set starts = ( 2n 30n 190n 270n 310n 390n 430n 490n )
set stops = ( 178n 258n 298n 378n 418n 518n 478n 518n )
let wrong = 0
foreach k 1 2 3 4 5 6 7 8
  set node = $nodes[$k]
  set from = $starts[$k]
  set to = $stops[$k]
  if $levels[$k] = 1
    let level = -1
    meas tran level min v($node) from=$from to=$to
    let bad = 0
    if level < high
      let bad = 1
    end
  else
    let level = 1000
    meas tran level max v($node) from=$from to=$to
    let bad = 0
    if level > low
      let bad = 1
    end
  end
  if bad
    echo "wrong level of $node between $from and $to: $&level V"
    let wrong = wrong + 1
  end
end
echo "wrong_levels = $&wrong"

* Delays for the datasheet, in seconds, printed by the measures alone. The flip-flop wakes up
* in either state, so the clock-to-Q rise is taken at the fourth shift.
meas tran clk_to_q_rise trig v(sclk) val=$mid td=370n rise=1 targ v(sdo) val=$mid td=370n rise=1
meas tran clk_to_q_fall trig v(sclk) val=$mid td=250n rise=1 targ v(sdo) val=$mid td=250n fall=1
meas tran supd_to_sel_rise trig v(supd) val=$mid td=170n rise=1 targ v(sel) val=$mid td=170n rise=1
meas tran supd_to_sel_fall trig v(supd) val=$mid td=290n rise=1 targ v(sel) val=$mid td=290n fall=1
meas tran reset_to_sel trig v(rst_n) val=$mid fall=1 targ v(sel) val=$mid fall=last
.endc

.end
