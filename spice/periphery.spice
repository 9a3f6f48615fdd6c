* HOLSI column periphery: reference, bit drivers, DAC array and output regulation
.subckt periphery VDD VSS IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 GAIN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 COL OTA_OUT VG

* bias and trim
xref VDD VSS IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 GAIN vbp vbpc vbn vxref refgen

* bit drivers
* D low steers a unit to X, so D is the inverted bit and DB the buffered one.
* Bits 6 and 7 fan out to 64 and 128 switch gates and get the x4 cells.
xinv0 CODE0 VSS VSS VDD VDD d0 sky130_fd_sc_hd__inv_2
xbuf0 CODE0 VSS VSS VDD VDD db0 sky130_fd_sc_hd__buf_2
xinv1 CODE1 VSS VSS VDD VDD d1 sky130_fd_sc_hd__inv_2
xbuf1 CODE1 VSS VSS VDD VDD db1 sky130_fd_sc_hd__buf_2
xinv2 CODE2 VSS VSS VDD VDD d2 sky130_fd_sc_hd__inv_2
xbuf2 CODE2 VSS VSS VDD VDD db2 sky130_fd_sc_hd__buf_2
xinv3 CODE3 VSS VSS VDD VDD d3 sky130_fd_sc_hd__inv_2
xbuf3 CODE3 VSS VSS VDD VDD db3 sky130_fd_sc_hd__buf_2
xinv4 CODE4 VSS VSS VDD VDD d4 sky130_fd_sc_hd__inv_2
xbuf4 CODE4 VSS VSS VDD VDD db4 sky130_fd_sc_hd__buf_2
xinv5 CODE5 VSS VSS VDD VDD d5 sky130_fd_sc_hd__inv_2
xbuf5 CODE5 VSS VSS VDD VDD db5 sky130_fd_sc_hd__buf_2
xinv6 CODE6 VSS VSS VDD VDD d6 sky130_fd_sc_hd__inv_4
xbuf6 CODE6 VSS VSS VDD VDD db6 sky130_fd_sc_hd__buf_4
xinv7 CODE7 VSS VSS VDD VDD d7 sky130_fd_sc_hd__inv_4
xbuf7 CODE7 VSS VSS VDD VDD db7 sky130_fd_sc_hd__buf_4

* unit array
xarray VDD VSS vbp vbpc d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 x dump dac_array

* output regulation
* The loop is closed outside this level (OTA_OUT to VG), so that a testbench can break it.
xota VDD VSS vbn vxref x OTA_OUT ota
xcascode x dump COL VG vgd VSS cascode

* dump regulation, holds DUMP at VXREF as well
xota_dump VDD VSS vbn vxref dump vgd ota

* keep-alive for the dump loop
* One unit stack steered to DUMP for good. At code 255 no array unit is dumped, and without
* it MD would carry leakage alone and the dump regulator would sit against its rail.
xkeep VDD vbp vbpc VDD VSS dump dump dac_unit
.ends periphery
