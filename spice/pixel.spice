* HOLSI pixel: injection mirror and pulser (needs pix_mirror, pulser and sky130_fd_sc_hd)

.subckt pixel VDDP VSSL COL SEL INJ FE DUMPP

* smallest inverter, drives one minimum gate
XSELB SEL VSSL VSSL VDDP VDDP SELB sky130_fd_sc_hd__inv_1
XMIRROR COL SEL SELB VDDP VSSL MIRROR_OUT pix_mirror
* The benches and the error model read the mirror's output current here, because the drawn
* blocks' devices are renumbered in their extraction.
VMID MID MIRROR_OUT 0
XPULSER VDDP VSSL MID FE DUMPP INJ SEL pulser

.ends

* pixel as placed in the column: the select stage ahead of the injection circuit
* (also needs pix_select)
.subckt column_pixel VDDP VSSL COL INJ FE DUMPP SCLK SDI SUPD RST_N SDO

XSELECT SCLK SDI SUPD RST_N VDDP VSSL SDO SEL pix_select
XINJECT VDDP VSSL COL SEL INJ FE DUMPP pixel

.ends
