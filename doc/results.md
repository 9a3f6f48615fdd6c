# Results

The latest clean-clone CI run (commit "Linearity at reltol 1e-3, trim range and retarget at every corner", DAC array extracted, 20.1 min wall, SIGNOFF OPEN, both faults caught) is summarised in the README's results table. The sign-off section below is the earlier run of the first cut, with the schematic array, kept for comparison.

The latest clean-clone CI run (commit "Crossings recorded", DAC array extracted, 61.3 min wall, SIGNOFF OPEN, both faults caught) is summarised in the README's results table. The section below is the earlier run of the first cut, with the schematic array, kept for comparison.

Every figure below is from the schematic: every analog block as kit transistors with junction areas and estimated wire loads, in the testbench environment of `benches/lib/` (column ground ladder 10 mV up at the last pixel, seeded supply noise, IBIAS from a source with finite resistance, 1 kohm driver resistance on every digital input). No layout exists, so nothing is extracted, and the error model is not built.

## Sign-off run

The figures come from one `bash .ci/run` with an empty HOME in a fresh clone of the commit "Linearity in the sign-off run: code counted up in a transient, keep-alive unit on DUMP, idle-pixel clamp folded, endpoint fit refuses NaN and wrong lengths", read from the logs of each bench run under `build/signoff/holsi/spec/`. It took 42.2 min wall on 8 cores (spec group 37.2 min, faults group 4.9 min) and ended in SIGNOFF OPEN: every transistor row was met at every corner, the six rows of the model and the logic failed because their parts are not built (they stand in `signoff/pending`), and the planted fault was caught.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt, injected full scale at trim 16 (uA) | 24.225 to 26.775, tt | 25.686 | | |
| function, worst code error against the endpoint line (LSB) | at most 1 | 0.190 | 0.226 | 0.149 |
| gain_bit, low over high gain | 0.49 to 0.51 | 0.5011 | 0.5010 | 0.5012 |
| fs_trimmed, after the tester's trim (uA) | 24.99 to 26.01 | 25.439 | 25.385 | 25.501 |
| trim code picked at 27 C and 1.8 V | | 15 | 15 | 15 |
| dnl, 5 samples (LSB) | at most 0.5 | 0.067 to 0.182 | 0.073 to 0.196 | 0.062 to 0.168 |
| dnl_stretch, same figure | at most 0.25 | met | met | met |
| inl, 5 samples (LSB) | at most 1 | 0.207 to 0.704 | 0.204 to 0.819 | 0.210 to 0.583 |
| lsb_last_vs_first (%) | -1 to 1 | -0.0078 | -0.0094 | -0.0070 |
| ripple_shift (%) | -0.5 to 0.5 | 0.0020 | 0.0007 | 0.0035 |
| settle, worse INJ edge (ns) | at most 100 | 13.3 | 13.0 | 13.6 |
| power (mW) | at most 1.6, tt | 0.760 | | |
| loop_pm, worst of five conditions (deg) | at least 60 | 77.6 | 78.5 | 76.5 |
| startup, worse of trim 0 and 16 (us) | at most 10 | 2.71 | 2.76 | 2.75 |
| noise at 1 MHz, stretch, missed (pA/rtHz) | at most 5 | 6.80 | 6.87 | 6.76 |

The `trim` bench is the production trim: it steps TRIM from 16 and reads the dump pin at 27 C and 1.8 V on the corner's process, then holds the code and measures the injected current at the corner. Two readings were needed at every corner. The untrimmed spread is small here because IBIAS is exact in the testbench and every current is a ratio of it.

The INL is a smooth bow that changes sign from sample to sample (largest at sample 3 of every corner), with steps at codes 64, 128 and 192 from the bit mismatch. The pixel alone, in a scratch deck fed an ideal column current, gives a bow of the same size, so the array is not its main source (row D8 of `doc/design_review.rst`).

