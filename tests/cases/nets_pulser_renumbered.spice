* pulser as an extraction writes it: devices renumbered, the drive left out
.subckt pulser VDDP VSSL IN FE DUMPP INJ SEL
X2 B IN VDDP VDDP sky130_fd_pr__pfet_01v8 w=128 l=1
X0 FE GF B VDDP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
X1 A IN VDDP VDDP sky130_fd_pr__pfet_01v8 w=64 l=1
X3 A IN VDDP VDDP sky130_fd_pr__pfet_01v8 w=64 l=1
X4 IN IN A VDDP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
X5 DUMPP GD B VDDP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
.ends
