# HOLSI datasheet

HOLSI is a calibration-injection hard macro for a hybrid pixel readout chip on SKY130. It injects a known current, and by the width of a pulse a known charge, into the front end of any one pixel of a 64-pixel column. An 8-bit current-steering DAC in the column periphery sets the current. The column line carries that current, not a gate voltage, to the one selected pixel, where a 10:1 mirror referred to the pixel's own ground and a current-steering pulser inject it into the channel's front end. The full scale is 25.5 uA in high gain and half that in low gain, held within 2 % at the far end of the column after a 5-bit production trim.

Because both sides of the pixel's mirror sit on the pixel's local ground, the ground drop along the column does not move the injected current. The ground-drop plot below shows what this buys against a gate voltage sent up the column.

## Block diagram

```
                 periphery                                             pixel k (one of 64)
 SCK SDI SLOAD -->+------------+ CODE[7:0] GAIN TRIM[4:0]              SDATA from pixel k-1
 TRIG CLK RST_N ->| holsi_ctrl |-------------------+                      |
         BUSY <---|            |-- SCLK SUPD SRST_N ---------------> pix_select --SDATA--> pixel k+1
                  |            |-- SDATA to pixel 0 |                     | SEL
                  |            |-- INJ ------------|-----------------+   +-----------+
                  +------------+                   v                 v   v           |
 IBIAS 10 uA --> refgen --VBP,VBPC--> dac_array (255 units + pedestal) --X--> MC --COL-->  pix_mirror 10:1 on VSSL
                    |                                   ^                                      |
                    +--VBN,VXREF--> ota (holds X) ------+                                   pulser (INJ gated by SEL)
                                    ota (holds DUMP) --> MD                                 |            |
                                                                                            FE      DUMPP column line
                                                  DUMPP holder <--+-- test switch <-- DUMP_TEST         |
                                                   (diode)        +---------------> DUMP_PIN <----------+
```

The DAC array is drawn common-centroid (plot below). Each unit is a cascoded PMOS source (W=5 L=12) with a PMOS steering pair that sends its current to X or to the dump node. The OTA holds X at VDD less 0.6 V through the cascode MC, so the array's outputs do not move with the code, and a second OTA holds the dump node at the same voltage. One pedestal unit always flows into X, so code 0 injects 0.1 uA and the low-gain ratio is exactly one half.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD, VSS | supply | periphery | 1.7 to 1.9 V |
| IBIAS | input | analog | reference current, 10 uA into the pin |
| CLK | input | VDD | controller clock, 50 MHz |
| RST_N | input | VDD | asynchronous reset, active low, released on CLK |
| SCK, SDI, SLOAD | input | VDD | serial port; each is synchronised to CLK |
| TRIG | input | VDD | rising edge starts one injection pulse |
| BUSY | output | VDD | high while a pulse, a load, a column shift or strobe, or a hold-off is in progress |
| DUMP_TEST | input | VDD | high hands DUMPP to DUMP_PIN for the tester's reading |
| DUMP_PIN | analog | VDD | tester's access to DUMPP; pulled low while DUMP_TEST is low |
| VDDP, VSSL | supply | pixel | the pixel's own supply and local ground |
| FE | output | pixel | injected current into the front end's input node |

COL, INJ, SCLK, SDATA, SUPD, SRST_N and DUMPP are column lines inside the macro (see "Column routing"). The holder at the foot of DUMPP is a diode-connected nfet_01v8_lvt (W=8 L=0.5) that keeps the dump line near the front end's voltage (0.60, 0.65 and 0.55 V at full scale at tt, ss_cold and ff_hot), so the selected pulser's dump side stays a saturated cascode while INJ is low. With DUMP_TEST high the holder is switched off and DUMPP reaches DUMP_PIN through an nfet (W=4 L=0.15, about 6 mV at full scale).

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD, VDDP | 1.7 | 1.8 | 1.9 | V |
| temperature | -20 | 27 | 85 | C |
| IBIAS (trim range covers 0.87 to 1.17 x typ) | 8.7 | 10 | 11.7 | uA |
| CLK frequency | | 50 | 50 | MHz |
| column ground drop at the last pixel, full scale | | 10 | 50 | mV |

