OTA and cascode: loop gain and X regulation over the DAC current range
* Run with make block DECK=ota_tb CORNER=tt (or ss_cold, ff_hot, or a crossing with CONFIG=benches/crossings.toml).
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cascode.spice

* one regulated column, OTA output and cascode gate left apart
.subckt column VDD VSS VXREF X DUMP OUT VG
* bias reference, 1 uA into W=1 L=2
* Each copy has its own so that the two injections cannot meet on VBN.
IREF VDD VBN 1u
XREF VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOTA VDD VSS VBN VXREF X OUT ota
* dump gate on VG here, as a stand-in for the periphery's own dump regulator
XCAS X DUMP COL VG VG VSS cascode
* DAC array output capacitance (estimate)
CX X VSS 1p
* column line, 95 ohm and 0.7 pF in three sections (wire load estimate)
R1 COL L1 31.7
C1 L1 VSS 0.233p
R2 L1 L2 31.7
C2 L2 VSS 0.233p
R3 L2 PIX 31.7
C3 PIX VSS 0.233p
* pixel mirror input
XPIX PIX PIX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends column

VDD VDD 0 {vdd}
VXREF VXREF 0 {vdd-0.6}
* far end of the DAC output resistance, at the X level so that it carries no DC current
VHOLD HOLD 0 {vdd-0.6}

* copy A, voltage injection
XA VDD 0 VXREF XA DA OA GA column
VZ GA OA DC 0 AC 1
IDACA VDD XA 296u
RDACA HOLD XA 20k
IDMPA VDD DA 1u
RDMPA HOLD DA 5Meg

* copy B, current injection
XB VDD 0 VXREF XB DB OB GB column
VRET NB OB 0
VFWD NB GB 0
IZ 0 NB DC 0 AC 1
IDACB VDD XB 296u
RDACB HOLD XB 20k
IDMPB VDD DB 1u
RDMPB HOLD DB 5Meg

.control
set num_threads=1

* X currents from the low-gain pedestal at trim 0 up to full scale at trim 31
compose ilist values 0.42u 1u 2.32u 9.28u 37.1u 148u 256u 296u
let npts = length(ilist)
let xlist = ilist*0
let vglist = ilist*0
let pmlist = ilist*0
let ugflist = ilist*0
let gainlist = ilist*0
let xref = 0

let k = 0
while k < npts
  let ival = ilist[k]
  * DAC output resistance, 5 Mohm for each 1.16 uA unit
  let units = ival/1.16u
  if units < 1
    let units = 1
  end
  let rval = 5e6/units
  let dval = 297u - ival
  alter idaca dc = $&ival
  alter idacb dc = $&ival
  alter rdaca = $&rval
  alter rdacb = $&rval
  alter idmpa dc = $&dval
  alter idmpb dc = $&dval

  op
  let xlist[k] = v(xa)
  let vglist[k] = v(ga)
  let xref = v(vxref)

  * Middlebrook double injection: Tv from copy A, Ti from copy B
  ac dec 20 1 1e9
  let tv = -v(oa)/v(ga)
  let ti = i(vret)/i(vfwd)
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tl)
  let tph = cph(tl)*180/pi
  let ugf = 0
  let phu = 0
  meas ac ugf when tdb=0 fall=1
  meas ac phu find tph at=ugf
  let gainlist[k] = tdb[0]
  let ugflist[k] = ugf
  let pmlist[k] = 180 + phu
  destroy
  let k = k + 1
end

* per current
let k = 0
while k < npts
  let iua = ilist[k]*1e6
  let pmk = pmlist[k]
  let ugfk = ugflist[k]*1e-3
  let gk = gainlist[k]
  let xk = xlist[k]
  let vgk = vglist[k]
  echo "i_ua = $&iua  pm_deg = $&pmk  ugf_khz = $&ugfk  loop_gain_dc_db = $&gk  x_v = $&xk  vg_v = $&vgk"
  let k = k + 1
end

* worst case
let pm_min_deg = vecmin(pmlist)
let ugf_min_khz = vecmin(ugflist)*1e-3
let ugf_max_khz = vecmax(ugflist)*1e-3
let loop_gain_dc_min_db = vecmin(gainlist)
let x_move_mv = (vecmax(xlist) - vecmin(xlist))*1e3
let x_offset_mv = (mean(xlist) - xref)*1e3
let vg_min = vecmin(vglist)
let vg_max = vecmax(vglist)
print pm_min_deg ugf_min_khz ugf_max_khz loop_gain_dc_min_db x_move_mv x_offset_mv vg_min vg_max
.endc
.end
