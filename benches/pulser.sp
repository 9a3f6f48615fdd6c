HOLSI pulser alone: FE current over IN current at codes 1, 16 and 255, injecting
* Run: signoff sim signoff/pulser.toml pulser --corner tt

.include $ROOT/spice/pulser.spice

.option method=gear

vddp vddp 0 {vdd}
vssl vssl 0 0

* the mirror's output current, drawn out of IN
iin in 0 0.2u

* selected and injecting
vsel sel 0 {vdd}
vinj inj 0 {vdd}

xpulser vddp vssl in fe dumpp inj sel pulser

* FE and DUMPP held at the front end's input, which pixel_tb puts at 0.48 to 0.63 V
vfe fe 0 0.55
vdump dumpp 0 0.55

.control
set num_threads=1
let vdd_level = @vddp[dc]

* a tenth of the column current of codes 1, 16 and 255, into FE with INJ high and into DUMPP
* with INJ low, so that both sides of the steering are judged
set tags = ( c1 c16 c255 )
set currents = ( 0.2e-6 1.7e-6 25.6e-6 )
let worst = 0
foreach k 1 2 3
  set tag = $tags[$k]
  set iin = $currents[$k]
  alter iin dc = $iin
  alter vinj dc = $&vdd_level
  op
  let err = (i(vfe)/$iin - 1)*100
  echo "ratio_err_pct_$tag = $&err"
  if abs(err) > worst
    let worst = abs(err)
  end
  alter vinj dc = 0
  op
  let err = (i(vdump)/$iin - 1)*100
  echo "dump_ratio_err_pct_$tag = $&err"
  if abs(err) > worst
    let worst = abs(err)
  end
end
echo "ratio_err_pct = $&worst"
.endc

.end