The full scale follows IBIAS one to one, and the trim is taken once at 27 C and 1.8 V. IBIAS must therefore keep the value it had at the trim over temperature and supply, or the 2 % after trim is lost; its range above is what the trim can absorb, not a drift that the macro tolerates.

Every figure below was simulated with FE loaded by a front-end input cascode that sits near 0.5 V, with a column ground line that rises by 10 mV at the last pixel and with supply noise on VDD. The 50 mV of ground drop is covered by the ground-drop plot, not by a row.

## Operation

A pulse starts with a rising edge on TRIG. The controller raises INJ for the loaded width in CLK cycles, and the selected pixel's pulser steers its mirror's current from DUMPP into FE for exactly that time, so the injected charge is I x T. While INJ is low the selected pixel's current flows into DUMPP, so the mirror and the column stay settled between pulses. The selected pulser's FE switch, parked with its gate on A, still passes a small off current into FE for as long as the pixel stays selected. It grows with the code and with temperature: in `whole` it stays below 0.25 nA, within the supply noise, at tt and ss_cold, and at ff_hot it is 5.4 nA at code 0, 7.9 nA at code 8 and 18.8 nA at full scale in high gain. Every pixel receives INJ, and each gates it with its own SEL in the pulser's drive logic. A deselected pulser holds its FE switch's gate at VDDP and sends whatever is left on its input to DUMPP.

The injected current in high gain is

    I = (code + 1) x 0.1 uA x trim factor,    trim factor = 0.845 + 0.01 x TRIM

and half of that in low gain. The +1 is the pedestal unit. At TRIM 16 the nominal full scale is 25.6 uA.

## Column routing

COL is a high-impedance node at low codes. At code 0 the selected pixel's input diode holds it with about 30 uS against 3.2 pF, and the mirror passes a tenth of any charge that an edge couples onto it, which the pulser sends into FE while INJ is high. 10 fF from a 1.8 V edge would put 1.8 fC into FE, 3 % of a 0.6 us pulse at code 0. The column's lines are therefore routed as below, and the benches' column model (`tools/gen_bench_env.py`) carries the coupling of this routing from every line to COL.

| track | layer | width | place |
|---|---|---|---|
| COL | m3 | 2 um | |
| VSSL shields | m3 | 1 um | 1 um either side of COL |
| DUMPP | m3 | 1 um | beyond one shield |
| INJ, SUPD, SCLK, SRST_N | m3 | 0.5, 0.5, 1 and 0.5 um | at least 5 um beyond the other shield |
| SDATA | m3 | 0.3 um | from each pixel's stage to the next, beyond the other lines |
| VSSL strap | m5 | 15 um | over COL and both shields |

No other line may cross over or under COL on m2 or m4 along the column. The shields sit 1 um from COL, not at minimum spacing, where they would nearly double COL's capacitance and slow the select settling at code 0.

| line | coupling to COL, this routing (aF/um) | over 3.5 mm (fF) | same line at minimum spacing beside COL, no shields (aF/um) |
|---|---|---|---|
| DUMPP | 2.41 | 8.4 | 155 |
| INJ | 0.164 | 0.57 | 142 |
| SUPD | 0.013 | 0.045 | 9.2 |
| SCLK | 0.0024 | 0.008 | 5.5 |
| SRST_N, SDATA | 0.0005, 0.0003 | below 0.002 | 1.8, 2.0 |

The figures come from a two-dimensional field solution of the cross-section (`tools/column_coupling.py`, uniform oxide of relative permittivity 4, the shields, the strap and the substrate grounded). COL's own capacitance is 0.20 fF/um with this routing. SCLK, SDATA and SUPD switch only while INJ is low, before the select hold-off, so INJ and DUMPP are the only lines that move during a pulse. INJ's 0.57 fF puts about 0.1 fC into FE on each edge. Run beside COL without shields, INJ alone would couple 0.5 pF, and its edge would put more charge into FE than a code-0 pulse carries.

## Controller

`rtl/holsi_ctrl.sv` runs on CLK. The serial port shifts SDI on each rising edge of SCK, most significant bit first, and a rising edge of SLOAD ends the frame. A frame whose length and header match is kept in a shadow register, and any other frame is dropped. The live registers (CODE, GAIN, TRIM, width, address) and the kill mask take the shadow only while INJ is low and no column shift is running, so a load never changes a pulse in flight. After each change the controller waits a hold-off before it lets a trigger through, and a trigger that arrives during a load or a hold-off waits for it to end.

