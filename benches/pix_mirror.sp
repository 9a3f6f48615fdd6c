HOLSI pixel mirror alone: output over a tenth of the column current at codes 1, 16 and 255
* Run: signoff sim signoff/pix_mirror.toml pix_mirror --corner tt

.include $ROOT/spice/pix_mirror.spice

.option method=gear

* supplies; the column comes from a current source off a high rail, as from the cascode MC
vdd vdd 0 {vdd}
vhi vhi 0 3.3
vssl vssl 0 0
icol vhi col 2u

* selected
vsel sel 0 {vdd}
vselb selb 0 0

xmirror col sel selb vdd vssl out pix_mirror

* OUT held at both ends of the range where MID sits in the pixel (0.55 to 1.32 V over codes and corners)
vout out 0 0.55

.control
set num_threads=1

* column currents of codes 1, 16 and 255, pedestal included, at both ends of OUT's range
set tags = ( c1 c16 c255 )
set currents = ( 2e-6 17e-6 256e-6 )
set ends = ( low high )
set levels = ( 0.55 1.32 )
let worst = 0
foreach k 1 2 3
  set tag = $tags[$k]
  set icol = $currents[$k]
  alter icol dc = $icol
  foreach m 1 2
    set end = $ends[$m]
    alter vout dc = $levels[$m]
    op
    let err = (-i(vout)/($icol/10) - 1)*100
    echo "ratio_err_pct_$tag$end = $&err"
    if abs(err) > worst
      let worst = abs(err)
    end
  end
end
echo "ratio_err_pct = $&worst"
.endc

.end