## Other figures of the same run

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| current at code 0, 5 samples (uA) | 0.099 to 0.105 | 0.098 to 0.105 | 0.099 to 0.105 | linearity |
| movement of X over all codes, 5 samples (mV) | 0.052 to 0.053 | 0.064 to 0.067 | 0.073 to 0.074 | linearity |
| DUMP less X at code 255, 5 samples (mV) | -14.0 to -3.4 | -14.2 to -3.3 | -13.8 to -3.7 | linearity |
| idle leakage from the column, last pixel selected, full scale (nA) | 0.10 | 0.05 | 2.88 | column |
| VDS less VDSAT of a bit-7 cascode M2 at code 255 (V) | 0.146 | 0.100 | 0.182 | column |
| drop across a bit-7 steering switch M3 at code 255 (mV) | 10.7 | 24.7 | 6.5 | column |
| VSD less VDSAT of MC at code 255 (V) | 0.318 | 0.252 | 0.348 | column |
| VDS less VDSAT of the last pixel's output cascode at code 255 (V) | 0.383 | 0.228 | 0.552 | column |

`linearity` prints the same four headroom figures at code 255 for each mismatch sample. They lie within 5 mV of the `column` figures.

## Runs outside the sign-off run

### Settling after a change (retarget)

`retarget` at each corner, `signoff sim` runs on the tree of the commit "Controller, error model, deselected pixel held off, datasheet" (schematic, DAC array extracted, the pulser gated by SEL with its pair at W=128 L=1). The current is the 100 ns mean of the pixel that is read; it has settled once it stays within 1 % of its final value or within 10 nA. Each run took 10 to 11 min of CPU.

| event | tt (us) | ss_cold (us) | ff_hot (us) |
|---|---|---|---|
| 1, code 255 to 1, trim 16 | 2.15 | 2.03 | 2.21 |
| 2, code 1 to 255 | 0.72 | 0.84 | 0.64 |
| 3, gain high to low, code 255 | 1.15 | 1.10 | 1.20 |
| 4, trim 16 to 0, low gain | 0.88 | 0.83 | 0.91 |
| 5, select last to first, code 255, low gain | 0.16 | 0.16 | 0.15 |
| 6, gain low to high, code 255, trim 0 | 2.00 | 1.90 | 2.10 |
| 7, code 255 to 1, trim 0 | 2.15 | 2.05 | 2.30 |
| 8, select first to last, code 1, high gain | 1.68 | 1.77 | 1.69 |
| 9, code 1 to 0, high gain | 0.88 | 0.86 | 0.96 |
| 10, select last to first, code 0, high gain | 2.59 | 2.75 | 2.55 |
| 11, gain high to low, code 0 | 1.70 | 1.60 | 1.86 |
| 12, select first to last, code 0, low gain | 4.24 | 4.54 | 4.06 |
| 13, code 0 to 1, low gain | 1.14 | 1.08 | 1.27 |
| 14, select last to first, code 1, low gain | 2.69 | 2.84 | 2.67 |
| 15, code 1 to 0, low gain | 1.20 | 1.13 | 1.34 |
| 16, select a pixel never selected before, code 0, low gain, trim 0 | 6.91 | 7.12 | 5.47 |
| 17, un-kill after a 2.5 us kill of the addressed pixel | 0.52 | 0.93 | 1.23 |
| 18, un-kill after a 20 us kill of the addressed pixel | 8.81 | 8.20 | 9.46 |
| worst after CODE, GAIN or TRIM | 2.15 | 2.05 | 2.30 |
| worst reselection from the power-up state (B1) | 6.91 | 7.12 | 5.47 |
| worst un-kill (B2) | 8.81 | 8.20 | 9.46 |

The controller waits HOLD_CONFIG = 144 cycles (2.88 us) after a change of CODE, GAIN or TRIM and HOLD_SELECT = 592 cycles (11.84 us) after any change of a SEL, both at 50 MHz. These are the worst of each kind with 25 % margin: event 7 at ff_hot and event 18 at ff_hot. The middle pixel's pulser input sits at its idle level before event 16 (1.39, 1.17 and 1.54 V, flat from 40 us), and the operating point converged in every run. During the 20 us kill no pixel is selected, so X and COL reach VDD and the OTA's output reaches ground; the un-kill waits for the OTA to slew back. The seeded supply noise ends at 40 us, so events 10 to 18 run on a clean supply.

### Deselected pixel (pixel_deselect_tb)

