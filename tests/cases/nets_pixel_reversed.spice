* as nets_pixel.spice with the 0 V source written the other way round
.subckt pixel VDDP VSSL COL SEL INJ FE DUMPP
XSELB SEL VSSL VSSL VDDP VDDP SELB sky130_fd_sc_hd__inv_1
XM COL SEL SELB VSSL TAP pix_mirror
VSENSE TAP INJECT 0
XP VDDP VSSL INJECT FE DUMPP INJ SEL pulser
.ends
