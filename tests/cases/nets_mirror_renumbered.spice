* pix_mirror as an extraction writes it: devices renumbered, the output unit in two fingers
.subckt pix_mirror COL SEL SELB VSSL OUT
X7 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=64 l=0.5
X3 IN SELB VSSL VSSL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X12 B IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=32 l=0.5
X0 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=64 l=0.5
X5 OUT VC B VSSL sky130_fd_pr__nfet_01v8_lvt
+ w=8 l=0.35
X9 COL SEL IN VSSL sky130_fd_pr__nfet_01v8 w=40 l=0.15
X1 A IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=64 l=0.5
X4 B IN VSSL VSSL sky130_fd_pr__nfet_01v8 w=32 l=0.5
X2 IN VC A VSSL sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35
.ends
