HOLSI DAC array alone: each bit's current against its binary weight, X and DUMP held
* Run: signoff sim signoff/dac_array.toml dac_array --corner tt

.include $ROOT/spice/dac_array.spice

.option method=gear

* supply and a master of four unit stacks at 1 uA each, as in the reference generator
vdd vdd 0 {vdd}
imaster vbp 0 4u
xma0 sa0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc0 ca0 vbpc sa0 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms0 vbp 0 ca0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma1 sa1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc1 ca1 vbpc sa1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms1 vbp 0 ca1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma2 sa2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc2 ca2 vbpc sa2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2 vbp 0 ca2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma3 sa3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc3 ca3 vbpc sa3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3 vbp 0 ca3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias, the reference generator's diode at 10 uA
xmw vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
iw vbpc 0 10u

* code bits, D low steers a unit to X; every bit starts off
vd0 d0 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 {vdd}
vd4 d4 0 {vdd}
vd5 d5 0 {vdd}
vd6 d6 0 {vdd}
vd7 d7 0 {vdd}
vdb0 db0 0 0
vdb1 db1 0 0
vdb2 db2 0 0
vdb3 db3 0 0
vdb4 db4 0 0
vdb5 db5 0 0
vdb6 db6 0 0
vdb7 db7 0 0

xdac vdd 0 vbp vbpc d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 x dump dac_array

* X and DUMP both held at VDD - 0.6 V, so a unit's cascode node does not move when it steers
vx x 0 {vdd - 0.6}
vdump dump 0 {vdd - 0.6}

.control
set num_threads=1
let vddv = @vdd[dc]

* pedestal alone
op
let ipedestal = i(vx)
set ipedestal = "$&ipedestal"

* full scale
foreach k 0 1 2 3 4 5 6 7
  alter vd$k dc = 0
  alter vdb$k dc = $&vddv
end
op
let iunit = i(vx)/256
set iunit = "$&iunit"
let iunit_ua = iunit*1e6
echo "unit_ua = $&iunit_ua"
foreach k 0 1 2 3 4 5 6 7
  alter vd$k dc = $&vddv
  alter vdb$k dc = 0
end

* one bit at a time, from code 0
let err = ($ipedestal/$iunit - 1)*100
let worst = abs(err)
set worst = "$&worst"
echo "pedestal_err_pct = $&err"
foreach k 0 1 2 3 4 5 6 7
  alter vd$k dc = 0
  alter vdb$k dc = $&vddv
  op
  let err = ((i(vx) - $ipedestal)/(2^$k*$iunit) - 1)*100
  let size = abs(err)
  echo "bit{$k}_err_pct = $&err"
  if size > $worst
    set worst = "$&size"
  end
  alter vd$k dc = $&vddv
  alter vdb$k dc = 0
end
echo "bit_weight_err_pct = $worst"
.endc

.end
