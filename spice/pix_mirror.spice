* HOLSI in-pixel 10:1 current mirror, cascoded from its own bias branch, on the pixel's local ground

.subckt pix_mirror COL SEL SELB VDDP VSSL OUT

* select
* W=40 keeps the drop near 60 mV at 296 uA and ss_cold, where the source sits at 0.67 V with body effect.
* Drawn as five fingers of W=8: fingers under 7 um fall in the kit's narrow bins and leak about
* twelve times more from COL when idle.
XSEL COL SEL IN VSSL sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* minimum size, only holds the gates at VSSL while deselected
XOFF IN SELB VSSL VSSL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input units, lower devices
* W/L=107 keeps the units near weak inversion up to full scale, so an offset between XOB and the
* input units changes the ratio little from low codes to full scale. 21.6 um2 a unit, 398 um2 of
* matched gate with the pulser pair, keeps the INL count at 0 of 300 in the least area found. IN sits near 0.67 V for 29.6 uA a unit at ss_cold.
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
* Unmatched and small, since VC sets their gate. W/L=8 holds VDSAT near 0.15 V at 29.6 uA a
* unit, where IN sits 0.4 V above A, and IN keeps 0.16 V over A at 0.05 uA a unit and ff_hot.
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
* as XIT, so B follows A
* The drain sits at MID, up to 1 V above XIT's, so B rises up to 14 mV over A at low codes (DIBL).
XOT OUT VC B VSSL sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias
* The upper devices take their gate from VC, made here from the pixel's own current, so they need
* only their own VDSAT and no bias comes up the column. VC must track a VGS from 0.05 to 29.6 uA a
* unit, so it comes from a diode carrying a fixed fraction of the unit current, not from a drop.
* The branch starts itself: while VC is low the input leg is blocked, COL charges IN up and XBN
* then lifts VC. Every source stays on VSSL.
* a fifth of a unit, same length, so its current follows the units'
* With its copy the branch takes 0.4 times the output current from VDDP (10 uA at full scale).
XBN P IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=9.6 l=0.45 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
* 1:1 copy into XC, at L=1 because VC needs no precision
XBP1 P P VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2 VC P VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Standard VT diode at about twice the upper devices' current density and at short L, where the
* kit's VT sits highest. VC then sits 0.13 V above IN at low codes and 0.24 V at full scale, and A
* stays between 0.10 and 0.18 V over the codes and corners, which holds the lower units 0.1 V over
* VDSAT. A longer XC lets A climb past 0.3 V at full scale, into the input leg's headroom.
XC VC VC VSSL VSSL sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as XOFF, parks VC while deselected
XOFFC VC SELB VSSL VSSL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