Two complete pixels on an ideal 256 uA column current. The first is deselected at 2 us, INJ is high from 2.2 to 102 us, and a second pulse follows at 103 us. The figures are also printed by every CI run (row deselect_charge); these are `signoff sim` runs on the same tree, about 7 s of CPU each.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| charge into the deselected front end over 100 us after the deselection (fC) | 0.179 | 0.153 | 0.269 |
| the same with the pulser before the SEL gate (fC) | 196 | 179 | 183 |
| charge over the later 1 us pulse (fC) | 0.0025 | 0.0022 | 0.0038 |
| current into the deselected front end at 100 us (pA) | 1.26 | 1.11 | 1.88 |

What is left is the front end's own junction leakage at the FE switch's drain. In scratch decks of the drive at 256 uA and 0.42 uA, the INJ edges moved no switch gate of a deselected pulser (at most 0.001 fC), and a never-selected pixel saw 0.2 nA at the other pixels' SEL edges, where the pulser before the gate gave 80 to 86 nA at each INJ edge.

### Row inl margin of the pixel (pixel_inl_tb)

The pixel alone on an ideal column current, 300 mismatch samples, `signoff sim` runs with 3 cores (a design exploration; its draws are not those of `linearity`).

| pulser pair | corner | samples over 1 LSB | worst INL (LSB) | sigma of the full scale (%) | CPU (min) |
|---|---|---|---|---|---|
| W=64 L=2 | ss_cold | 4 (1.47, 1.09, 1.06, 1.01) | 1.47 | 1.71 | 23.0 |
| W=128 L=1 | ss_cold | 0 | 0.87 | 1.95 | 37.8 |
| W=128 L=1 | tt | 0 | 0.66 | 1.74 | 26.9 |
| W=128 L=1 | ff_hot | 0 | 0.55 | 1.52 | 17.0 |

### Ground drop against a voltage-mode column (ground_drop)

`make ground-drop` (`signoff sim` at the three corners, on the same tree). The front-end sinks on the column ground line are scaled so that the last pixel's ground rises from about 2 to 50 mV at full scale. The comparison circuit, which is not part of the macro, sends the mirror's gate voltage up the column from a diode on the periphery's ground instead of the current.

| ground drop at the last pixel (mV, tt) | HOLSI, LSB error of the last pixel (%) tt / ss_cold / ff_hot | gate voltage up the column (%) tt / ss_cold / ff_hot |
|---|---|---|
| 2.4 | -0.005 / -0.006 / -0.004 | -4.9 / -5.3 / -4.1 |
| 10.5 | -0.022 / -0.027 / -0.017 | -19.6 / -21.3 / -16.5 |
| 18.7 | -0.038 / -0.048 / -0.031 | -32.2 / -34.8 / -27.4 |
| 26.8 | -0.055 / -0.069 / -0.044 | -42.9 / -46.1 / -37.0 |
| 34.9 | -0.072 / -0.090 / -0.058 | -52.1 / -55.6 / -45.3 |
| 43.1 | -0.089 / -0.112 / -0.071 | -59.8 / -63.6 / -52.6 |
| 51.2 | -0.106 / -0.134 / -0.085 | -66.4 / -70.2 / -59.0 |

Current-mode distribution holds the last pixel's LSB within 0.15 % at 50 mV of drop, where a gate voltage sent up the column loses 59 to 70 % of its current.

### Error model records

`make -j3 model-parameters` then `make model-records` (seed 1, counts as given), on the same tree. Every figure here comes from the model. The nominal model of each corner takes its parameters from that corner's model bench run with mismatch off (DAC array extracted, everything else schematic); the mismatch is drawn by the model from the kit's threshold mismatch terms (0.644 mV for a mirror unit, 0.518 mV for XP1 and XP3, 0.756 mV for a DAC unit source). The trim steps are taken as ideal, the reading at DUMPP as the front-end current at the tester's condition, and the ground drop between pixels is left out.

