* HOLSI pixel: injection mirror and pulser (needs pix_mirror, pulser and sky130_fd_sc_hd)

.subckt pixel VDDP VSSL COL SEL INJ FE DUMPP

* smallest inverter, drives one minimum gate
XSELB SEL VSSL VSSL VDDP VDDP SELB sky130_fd_sc_hd__inv_1
XMIRROR COL SEL SELB VDDP VSSL MID pix_mirror
XPULSER VDDP VSSL MID FE DUMPP INJ SEL pulser

.ends
