* HOLSI in-pixel pulser: 1:1 PMOS polarity mirror whose cascode is the steering pair
* Needs sky130_fd_sc_hd included by the deck (drive logic is simulated as transistors).

.subckt pulser VDDP VSSL IN FE DUMPP INJ

* mirror, diode leg
* Standard VT under a low VT series device gives P1 its drain headroom.
* W=64 L=2: at 32/1 the fixed-seed mismatch moved the gain by up to 1 % between 10 and 25.6 uA.
XP1 A IN VDDP VDDP sky130_fd_pr__pfet_01v8 w=64 l=2 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
* Low VT series device matched to the switches, so A sits at B. W=8 L=0.5 leaves P1 0.24 V above
* VDSAT at 29.6 uA and ss_cold, and halves the switch charge and leakage of W=16.
XP2 IN IN A VDDP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror, output leg
* matched to XP1
XP3 B IN VDDP VDDP sky130_fd_pr__pfet_01v8 w=64 l=2 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
* matched to XP2, cascode while on
XSF FE GF B VDDP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matched to XP2, cascode while on
XSD DUMPP GD B VDDP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FE switch gate: IN while on, A while off
* The off gate is parked on A, not on VDDP. At each INJ edge one gate moves from A to IN and the
* other from IN to A, so the edge adds no charge to the diode leg. Parked on VDDP, each edge put
* about 16 fC into IN, which the mirror then took out of the pulse (-3 % of the charge at code 8).
* The off switch then sits near VSG = 0 and leaks 2 % of the current at code 0 and ff_hot,
* about 2 nA into FE while INJ is low.
* high VT, its leakage stays inside the diode leg
XUF GF ONF A VDDP sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* low VT pass, on for IN from 0.44 V (full scale, ss_cold) to 1.3 V (42 nA, ff_hot)
XNF GF ONF IN VSSL sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DUMPP switch gate
* as XUF
XUD GD OND A VDDP sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as XNF
XND GD OND IN VSSL sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* make-before-break drive
* Cross-coupled NOR pair: a side may switch off only after the other side's off signal
* has fallen through two inverters, so OFFF and OFFD are never high together.
* Smallest cells throughout, each output drives only a few minimum gates.
XINJB INJ VSSL VSSL VDDP VDDP INJB sky130_fd_sc_hd__inv_1
XOFFF INJ OFFD_LATE VSSL VSSL VDDP VDDP OFFF sky130_fd_sc_hd__nor2_1
XOFFD INJB OFFF_LATE VSSL VSSL VDDP VDDP OFFD sky130_fd_sc_hd__nor2_1
XONF OFFF VSSL VSSL VDDP VDDP ONF sky130_fd_sc_hd__inv_1
XOFFF_LATE ONF VSSL VSSL VDDP VDDP OFFF_LATE sky130_fd_sc_hd__inv_1
XOND OFFD VSSL VSSL VDDP VDDP OND sky130_fd_sc_hd__inv_1
XOFFD_LATE OND VSSL VSSL VDDP VDDP OFFD_LATE sky130_fd_sc_hd__inv_1

.ends
