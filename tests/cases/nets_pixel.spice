* pixel level with the 0 V source between the mirror's output and the pulser's input
.subckt pixel VDDP VSSL COL SEL INJ FE DUMPP
XSELB SEL VSSL VSSL VDDP VDDP SELB sky130_fd_sc_hd__inv_1
XM COL SEL SELB VSSL TAP pix_mirror
VSENSE INJECT TAP 0
XP VDDP VSSL INJECT FE DUMPP INJ SEL pulser
.ends
