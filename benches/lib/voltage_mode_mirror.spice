* Comparison only, not part of the macro: the pixel mirror split into a periphery diode and a
* pixel output unit joined by a gate line up the column (voltage-mode distribution)
* Device sizes are those of the earlier self-cascoded pix_mirror (units W=64 L=0.5 under lvt upper
* devices on IN). A gate voltage sent up the column fails on the ground drop whatever the sizes.

.subckt vm_diode IN VSS
XIB0 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIB1 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIB2 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIB3 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIB4 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIB5 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIB6 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIB7 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIB8 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIB9 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIT0 IN IN A VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIT1 IN IN A VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIT2 IN IN A VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIT3 IN IN A VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIT4 IN IN A VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIT5 IN IN A VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIT6 IN IN A VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIT7 IN IN A VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIT8 IN IN A VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XIT9 IN IN A VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
.ends

.subckt vm_output G VSSL OUT
XOB B G VSSL VSSL sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XOT OUT G B VSSL sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
.ends
