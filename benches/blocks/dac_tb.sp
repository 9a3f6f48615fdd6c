HOLSI DAC array on its reference generator: currents, output node and unit matching
* Run with make block DECK=dac_tb CORNER=tt (or ss_cold, ff_hot, or a crossing with CONFIG=benches/crossings.toml).

.include $ROOT/spice/dac_unit.spice
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/refgen.spice

.option method=gear

.param code=255 trim=16 gain=1

* supply and bias
vdd vdd 0 {vdd}
iin 0 ibias 10u
rin ibias 0 10meg
cin ibias 0 1p

* trim and gain bits
vt0 t0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3 t3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt4 t4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vgn gn 0 {vdd*gain}

xref vdd 0 ibias t0 t1 t2 t3 t4 gn vbp vbpc vbn vxref refgen

* code bits, D low steers a unit to X
vd0 d0 0 {vdd*(1-floor(code/1)+2*floor(code/2))}
vd1 d1 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
vd2 d2 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
vd3 d3 0 {vdd*(1-floor(code/8)+2*floor(code/16))}
vd4 d4 0 {vdd*(1-floor(code/16)+2*floor(code/32))}
vd5 d5 0 {vdd*(1-floor(code/32)+2*floor(code/64))}
vd6 d6 0 {vdd*(1-floor(code/64)+2*floor(code/128))}
vd7 d7 0 {vdd*(1-floor(code/128)+2*floor(code/256))}
vdb0 db0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vdb1 db1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vdb2 db2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vdb3 db3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vdb4 db4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vdb5 db5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vdb6 db6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vdb7 db7 0 {vdd*(floor(code/128)-2*floor(code/256))}

xdac vdd 0 vbp vbpc d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 x dump dac_array

* X and DUMP held at VXREF, or at VDD - 0.6 V when vsel is 1
vsel sel 0 0
bx xs 0 v = v(sel)*(v(vdd) - 0.6) + (1 - v(sel))*v(vxref)
vdx xd xs dc 0 ac 1
vx x xd 0
vdm dump xs 0

