* HOLSI in-pixel 10:1 current mirror, cascoded from its own bias branch, on the pixel's local ground

.subckt pix_mirror COL SEL SELB VDDP VSSL OUT

* select
* W=40 keeps the drop near 60 mV at 296 uA and ss_cold, where the source sits at 0.67 V with body effect
XSEL COL SEL IN VSSL sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* minimum size, only holds the gates at VSSL while deselected
XOFF IN SELB VSSL VSSL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input units, lower devices
* W/L=107 keeps the units near weak inversion up to full scale, so an offset between XOB and the
* input units changes the ratio little from low codes to full scale. 21.6 um2 a unit is the
* matched area that the pixel's drawn budget leaves. IN sits near 0.67 V for 29.6 uA a unit at ss_cold.
XIB0 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=48 l=0.45 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XIB1 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=48 l=0.45 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XIB2 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=48 l=0.45 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XIB3 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=48 l=0.45 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XIB4 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=48 l=0.45 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XIB5 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=48 l=0.45 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XIB6 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=48 l=0.45 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XIB7 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=48 l=0.45 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XIB8 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=48 l=0.45 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XIB9 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=48 l=0.45 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* input units, upper devices
* Unmatched and small, since their gate bias comes from VC. W/L=8 holds VDSAT near 0.15 V at
* 29.6 uA, which leaves them saturated with IN 0.3 V or more above A.
XIT0 IN VC A VSSL sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT1 IN VC A VSSL sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT2 IN VC A VSSL sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT3 IN VC A VSSL sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT4 IN VC A VSSL sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT5 IN VC A VSSL sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT6 IN VC A VSSL sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT7 IN VC A VSSL sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT8 IN VC A VSSL sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT9 IN VC A VSSL sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output unit
* as XIB, one of eleven for the 1:10 ratio
XOB B IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=48 l=0.45 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* as XIT, so B sits at A
XOT OUT VC B VSSL sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias
* VC must track a VGS of the upper devices from 0.2 to 29.6 uA a unit, so it is made by a diode
* carrying a fixed fraction of the unit current, not by a drop. The branch starts itself: while VC
* is low the input leg is blocked, COL charges IN up and XBN then lifts VC.
* a fifth of a unit, same length, so its current follows the units'
XBN P IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=9.6 l=0.45 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
* 1:1 copy into XC, L=1 for a steady ratio; VC needs no precision
XBP1 P P VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2 VC P VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Standard VT diode at about twice the upper devices' current density and at short L, where the
* kit's VT sits highest. A then stays 0.10 to 0.18 V above VSSL over the codes and corners,
* which holds the lower units out of triode, and the input leg's upper device keeps 0.2 V of VDS.
XC VC VC VSSL VSSL sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as XOFF, parks VC while deselected
XOFFC VC SELB VSSL VSSL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
