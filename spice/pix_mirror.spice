* HOLSI in-pixel 10:1 current mirror, self-cascoded, on the pixel's local ground

.subckt pix_mirror COL SEL SELB VSSL OUT

* select
* W=40 keeps the drop near 60 mV at 296 uA and ss_cold, where the source sits at 0.67 V with body effect
XSEL COL SEL IN VSSL sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* minimum size, only holds the gates at VSSL while deselected
XOFF IN SELB VSSL VSSL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input units, lower devices
* Standard VT under a low VT upper device: the VT step holds the lower device in saturation,
* which an all low VT stack cannot do (its output moved 1.5 to 6 % over 0.6 to 1.3 V).
* W/L=128 keeps the units near weak inversion up to full scale. A VT offset between XOB and
* the input units then changes the ratio less from low codes to full scale, which halves the INL
* bow it causes (W/L=16 gave 1.68 LSB at ss_cold in a sample with a 2.7 mV offset here and
* 1.4 mV in the pulser pair). IN sits at 0.67 V for 29.6 uA a unit at ss_cold.
XIB0 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIB1 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIB2 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIB3 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIB4 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIB5 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIB6 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIB7 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIB8 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIB9 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* input units, upper devices
* Unmatched, so short. W/L=183 holds the lower devices 40 mV above VDSAT at 29.6 uA and ss_cold.
XIT0 IN IN A VSSL sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIT1 IN IN A VSSL sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIT2 IN IN A VSSL sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIT3 IN IN A VSSL sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIT4 IN IN A VSSL sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIT5 IN IN A VSSL sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIT6 IN IN A VSSL sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIT7 IN IN A VSSL sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIT8 IN IN A VSSL sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIT9 IN IN A VSSL sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* output unit
* as XIB, one of eleven for the 1:10 ratio
XOB B IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
* as XIT
XOT OUT IN B VSSL sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

.ends