* spare units for the mismatch check, outside the array
xmc0 vdd vbp vbpc 0 vdd m0 m0 dac_unit
xmc1 vdd vbp vbpc 0 vdd m1 m1 dac_unit
xmc2 vdd vbp vbpc 0 vdd m2 m2 dac_unit
xmc3 vdd vbp vbpc 0 vdd m3 m3 dac_unit
xmc4 vdd vbp vbpc 0 vdd m4 m4 dac_unit
xmc5 vdd vbp vbpc 0 vdd m5 m5 dac_unit
xmc6 vdd vbp vbpc 0 vdd m6 m6 dac_unit
xmc7 vdd vbp vbpc 0 vdd m7 m7 dac_unit
xmc8 vdd vbp vbpc 0 vdd m8 m8 dac_unit
xmc9 vdd vbp vbpc 0 vdd m9 m9 dac_unit
xmc10 vdd vbp vbpc 0 vdd m10 m10 dac_unit
xmc11 vdd vbp vbpc 0 vdd m11 m11 dac_unit
xmc12 vdd vbp vbpc 0 vdd m12 m12 dac_unit
xmc13 vdd vbp vbpc 0 vdd m13 m13 dac_unit
xmc14 vdd vbp vbpc 0 vdd m14 m14 dac_unit
xmc15 vdd vbp vbpc 0 vdd m15 m15 dac_unit
xmc16 vdd vbp vbpc 0 vdd m16 m16 dac_unit
xmc17 vdd vbp vbpc 0 vdd m17 m17 dac_unit
xmc18 vdd vbp vbpc 0 vdd m18 m18 dac_unit
xmc19 vdd vbp vbpc 0 vdd m19 m19 dac_unit
xmc20 vdd vbp vbpc 0 vdd m20 m20 dac_unit
xmc21 vdd vbp vbpc 0 vdd m21 m21 dac_unit
xmc22 vdd vbp vbpc 0 vdd m22 m22 dac_unit
xmc23 vdd vbp vbpc 0 vdd m23 m23 dac_unit
xmc24 vdd vbp vbpc 0 vdd m24 m24 dac_unit
xmc25 vdd vbp vbpc 0 vdd m25 m25 dac_unit
xmc26 vdd vbp vbpc 0 vdd m26 m26 dac_unit
xmc27 vdd vbp vbpc 0 vdd m27 m27 dac_unit
xmc28 vdd vbp vbpc 0 vdd m28 m28 dac_unit
xmc29 vdd vbp vbpc 0 vdd m29 m29 dac_unit
xmc30 vdd vbp vbpc 0 vdd m30 m30 dac_unit
xmc31 vdd vbp vbpc 0 vdd m31 m31 dac_unit
xmc32 vdd vbp vbpc 0 vdd m32 m32 dac_unit
xmc33 vdd vbp vbpc 0 vdd m33 m33 dac_unit
xmc34 vdd vbp vbpc 0 vdd m34 m34 dac_unit
xmc35 vdd vbp vbpc 0 vdd m35 m35 dac_unit
xmc36 vdd vbp vbpc 0 vdd m36 m36 dac_unit
xmc37 vdd vbp vbpc 0 vdd m37 m37 dac_unit
xmc38 vdd vbp vbpc 0 vdd m38 m38 dac_unit
xmc39 vdd vbp vbpc 0 vdd m39 m39 dac_unit
vm0 m0 xs 0
vm1 m1 xs 0
vm2 m2 xs 0
vm3 m3 xs 0
vm4 m4 xs 0
vm5 m5 xs 0
vm6 m6 xs 0
vm7 m7 xs 0
vm8 m8 xs 0
vm9 m9 xs 0
vm10 m10 xs 0
vm11 m11 xs 0
vm12 m12 xs 0
vm13 m13 xs 0
vm14 m14 xs 0
vm15 m15 xs 0
vm16 m16 xs 0
vm17 m17 xs 0
vm18 m18 xs 0
vm19 m19 xs 0
vm20 m20 xs 0
vm21 m21 xs 0
vm22 m22 xs 0
vm23 m23 xs 0
vm24 m24 xs 0
vm25 m25 xs 0
vm26 m26 xs 0
vm27 m27 xs 0
vm28 m28 xs 0
vm29 m29 xs 0
vm30 m30 xs 0
vm31 m31 xs 0
vm32 m32 xs 0
vm33 m33 xs 0
vm34 m34 xs 0
vm35 m35 xs 0
vm36 m36 xs 0
vm37 m37 xs 0
vm38 m38 xs 0
vm39 m39 xs 0

.control
set num_threads=1
let vddv = @vdd[dc]

* column current over code, trim and gain
* bits are set with alter, which is much faster than alterparam and reset on this netlist
foreach g 1 0
  if $g = 1
    set gname = hg
  else
    set gname = lg
  end
  let gv = vddv*$g
  alter vgn dc = $&gv
  foreach t 0 16 31
    let k = 0
    while k < 5
      let tv = vddv*(floor($t/2^k) - 2*floor($t/2^(k+1)))
      alter vt$&k dc = $&tv
      let k = k + 1
    end
    foreach c 0 1 128 255
      let k = 0
      while k < 8
        let bit = floor($c/2^k) - 2*floor($c/2^(k+1))
        let dv = vddv*(1 - bit)
        let dbv = vddv*bit
        alter vd$&k dc = $&dv
        alter vdb$&k dc = $&dbv
        let k = k + 1
      end
      op
      let col = i(vx)*1e6
      let unit = col/($c+1)
      echo "col_ua_c{$c}_t{$t}_{$gname} = $&col"
      echo "unit_ua_c{$c}_t{$t}_{$gname} = $&unit"
      if $c = 255
        set fs_t{$t}_{$gname} = "$&col"
      end
    end
  end
