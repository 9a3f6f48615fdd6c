* pixel level with the mirror wired straight to the pulser, so no current can be read
.subckt pixel VDDP VSSL COL SEL INJ FE DUMPP
XM COL SEL SELB VSSL MID pix_mirror
XP VDDP VSSL MID FE DUMPP INJ SEL pulser
.ends
