HOLSI reference generator with the DAC array as its load: bias levels, start-up and supply ripple
* Run with make block DECK=refgen_tb CORNER=tt (or ss_cold, ff_hot, or a crossing with CONFIG=benches/crossings.toml).

.include $ROOT/spice/dac_unit.spice
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/refgen.spice

.option method=gear

.param trim=16 gain=1 startup=0 ripple=0

* supply: 1 us ramp when startup=1, square ripple around vdd when ripple > 0
vsup vdd vr pwl(0 {vdd*(1-startup)} 1u {vdd})
vrip vr 0 pulse({-ripple/2} {ripple/2} 0 1n 1n 49n 100n)

* bias current source, 10 Mohm and 1 pF, ramped with the supply
iin 0 ibias pwl(0 {10u*(1-startup)} 1u 10u)
rin ibias 0 10meg
cin ibias 0 1p

* trim and gain bits follow the supply as standard-cell outputs would
bt0 t0 0 v = (floor(trim/1)-2*floor(trim/2))*v(vdd)
bt1 t1 0 v = (floor(trim/2)-2*floor(trim/4))*v(vdd)
bt2 t2 0 v = (floor(trim/4)-2*floor(trim/8))*v(vdd)
bt3 t3 0 v = (floor(trim/8)-2*floor(trim/16))*v(vdd)
bt4 t4 0 v = (floor(trim/16)-2*floor(trim/32))*v(vdd)
bgn gn 0 v = gain*v(vdd)

xref vdd 0 ibias t0 t1 t2 t3 t4 gn vbp vbpc vbn vxref refgen

* full-scale code: all D low, all DB at VDD
xdac vdd 0 vbp vbpc 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd x dump dac_array

* X and DUMP held at VXREF
bx xs 0 v = v(vxref)
vx x xs 0
vdm dump xs 0

* VBN loads: one W=1 L=2 device at 0.5 V and one at 0.19 V, the drain voltage of the reference units
vnd nd 0 0.5
xnb nd vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vnl nl 0 0.19
xnl nl vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1

* static levels over trim and gain
foreach g 1 0
  if $g = 1
    set gname = hg
  else
    set gname = lg
  end
  foreach t 0 16 31
    alterparam gain = $g
    alterparam trim = $t
    reset
    op
    let ivbn = -i(vnd)*1e6
    let ivbnl = -i(vnl)*1e6
    let vdrop = v(vdd) - v(vxref)
    let fs = i(vx)*1e6
    echo "ivbn_ua_t{$t}_{$gname} = $&ivbn"
    echo "ivbn_low_vds_ua_t{$t}_{$gname} = $&ivbnl"
    echo "vdd_minus_vxref_v_t{$t}_{$gname} = $&vdrop"
    echo "vbp_v_t{$t}_{$gname} = $&v(vbp)"
    echo "vbpc_v_t{$t}_{$gname} = $&v(vbpc)"
    echo "fs_ua_t{$t}_{$gname} = $&fs"
  end
end
let idd = -i(vsup)*1e6
echo "idd_ua_t31_lg = $&idd"

* start-up from a 1 us supply ramp, trims 0 and 16, high gain
alterparam gain = 1
alterparam startup = 1
foreach t 0 16
  alterparam trim = $t
  reset
  tran 10n 10u 0 20n
  let ix = i(vx)
  meas tran vbp_end avg v(vbp) from=9.5u to=10u
  meas tran ix_end avg ix from=9.5u to=10u
  let vbp_err = abs(v(vbp) - vbp_end)/vbp_end
  let ix_err = abs(ix - ix_end)/ix_end
  meas tran vbp_settle when vbp_err=0.01 fall=last
  meas tran ix_settle when ix_err=0.01 fall=last
  let vbp_us = vbp_settle*1e6
  let ix_us = ix_settle*1e6
  echo "startup_vbp_settle_us_t{$t} = $&vbp_us"
  echo "startup_ix_settle_us_t{$t} = $&ix_us"
end
alterparam startup = 0

* supply ripple: 50 mV square at 10 MHz, 1 ns edges, full scale at trim 16
alterparam trim = 16
alterparam ripple = 0
reset
op
let ix_dc = i(vx)
set ix_dc = "$&ix_dc"
alterparam ripple = 0.05
reset
tran 0.5n 3u 0 1n
meas tran ix_rip avg i(vx) from=1u to=3u
meas tran vbp_pp pp v(vbp) from=2u to=3u
meas tran vdd_pp pp v(vdd) from=2u to=3u
let shift = (ix_rip/$ix_dc - 1)*100
echo "ripple_shift_pct = $&shift"
echo "ripple_vbp_pp_v = $&vbp_pp"
echo "ripple_vdd_pp_v = $&vdd_pp"
.endc

.end