Most of the controller's registers change only on a serial edge, a frame, an apply, a column shift, a hold-off count or a pulse. Each such group takes CLK through a kit clock gate (dlclkp_1, `rtl/holsi_clock_gate.sv`), so between frames only 19 of the 325 flops (the synchronisers, the reset stages, the pending and busy flags, the trigger and INJ) and the eight gates see every CLK edge. The routed controller draws about 0.23 mW at 50 MHz while it injects and 0.19 mW idle (see "Power" under "Performance").

| frame | length | bits, first to last |
|---|---|---|
| configuration | 38 | header 0xC5 (8), CODE (8), GAIN (1, high gain = 1), TRIM (5), width (10, CLK cycles), address (6) |
| kill mask | 72 | header 0x3A (8), kill bits for pixels 63 down to 0 (64, 1 = killed) |

| register | after reset | meaning |
|---|---|---|
| CODE | 0 | DAC code |
| GAIN | 0 | 1 = high gain (0.1 uA per LSB), 0 = low gain |
| TRIM | 16 | production trim code, written from the pixel table |
| width | 0 | INJ width in CLK cycles, 1 to 1023 (20 ns to 20.46 us); 0 gives no pulse |
| address | none | selected pixel; no pixel is selected until the first configuration frame |
| kill mask | 0 | a killed pixel is never selected |

| timing | value |
|---|---|
| SCK high, SCK low | at least 2 CLK cycles (40 ns) |
| SDI stable before and after the SCK rising edge | 2 CLK cycles |
| SLOAD high, TRIG high | at least 3 CLK cycles |
| TRIG to INJ | 3 to 4 CLK cycles once no hold-off runs |
| hold-off after a change of CODE, GAIN or TRIM (HOLD_CONFIG) | 144 CLK cycles (2.88 us at 50 MHz) |
| hold-off after any change of a SEL, by address or by kill mask, counted from SUPD, and after reset (HOLD_SELECT) | 592 CLK cycles (11.84 us at 50 MHz) |

The bench `logic` exercises exactly this timing. Both hold-offs come from the worst settling that `retarget` measured at the three corners, with about 25 % margin, to the settling band that "Settling after a change" below defines.

### Select chain

Each pixel takes its SEL from its own select stage (`spice/pix_select.spice`): a kit flip-flop (dfxtp_1) that is one link of a shift chain up the column, and a kit latch with reset (dlrtp_1) whose output is the pixel's SEL. Four column lines serve all 64 pixels. The controller keeps the address and the kill mask and forms the pattern one-hot(address) and not killed. Whenever that pattern differs from what the latches hold, it shifts the pattern up the chain, the bit of pixel 63 first, and then raises SUPD, so that every latch takes its flip-flop's bit at once. The select hold-off starts at SUPD.

Shifts and strobes run only while INJ is low, because every edge on a column line couples into COL, and a trigger waits while a shift or a strobe is pending. The latches hold every SEL through a shift. SRST_N is low while the controller is in reset and holds every SEL low, so no pixel can inject before the first configuration frame, although the flip-flops wake up in any state.

| column line | timing at 50 MHz |
|---|---|
| SCLK | period 2 CLK (40 ns), high for 1 CLK, 64 rising edges a shift, low at all other times |
| SDATA | into pixel 0's flip-flop; changes on the CLK edge where SCLK falls, so it has 20 ns of setup and hold at each SCLK rise |
| SUPD | high for 1 CLK (20 ns), 1 CLK after the last SCLK fall |
| SRST_N | low at once with RST_N, high on the second CLK edge after RST_N rises |

Selecting a pixel puts a short bipolar spike into its front end at SUPD (review row H1), and at the same moment the selected pixel's off current (see "Operation") starts to flow into FE. In `whole`, which selects the last pixel at code 0 in high gain, the spike's net charge over its first 120 ns is -0.27, -0.29 and +0.15 fC (tt, ss_cold, ff_hot), counted above the off current that follows it. At ff_hot that off current starts at about 6.7 nA and settles to 5.5 nA over 2 us, so over the same 120 ns the front end takes 0.30 fC above the later level and 0.98 fC in all. The off current grows with the code, so a selection at a higher code steps the front end's baseline further. The spike falls inside the select hold-off, so no pulse carries it, but a readout should ignore that channel's hits while BUSY is high after a selection.