end

* state left by the loop: low gain, trim 31, code 255; return to trim 16, high gain
let k = 0
while k < 5
  let tv = vddv*(floor(16/2^k) - 2*floor(16/2^(k+1)))
  alter vt$&k dc = $&tv
  let k = k + 1
end
alter vgn dc = $&vddv
op
let fs_hg = i(vx)*1e6
let ratio = $fs_t16_lg/fs_hg
echo "fs_ua_t16 = $&fs_hg"
echo "gain_ratio = $&ratio"

* bias nodes at this point
let vdrop = v(vdd) - v(vxref)
echo "vbp_v = $&v(vbp)"
echo "vbpc_v = $&v(vbpc)"
echo "vdd_minus_vxref_v = $&vdrop"

* output resistance and capacitance of X at full scale
alter vdx dc = 0.01
op
let iup = i(vx)
set iup = "$&iup"
alter vdx dc = -0.01
op
let idn = i(vx)
alter vdx dc = 0
let rout = 0.02/(idn - $iup)/1e6
echo "rout_x_mohm = $&rout"
ac lin 1 1meg 1meg
let cx = abs(imag(i(vx)))/(2*3.14159265*1e6)*1e12
echo "cx_pf = $&cx"

* saturation margins of one bit-7 unit at trim 31, high gain, X at VXREF and at VDD - 0.6 V
* The array may be its extraction, where devices are renumbered, so VDSAT comes from the spare
* unit xmc0, the same stack at the same current and drain voltage.
let k = 0
while k < 5
  alter vt$&k dc = $&vddv
  let k = k + 1
end
foreach sel 0 1
  alter vsel dc = $sel
  if $sel = 1
    set xname = x06
  else
    set xname = xref
  end
  op
  let m1 = v(vdd) - v(xdac.xu7_0.src) - @m.xmc0.xm1.msky130_fd_pr__pfet_01v8[vdsat]
  let m2 = v(xdac.xu7_0.src) - v(xdac.xu7_0.cas) - @m.xmc0.xm2.msky130_fd_pr__pfet_01v8[vdsat]
  let m3 = v(xdac.xu7_0.cas) - v(x)
  let vxv = v(x)
  echo "x_v_{$xname} = $&vxv"
  echo "margin_m1_v_{$xname} = $&m1"
  echo "margin_m2_v_{$xname} = $&m2"
  echo "vsd_m3_v_{$xname} = $&m3"
end

* unit mismatch, fixed seed; the parameter change needs a reset, which restores trim 16 and X at VXREF
alterparam MC_MM_SWITCH = 1
reset
op
let imc = vector(40)
let k = 0
while k < 40
  let imc[k] = i(vm$&k)
  let k = k + 1
end
let imean = mean(imc)
let isig = sqrt(mean((imc - imean)^2)*40/39)/imean*100
let imean = imean*1e6
echo "mc_unit_mean_ua = $&imean"
echo "mc_unit_sigma_pct = $&isig"

* this corner's process at 27 C and 1.8 V; trims 15 and 16 bracket the untrimmed value
alterparam MC_MM_SWITCH = 0
alterparam vdd = 1.8
reset
* reset restores the header's temperature, so set it afterwards
option temp = 27
op
let fs16 = i(vx)*1e6
set fs16 = "$&fs16"
let k = 0
while k < 5
  let tv = 1.8*(floor(15/2^k) - 2*floor(15/2^(k+1)))
  alter vt$&k dc = $&tv
  let k = k + 1
end
op
let fs15 = i(vx)*1e6
let fsmid = (fs15 + $fs16)/2
let fserr = (fsmid/256 - 1)*100
echo "fs_untrimmed_27c_ua = $&fsmid"
echo "fs_untrimmed_27c_err_pct = $&fserr"
.endc

.end
