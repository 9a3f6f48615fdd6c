* HOLSI column periphery: reference, bit drivers, DAC array, output regulation and the dump line holder
.subckt periphery VDD VSS IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 GAIN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 COL OTA_OUT VG
+ DUMP_OTA_OUT VGD DUMPP DUMP_TEST DUMP_PIN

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
* Both loops are closed outside this level (OTA_OUT to VG, DUMP_OTA_OUT to VGD), so that a
* testbench can break either.
xota VDD VSS vbn vxref x OTA_OUT ota
xcascode x dump COL VG VGD VSS cascode

* dump regulation, holds DUMP at VXREF as well
xota_dump VDD VSS vbn vxref dump DUMP_OTA_OUT ota

* keep-alive for the dump loop
* One unit stack steered to DUMP for good. At code 255 no array unit is dumped, and without
* it MD would carry leakage alone and the dump regulator would sit against its rail.
xkeep VDD vbp vbpc VDD VSS dump dump dac_unit

* pixel dump line holder
* Diode-connected, it holds DUMPP at 0.60, 0.65 and 0.55 V at 25.5 uA (tt, ss_cold, ff_hot),
* where FE sits at full scale, so the selected pulser's dump switch stays a saturated cascode.
xhold DUMPP hold_gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gate switches, they carry no DC current
xhold_on DUMPP dump_test_b hold_gate VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_off hold_gate DUMP_TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* test switch
* DUMP_TEST high takes the holder off and hands DUMPP to the pin, where the tester holds it
* at FE's voltage and reads the pixel current. W=4 drops about 6 mV at 25.5 uA and ss_cold.
xtest DUMPP DUMP_TEST DUMP_PIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Holds the pin low while no tester is on it, so the pad never floats.
xpin_low DUMP_PIN dump_test_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtest_inv DUMP_TEST VSS VSS VDD VDD dump_test_b sky130_fd_sc_hd__inv_1
.ends periphery