SCLK, SUPD and SRST_N each carry about 0.64 pF (0.53 pF of line and 64 cell pins), and each must be driven at the column's foot by a kit clkbuf_16 or a stronger cell. That is the smallest kit buffer whose maximum load at ss, -40 C and 1.60 V covers the line, and its edge at the top (1.0 ns at ss_cold in `chain`) stays inside the flip-flop's and the latch's 1.5 ns maximum transition. SDATA goes one pitch to pixel 0 and takes a buf_2.

A configuration frame that changes the address applies on the 4th CLK edge after SLOAD rises, SUPD rises on the 135th, and the first pulse can start 593 CLK cycles after SUPD (about 14.6 us after SLOAD). A frame that changes only CODE, GAIN or TRIM starts no shift.

| pixel stage delay (pix_select extracted, `pix_select` bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| SCLK to SDO, rise / fall (ns) | 0.51 / 0.48 | 0.76 / 0.74 | 0.37 / 0.34 |
| SUPD to SEL with the pixel's 60 fF of SEL load, rise / fall (ns) | 0.88 / 0.61 | 1.38 / 0.86 | 0.69 / 0.46 |
| SRST_N to SEL low (ns) | 0.54 | 0.71 | 0.41 |

## Production trim

The trim is done once at test, at 27 C and 1.8 V, on the last pixel of a column in high gain at code 255 (`model/trim.py` runs the same procedure on the transistors).

1. Load code 255, high gain, TRIM 16 and the last pixel, with INJ low.
2. Raise DUMP_TEST and hold DUMP_PIN at 0.55 V, near the front end's voltage. The pin now carries the last pixel's current.
3. Step TRIM one code at a time towards 25.5 uA and keep the code whose reading lies nearer. A target that lies beyond either end of the range by more than half a step fails the part instead of clamping.
4. Write the code to the controller's TRIM and leave DUMP_TEST low.

Each step is about 1 % of the current. The range covers an untrimmed full scale from about -13 % to +18 %, which at the nominal IBIAS of 10 uA means IBIAS from 8.7 to 11.7 uA (`make trim-range`).

The same reading at DUMP_PIN with any other pixel selected gives that pixel's own full scale. Because only the last pixel is trimmed, a per-pixel table of these readings is what holds every pixel within 2 % (see "In-pixel area and matching").

## Settling after a change

A change of CODE, GAIN or TRIM moves the reference and the column, and the next pulse must wait until the injected current has settled. A change of SEL is slower, because the newly selected pixel's mirror and pulser input must charge from the column current, which is only 0.1 uA at code 0 in high gain and 0.05 uA in low gain. `retarget` runs 18 such events at each corner (schematic, DAC array extracted), and the controller's counts cover the worst of each kind with 25 % margin.

A current counts as settled once its 100 ns mean stays within 1 % of its final value or within 10 nA, whichever is wider. At the lowest codes the 10 nA is the wider band (5 % of the code-1 current in high gain, 20 % of code 0 in low gain), so the first pulse after a hold-off there is settled to 10 nA rather than to 1 %. The hold-offs are not sized for a 1 % band at those codes.

| event | worst | corner | count |
|---|---|---|---|
| CODE 255 to 1 at trim 0 | 2.30 us | ff_hot | HOLD_CONFIG = 144 cycles (2.88 us) |
| address change at code 0, low gain | 4.54 us | ss_cold | HOLD_SELECT |
| a pixel never selected since power-up, code 0, low gain, trim 0 | 7.12 us | ss_cold | HOLD_SELECT |
| un-kill of the addressed pixel after 20 us with no pixel selected | 9.46 us | ff_hot | HOLD_SELECT = 592 cycles (11.84 us) |

With no pixel selected X and COL rise to VDD and the OTA's output falls to ground, so a kill of the addressed pixel that lasts longer than a few microseconds costs the longest recovery. Note that the counts assume CLK at 50 MHz; a slower clock only lengthens them.

## Error model

`model/holsi_model.py` predicts the injected current at every code from a few simulated parameters, and is compared with the transistors on the same mismatch sample (row model_inl). The column current is the pedestal plus the measured weight of each bit that is on, corrected for the movement of X through each unit's output conductance gds1 gds2 / gm2:

    I_col(code) = I_ped + sum_k b_k W_k + g_unit x (units on) x dX(I_col)

The pixel's mirror and the pulser pair each turn a threshold offset into a ratio error through their gm/Id at that current, which is exact in weak inversion and right to first order above it:

    I_out / I_in = N_ratio x exp(-dVT_out gm/Id) / mean_i exp(-dVT_in,i gm/Id) x (1 + s(I_in))

Because gm/Id falls from weak inversion at low codes to moderate inversion at full scale, an offset gives a ratio that changes along the codes, which is the INL bow. The model reads the pixel only through its nets, because a drawn block's devices are renumbered in its extraction. A 0 V source between the mirror's output and the pulser's input (MID) gives the mirror's output current. gm/Id is the slope of ln I against the gate voltage (the column current against IN for the mirror, that current against VDDP less MID for the pulser pair). The output's offset dVT_out is the one that explains the ratio at the three lowest slots, where the pairs run deepest in weak inversion, and s(I) holds whatever the offset leaves of the ratio at each slot (output conductance and drain steps). Saturation margins are the node voltages less V* = 2 Id/gm. The model bench (`model`) runs one deck per mismatch sample with the extracted array: the same transient gives the transistors' 256 codes and the model's parameters (each bit alone, code 0, code 255 and the low-gain slot). The nominal runs also give the supply and ground sensitivities and the output noise, which sums each device's channel noise at gm = gm/Id x Id through its gain to FE, and the periphery's share from `.noise`. The long records (`make model-records`) draw the mismatch from the kit's threshold terms and are in the results.

## In-pixel area and matching

Only the last pixel is trimmed, so every other pixel carries the mismatch of its own mirror and pulser pair. The matched devices run near weak inversion to keep the INL bow small, and there a threshold offset moves the current by gm/Id times the offset (about 2 % per mV).

The specification names nfet_01v8_lvt for the pixel mirror. In HOLSI only the mirror's cascodes are that device (W=4 L=0.5), and its matched units are standard-VT nfet_01v8 (W=48 L=0.45). The VT step between the two keeps the units saturated with the cascode gate only a little above IN, and the units take the matched area because nfet_01v8 matches better than the lvt device (about 3.6 against 5.5 mV um in the kit's threshold terms). The cascode gate VC comes from a branch fed by the pixel's own current: XBN, a fifth of a unit on IN, feeds a 1:1 PMOS pair and the diode XC, which sets VC 0.13 V above IN at low codes and 0.24 V above it at full scale. Every source stays on VSSL and no bias voltage runs up the column. The branch cannot rest at zero current, because a low VC blocks the input leg and lets IN rise until XBN lifts VC. The pulser pair is XP1 and XP3 at W=160 L=0.5.

