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

`retarget` at each corner on the commit "Pixel mirror units at W=64 L=0.5 against the INL bow" (schematic, DAC array extracted). ss_cold and ff_hot are `signoff sim` runs of the bench; tt is a hand run of the deck that `signoff sim` wrote, with a `wrdata` of the column's nodes added for the waveforms of row L9 of `doc/design_review.rst`. The current is the 100 ns mean of the pixel that is read; it has settled once it stays within 1 % of its final value or within 10 nA.

| event | tt (us) | ss_cold (us) | ff_hot (us) |
|---|---|---|---|
| 1, code 255 to 1, trim 16 | 2.18 | 2.07 | 2.24 |
| 2, code 1 to 255 | 0.72 | 0.84 | 0.64 |
| 3, gain high to low, code 255 | 1.15 | 1.10 | 1.20 |
| 4, trim 16 to 0, low gain | 0.88 | 0.83 | 0.91 |
| 5, select last to first, code 255, low gain | 0.16 | 0.16 | 0.16 |
| 6, gain low to high, code 255, trim 0 | 2.00 | 1.90 | 2.10 |
| 7, code 255 to 1, trim 0 | 2.21 | 2.09 | 2.32 |
| 8, select first to last, code 1, high gain | 1.83 | 1.93 | 1.75 |
| 9, code 1 to 0, high gain | 0.96 | 0.92 | 1.02 |
| 10, select last to first, code 0, high gain | 2.73 | 2.97 | 2.56 |
| 11, gain high to low, code 0 | 1.80 | 1.72 | 1.90 |
| 12, select first to last, code 0, low gain | 4.28 | 4.76 | 3.94 |
| 13, code 0 to 1, low gain | 1.24 | 1.19 | 1.31 |
| 14, select last to first, code 1, low gain | 2.82 | 3.06 | 2.67 |
| worst after CODE, GAIN or TRIM | 2.21 | 2.09 | 2.32 |
| worst after SEL | 4.28 | 4.76 | 3.94 |

The controller's hold-off must exceed 2.32 us after a change of CODE, GAIN or TRIM and 4.76 us after a change of SEL, with margin. The mirror's larger units slowed the reselection at code 0 in low gain, where the newly selected pixel's input charges with 0.04 uA: 4.37 us at ss_cold with the W=16 L=1 units. The seeded supply noise ends at 40 us, so events 10 to 14 run on a clean supply.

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
