* pixel level whose source between mirror and pulser is not 0 V
.subckt pixel VDDP VSSL COL SEL INJ FE DUMPP
XM COL SEL SELB VSSL TAP pix_mirror
VSENSE INJECT TAP 0.1
XP VDDP VSSL INJECT FE DUMPP INJ SEL pulser
.ends