`layout/pixel.py` draws the three leaves and prints their areas. The mirror's eleven units are cut into 12 um fingers in two rows, with the output's finger pairs on the centre column so that both centroids coincide on both axes, and a dummy at each row end. XP1 and XP3 are interdigitated in two rows (B A A B B A A B B A in the first row, complemented in the second), also with end dummies. The small devices sit in one band under each array with their wires on met2 above them, and the pulser's drive is one row of kit cells. The select stage is one row of its two kit cells with a tap between them, wired on met2 over the cells, with SDI and SDO at opposite ends for the chain up the column.

![Pixel leaves as drawn, with the finger maps of the mirror and the pulser pair](pixel_layout.png)

| part | drawn (um2) | bounding box (um) |
|---|---|---|
| `pix_mirror`: matched units about 560, select device, cascodes and bias branch about 185 | 746.1 | 20.88 x 35.73 |
| `pulser`: matched pair about 385, switches about 105, drive about 180 | 670.7 | 20.69 x 32.42 |
| select inverter (kit inv_1, placed at the pixel's level) | 3.75 | |
| `pix_select`: shift flip-flop, tap and shadow latch (kit cells) | 45.4 | 14.18 x 3.20 |
| total | 1,466.0 | |
| budget | 750 | |

The matched gate is 398 um2 (eleven units of 21.6 um2 and two pulser devices of 80 um2), against 608 um2 before the cascode bias moved into the pixel. At these short channels a finger's contacts and spacing make a matched array about 2.4 times its gate area, and the small devices, the drive and the select stage take about 500 um2 without any matched gate. The 750 um2 would leave about 260 um2 for both arrays, or about 110 um2 of matched gate, which would raise the pixel-to-pixel sigma to about 4 %. The area stays open (`signoff/pending`, row pixel_area) and the count of the INL yield below holds.

| matching figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| samples of the pixel alone over 1 LSB of INL (`pixel_inl_tb`, 300 samples, extracted) | 0 | 0 | 0 | at most 1 of 300 |
| worst INL of the pixel alone over the same samples (LSB) | 0.52 | 0.67 | 0.44 | |
| full-scale sigma over the same samples (%) | 2.47 | 2.80 | 2.17 | |
| untrimmed pixel-to-pixel sigma of the full scale (error model, 64 pixels x 1,000 samples, %) | 2.35 | 2.67 | 2.07 | 1.1 |
| worst pixel after its own reading at DUMPP (error model, %) | 0.00 | 1.65 | 1.55 | 2 |

Neither the area nor the untrimmed sigma meets its budget, and both stay open. The per-pixel table holds every pixel of every sampled column within 2 %, so an integrator who needs the 2 % at every pixel reads each pixel's full scale at DUMPP at test (see "Production trim") and scales the code by it. The model's sigma sits 4 to 5 % below that of the transistors; scaled by it, the worst pixel after its reading is about 1.73 % at ss_cold. The runs are listed in the results, under "The drawn pixel".

## Performance

Figures from the clean-clone CI run of the commit "Power: datasheet, README, results, review row I1 and design failures for the whole macro's power with the gated controller; report_power at 5 digits; CI checks that sta is installed" (`signoff run`, SIGNOFF PASS; `doc/results.md`, "Sign-off run"). "extracted" means the DAC array, the pixel's leaves and the select stage as their extractions, with refgen, the OTAs, the cascodes and the kit cells as kit transistors ("met on the schematic" in `signoff`'s words, because those blocks have no layout); "model" is the error model of `model/holsi_model.py`. Mismatch rows give the range over their fixed-seed samples.

