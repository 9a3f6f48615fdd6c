* HOLSI in-pixel pulser: 1:1 PMOS polarity mirror whose cascode is the steering pair
* Needs sky130_fd_sc_hd included by the deck (drive logic is simulated as transistors).

.subckt pulser VDDP VSSL IN FE DUMPP INJ SEL

* mirror, diode leg
* Standard VT under a low VT series device gives P1 its drain headroom.
* W=160 L=0.5 (80 um2, 20 fingers of 8 um). At W/L=320 the pair stays deeper in weak inversion,
* so an offset bends the ratio less along the codes: 1 mV on XP3 moves the pixel's INL by
* 0.06 LSB at ss_cold against 0.19 LSB at W=128 L=1 (pixel_inl_tb with a gate offset, schematic).
XP1 A IN VDDP VDDP sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
* Low VT series device matched to the switches, so A sits at B. W=8 L=0.5 leaves P1 0.16 V above
* VDSAT at 29.6 uA and ss_cold, and halves the switch charge and leakage of W=16.
XP2 IN IN A VDDP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror, output leg
* matched to XP1
XP3 B IN VDDP VDDP sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
* matched to XP2, cascode while on
XSF FE GF B VDDP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matched to XP2, cascode while on
XSD DUMPP GD B VDDP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FE switch gate: IN while on, A while off, VDDP while deselected
* A selected pulser parks its off gate on A, not on VDDP. An INJ edge then swaps the two gates
* between A and IN and adds no charge to the diode leg (parked on VDDP, each edge took about
* 16 fC out of the pulse, -3 % at code 8). The off switch then sits near VSG = 0 and passes
* about 2 nA into FE while INJ is low at code 0, low gain and ff_hot.
* A deselected pulser's IN is left charged and decays over microseconds, so its FE gate goes to
* VDDP and the residue leaves through DUMPP instead of that front end. A reselection moves GF
* back onto A and puts about 4 fC into the diode leg, which the select hold-off covers.
* high VT, its leakage stays inside the diode leg
XUF GF PARKF A VDDP sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* low VT pass, on for IN from 0.55 V (29.6 uA, ss_cold) to 1.32 V (42 nA, ff_hot)
XNF GF ONF IN VSSL sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-up to VDDP while deselected
* In series with an ONF device, so GF leaves IN only after the drive has turned the DUMPP side
* on. SEL alone would cut FE first if a pixel were deselected during a pulse.
* minimum size, GF carries only XSF's gate
XHF GH SEL VDDP VDDP sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as XHF
XHFS GF ONF GH VDDP sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DUMPP switch gate
* as XUF
XUD GD OND A VDDP sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as XNF
XND GD OND IN VSSL sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* make-before-break drive, gated by SEL
* Cross-coupled pair: a side may switch off only after the other side's off signal
* has fallen through two inverters, so OFFF and OFFD are never high together.
* INJ counts only while SEL is high. A deselected pixel holds OFFF high (FE side off) and
* OFFD low (DUMPP side on), and INJ then moves no gate of its switches.
* Smallest cells throughout, each output drives only a few minimum gates.
XINJB INJ SEL VSSL VSSL VDDP VDDP INJB sky130_fd_sc_hd__nand2_1
XOFFF INJ SEL OFFD_LATE VSSL VSSL VDDP VDDP OFFF sky130_fd_sc_hd__a21oi_1
XOFFD INJB OFFF_LATE VSSL VSSL VDDP VDDP OFFD sky130_fd_sc_hd__nor2_1
XONF OFFF VSSL VSSL VDDP VDDP ONF sky130_fd_sc_hd__inv_1
XOFFF_LATE ONF VSSL VSSL VDDP VDDP OFFF_LATE sky130_fd_sc_hd__inv_1
XOND OFFD VSSL VSSL VDDP VDDP OND sky130_fd_sc_hd__inv_1
XOFFD_LATE OND VSSL VSSL VDDP VDDP OFFD_LATE sky130_fd_sc_hd__inv_1
* XUF's own gate: ONF while selected, high while deselected, so XUF lets go of GF for XHF
XPARKF OFFF SEL VSSL VSSL VDDP VDDP PARKF sky130_fd_sc_hd__nand2_1

.ends