| record | tt | ss_cold | ff_hot | limit or budget |
|---|---|---|---|---|
| DNL, worst of 1,000 samples (LSB) | 0.258 | 0.279 | 0.236 | row dnl, 0.5 |
| dnl yield (%) | 100.0 | 100.0 | 100.0 | |
| dnl_stretch yield (%) | 99.9 | 99.7 | 100.0 | 0.25 LSB |
| INL, worst of 1,000 samples (LSB) | 0.667 | 0.878 | 0.525 | row inl, 1 |
| inl yield (%) | 100.0 | 100.0 | 100.0 | |
| production trim, held full scale over 1,000 samples with IBIAS -12 % to +15 % (uA) | 25.36 to 25.64 | 25.05 to 25.65 | 25.37 to 25.91 | row fs_trimmed, 24.99 to 26.01 |
| trims refused as out of range | 2 | 2 | 2 | |
| fs_trimmed yield (%) | 99.8 | 99.8 | 99.8 | |
| untrimmed pixel-to-pixel sigma, 64 pixels x 1,000 samples (%) | 1.81 | 2.05 | 1.59 | budget 1.1, missed |
| worst pixel after its own reading at DUMPP (%) | 0.00 | 1.53 | 1.52 | budget 2 |
| columns with every pixel within 2 % (%) | 100.0 | 100.0 | 100.0 | |

The two refused trims at each corner are samples whose IBIAS lies beyond the trim's range, and they count as failures of fs_trimmed. The untrimmed pixel-to-pixel sigma misses its budget because the mirror and pulser pair run near weak inversion (gm/Id 21/V and 16/V at full scale, tt), which row inl needs (pending item `pixel_sigma`). A pixel read at DUMPP has no error of its own in the model at tt, where the tester's condition equals the corner, so its 0.00 % only says that the model has no term for the reading's own error.

The nominal model runs (mismatch off, each 5.7 to 6.0 min of CPU with the noise deck) also give these figures:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| output noise at 1 MHz, model (pA/rtHz) | 5.28 | 5.36 | 5.20 |
| the same, estimate from .noise on the transistors (pA/rtHz) | 6.97 | 7.07 | 6.88 |
| gain ratio, model | 0.5010 | 0.5013 | 0.5001 |
| supply sensitivity of the full scale (%/V) | +2.59 | +3.29 | +2.31 |
| ground sensitivity of the full scale (%/mV of pixel ground) | -0.0021 | -0.0027 | -0.0018 |

The model's noise reads about 24 % below the `.noise` estimate because it leaves out flicker noise and the cascode and switch devices.

### Trim range

`make trim-range` runs the production trim with IBIAS 13 % low (`trim_range_low`) and 17 % high (`trim_range_high`), near both ends of the trim's range. These are `signoff sim` runs on the commit "Pixel mirror units at W=64 L=0.5 against the INL bow" (schematic). The tester reads the dump pin at 27 C and 1.8 V on the corner's process, and the injected current is then measured at the corner.

| corner | IBIAS | code picked | readings | tester reading (uA) | injected at the corner (uA) |
|---|---|---|---|---|---|
| tt | 0.87 x 10 uA | 30 | 16 | 25.491 | 25.490 |
| tt | 1.17 x 10 uA | 1 | 17 | 25.576 | 25.575 |
| ss_cold | 0.87 x 10 uA | 30 | 16 | 25.462 | 25.337 |
| ss_cold | 1.17 x 10 uA | 1 | 17 | 25.551 | 25.413 |
| ff_hot | 0.87 x 10 uA | 30 | 15 | 25.514 | 25.630 |
| ff_hot | 1.17 x 10 uA | 1 | 17 | 25.596 | 25.721 |

Every trimmed full scale lies within row fs_trimmed's 24.99 to 26.01 uA. Codes 30 and 1 sit one code from each end of the range.

### Crossings

The block benches at the crossings of the supply and temperature ranges are in `doc/crossings.md`.

### Earlier runs

| figure | value | run |
|---|---|---|
| linearity read at 20 us against 40 us slots, codes 1 to 255 | 1.7 pA at most | the `linearity` deck of sample 1 at tt with its slot changed, run by hand, schematic array |
| linearity at code 127, transient read against a DC point of the same netlist | 0.19 pA | a DC sweep and a transient with the bench's options on a copy of the linearity environment, nominal devices, tt, run by hand, schematic array |
| linearity at code 0, transient read against a DC point | 100.7817 nA against 100.7816 nA | nominal devices, tt, extracted array, after the output start moved to t = 0 |