| row | limit | tt | ss_cold | ff_hot | bench | from |
|---|---|---|---|---|---|---|
| injected full scale, high gain, trim 16, last pixel (uA) | 24.225 to 26.775, tt | 25.772 | | | `whole` | extracted |
| worst code error against the endpoint line, 10 codes (LSB) | at most 1 | 0.183 | 0.165 | 0.149 | `whole` | extracted |
| low gain over high gain | 0.49 to 0.51 | 0.5013 | 0.5011 | 0.5011 | `whole` | extracted |
| full scale after the production trim (uA) | 24.99 to 26.01 | 25.534 | 25.434 | 25.634 | `trim` | extracted |
| largest DNL, 256 codes, 5 samples (LSB) | at most 0.5 (stretch 0.25) | 0.026 to 0.111 | 0.030 to 0.120 | 0.023 to 0.102 | `linearity` | extracted |
| largest INL, 256 codes, 5 samples (LSB) | at most 1 | 0.061 to 0.397 | 0.081 to 0.502 | 0.068 to 0.369 | `linearity` | extracted |
| largest INL of the pixel alone, 30 samples (LSB) | at most 1 (HOLSI's own row) | 0.030 to 0.359 | 0.016 to 0.457 | 0.016 to 0.372 | `pixel_inl_tb` | extracted pixel |
| pixel LSB, last pixel against first, 10 mV ground drop (%) | -1 to 1 | -0.013 | -0.016 | -0.012 | `column` | extracted |
| shift of the full scale under 50 mV, 10 MHz ripple on VDD (%) | -0.5 to 0.5 | 0.0030 | 0.0022 | 0.0042 | `ripple` | extracted |
| settling of the full-scale step, worse INJ edge (ns) | at most 100 | 8.0 | 9.3 | 7.3 | `step` | extracted |
| power of the whole macro, high gain, full scale, injecting half the time (mW) | at most 1.6, tt | 1.016 | | | `power` | analog blocks extracted, controller routed |
| phase margin of the regulation loops, worst condition (deg) | at least 60 | 71.8 | 73.2 | 70.2 | `loop` | extracted |
| start-up after a 1 us VDD ramp, to 1 % (us) | at most 10 | 2.76 | 2.80 | 2.76 | `startup` | extracted |
| model's largest INL less the transistors', 3 samples (LSB) | -0.2 to 0.2 | 0.0002 to 0.0031 | -0.0034 to 0.0015 | 0.0000 to 0.0026 | `model` | model against extracted |
| charge into a deselected front end, 100 us after deselection (fC) | -2 to 2 (HOLSI's own row) | 0.364 | 0.327 | 0.477 | `pixel_deselect_tb` | extracted |
| output current noise at 1 MHz, estimate from .noise (pA/rtHz) | at most 5, stretch | 7.56, missed | 7.80, missed | 7.36, missed | `noise` | extracted |
| controller: failures of the self-checking bench | 0 | 0 in 88,351 cycles | | | `logic` | RTL in Icarus |
| controller: unknown outputs after reset | 0 | 0 in 2,082 checks | | | `reset` | RTL in Icarus |
| controller: route violations | 0 | 0 | | | `flow` | stock OpenROAD flow, sky130hd |
| controller: setup and hold slack, slow and fast corners, 5 % derate (ns) | at least 0 | 8.255 and 0.090 | | | `flow` | routed, stock flow |
| select chain: SEL levels off a shifted pattern, 64 stages on the column's lines | 0 (HOLSI's own row) | 0 | 0 | 0 | `chain_short` | extracted select stages |
| select chain: SELs above VDD/2 from power-up to the first strobe | 0 (HOLSI's own row) | 0 | 0 | 0 | `chain_short` | extracted select stages |
| column walk: SEL levels off the selection, 64 pixels, controller co-simulated | 0 (HOLSI's own row) | 0 | 0 | 0 | `column_walk_short` | extracted |
| column walk: charge into an unselected complete pixel over a code-8 pulse (fC) | -2 to 2 (HOLSI's own row) | -0.046 | -0.039 | 0.031 | `column_walk_short` | extracted |

Other figures of the same run: the pulse charge lies within 0.3 % of I x T from code 8 up (code 8: -0.10, -0.08 and -0.13 %), and a 0.6 us pulse at code 0 (about 59 fC) carries 3.5, 4.7 and 2.3 % less (tt, ss_cold, ff_hot; review row G6), with the column lines' coupling to COL in the column model (review row F3); the code-0 current at ff_hot is 0.089 uA (0.1 LSB low). These charges and currents are counted above the off current that flows into FE while INJ is low (see "Operation"), and I is the current step that INJ makes (`off` and `pulse` in `benches/whole.sp`). Against the pixel's DC current with INJ high, the code-8 pulse at ff_hot carries about 1.0 % less, because the off current is 0.87 % of that current, and a DC-coupled front end also sees the off current itself. The full-scale step settles in 7.3 to 9.3 ns, but the code-8 step takes 75, 85 and 25 ns on its rising edge and 256, 8 and 11 ns on its falling edge (tt, ss_cold, ff_hot), against 19 to 21 ns before the pixel was drawn (review row G7). In `chain_short` the worst hold margin between neighbouring stages is 0.43, 0.69 and 0.31 ns against less than 2 ps of SCLK skew between them. The error model's records over 1,000 mismatch samples are in "In-pixel area and matching" above and in `doc/results.md`.

### Power

Row power adds the analog blocks' mean power from a transient to the routed controller's. The transient (`benches/power.sp`) injects full scale in high gain at the last pixel, with 0.5 us pulses every 1 us. Its post script (`flow/power.py`) routes the controller with the stock flow, runs the routed netlist through the same pattern in Icarus with the kit's cell models, and reads OpenSTA's power at the tt library with the routed parasitics and the simulated activity on every pin.

| part, tt, 1.8 V, high gain, full scale | power (mW) |
|---|---|
| analog blocks from VDD, which also feeds the pixels' VDDP | 0.777 |
| IBIAS, 10 uA into the pin | 0.007 |
| controller at 50 MHz, a 0.5 us pulse every 1 us | 0.231 |
| whole macro (row power) | 1.016 |
| controller at 50 MHz with no frame or trigger | 0.192 |

Three quarters of the controller's power is its clock tree, which still reaches the eight clock gates and the 19 ungated flops on every edge.

## Plots

Made by `tools/plot_datasheet.py` (`make plots`) from the run folders of the sign-off run above and of `make ground-drop`.

![Transfer curve, INL and DNL](transfer_inl_dnl.png)

The transfer curve at the last pixel, high gain, with the INL and DNL of every mismatch sample at the three corners (`linearity`, the DAC array and the pixel extracted, from the sign-off run above). The INL is a smooth bow with steps at codes 64, 128 and 192, where the bit mismatch of the array shows.

![LSB error against the column ground drop](ground_drop.png)

The last pixel's LSB error against the ground drop at the last pixel, from about 2 to 50 mV at full scale (`ground_drop`, `signoff sim` at the three corners, the DAC array and the pixel extracted). Beside it, the same pixel mirror fed a gate voltage up the column from a diode on the periphery's ground: a comparison circuit in the bench only. At 50 mV HOLSI's error is -0.09 to -0.13 %, and the gate voltage loses 59 to 70 % of the current (`doc/results.md`, "Ground drop against a voltage-mode column").

![Pulses at codes 8, 64 and 255](pulses.png)

Injected pulses of 0.6 us at codes 8, 64 and 255 at tt, with their charge error against I x T (`whole`, the DAC array, the pixel and its select stage extracted, INJ from the controller's RTL by d_cosim through the kit's output cells, read at the last pixel, and SEL from the pixel's own latch after the chain's shift and strobe).

![Select chain](chain.png)

The select chain's 64 stages on the column's lines (`chain_short`, the select stages extracted, from the sign-off run above). Left, the last shift edge at the three corners: SCLK at the foot and at pixel 64, and the data arriving at pixel 64's D from pixel 63's flip-flop a few hundred ps after the edge, against less than 2 ps of skew between neighbours. Right, the strobe and four SELs at tt: every SEL stays low from the VDD ramp until SUPD, and the alternating pattern appears whole at the strobe.

![Column walk](column_walk.png)

The controller selects the last pixel from power-up and gives one 0.6 us pulse at code 8 (`column_walk_short` at tt, from the sign-off run above). Only the last pixel's front end takes the pulse; the spike at SUPD is the selection's own charge into that front end (review row H1), well before the pulse.

![Full scale under the 10 MHz ripple](ripple.png)

The injected full scale under the seeded supply noise alone and with a 50 mV, 10 MHz square ripple on VDD added (`ripple` at tt, the DAC array and the pixel extracted). The mean moves by 0.003 %.

![Noise spectrum](noise.png)

The output current noise into FE at full scale, high gain, at the three corners, an estimate from `.noise` with the DAC array and the pixel extracted (`noise`). It misses the stretch row's 5 pA/rtHz at 1 MHz.

![DAC array units by bit](dac_array_bits.png) ![DAC array layout](dac_array_layout.png)

The drawn DAC array: a 16 x 16 core of units, each coloured by its bit, in a ring of dummies, and the layout as drawn by `layout/dac_array.py`.

## Open rows

These items of the specification are not met or not built; `signoff/pending` lists them with the same figures, and every CI run prints that list.

| item | what stands | figure |
|---|---|---|
| noise_stretch (stretch row noise, gates nothing) | the output noise at 1 MHz misses 5 pA/rtHz; the pixel's output unit runs near weak inversion, which row inl needs, and three attempts on the pixel either missed or brought the INL bow back | see the performance table |
| pixel_sigma | the untrimmed pixel-to-pixel sigma of the full scale misses the 1.1 % budget; a per-pixel reading at DUMPP holds every pixel within 2 % | 2.35, 2.67 and 2.07 % (tt, ss_cold, ff_hot; error model, 64 pixels x 1,000 samples); 2.47, 2.80 and 2.17 % over 300 samples of the extracted pixel |
| pixel_area | the drawn pixel misses the 750 um2 budget after three recorded attempts; see "In-pixel area and matching" | 1,466.0 um2 drawn (398 um2 of matched gate) |
| linearity_dc_sweep | the linearity sweep is a transient, because DC points do not reconverge along the codes; it costs more CPU than the plan's 1.5 min a sample | about 4.4 min of CPU a sample at ss_cold with the pixel drawn |

The DAC array and the pixel's leaves are extracted in every bench; refgen, the OTAs and the cascodes are schematic.
