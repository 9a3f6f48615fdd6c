# Results

The latest clean-clone CI run is described under "Sign-off run" below, and the README's results table and the datasheet's performance table come from it. The runs outside CI follow; each names its own tree.

Every figure of the sign-off run has the DAC array and the pixel's two leaves (`pix_mirror`, `pulser`) as their extractions (capacitance only). refgen, the OTAs, the cascodes and the kit cells are kit transistors with junction areas, in the testbench environment of `benches/lib/` (column ground ladder 10 mV up at the last pixel, seeded supply noise, 62 idle pixels as their drawn select device with its wiring). `signoff` words such rows "met on the schematic", because those blocks have no layout.

## Sign-off run

One `bash .ci/run` with an empty HOME and CI=true in a fresh clone of the commit "Power: datasheet, README, results, review row I1 and design failures for the whole macro's power with the gated controller; report_power at 5 digits; CI checks that sta is installed", with a copy of the shared folder beside it, read from `build/signoff/holsi/spec/` (table.md, values.csv and each run folder's log). It took 52.9 min wall on 8 cores with no other run beside it (spec group 34.3 min, faults group 17.3 min, the set-up, the tests and the four leaf configurations the rest). `signoff/dac_array.toml`, `signoff/pix_mirror.toml`, `signoff/pulser.toml`, `signoff/pix_select.toml` and `signoff/holsi.toml` each ended in SIGNOFF PASS: every binding row was met at every corner, the stretch row noise was missed (it gates nothing), and all eight planted faults were caught (pedestal_steered_to_dump by row bit_weight of the array's configuration, mirror_output_twins_on_inputs and pulser_fe_switch_on_dump_gate by the leaves' ratio rows, select_latch_reset_on_vddp by the select stage's row levels, mirror_source_on_periphery_ground by row lsb_last_vs_first, gain_stack_always_on by row gain_bit, select_holdoff_on_address_only and trigger_during_column_shift by row logic_bench).

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt, injected full scale at trim 16 (uA) | 24.225 to 26.775, tt | 25.772 | | |
| function, worst code error against the endpoint line, 10 codes (LSB) | at most 1 | 0.183 | 0.165 | 0.149 |
| gain_bit, low over high gain | 0.49 to 0.51 | 0.5013 | 0.5011 | 0.5011 |
| fs_trimmed, after the tester's trim (uA) | 24.99 to 26.01 | 25.534 | 25.434 | 25.634 |
| dnl, 5 samples (LSB) | at most 0.5 | 0.026 to 0.111 | 0.030 to 0.120 | 0.023 to 0.102 |
| dnl_stretch, same figure | at most 0.25 | met | met | met |
| inl, 5 samples (LSB) | at most 1 | 0.061 to 0.397 | 0.081 to 0.502 | 0.068 to 0.369 |
| pixel_inl, the pixel alone, 30 samples (LSB) | at most 1 (our own row) | 0.030 to 0.359 | 0.016 to 0.457 | 0.016 to 0.372 |
| lsb_last_vs_first (%) | -1 to 1 | -0.013 | -0.016 | -0.012 |
| ripple_shift (%) | -0.5 to 0.5 | 0.0030 | 0.0022 | 0.0042 |
| settle, worse INJ edge at full scale (ns) | at most 100 | 8.0 | 9.3 | 7.3 |
| power, the whole macro with the routed controller (mW) | at most 1.6, tt | 1.016 | | |
| loop_pm, worst of the conditions stepped (deg) | at least 60 | 71.8 | 73.2 | 70.2 |
| startup, worse of trim 0 and 16 (us) | at most 10 | 2.76 | 2.80 | 2.76 |
| model_inl, model's largest INL less the transistors', 3 samples (LSB) | -0.2 to 0.2 | 0.0002 to 0.0031 | -0.0034 to 0.0015 | 0.0000 to 0.0026 |
| deselect_charge, into a deselected front end over 100 us (fC) | -2 to 2 (our own row) | 0.364 | 0.327 | 0.477 |
| chain_errors, SEL levels off a shifted pattern, 64 stages (our own row) | 0 | 0 | 0 | 0 |
| chain_powerup, SELs above VDD/2 from power-up to the first strobe (our own row) | 0 | 0 | 0 | 0 |
| walk_selection, SEL levels off the selection, 64 pixels (our own row) | 0 | 0 | 0 | 0 |
| walk_unselected_charge, into an unselected complete pixel over a code-8 pulse (fC) | -2 to 2 (our own row) | -0.046 | -0.039 | 0.031 |
| noise at 1 MHz, estimate from .noise, stretch, missed (pA/rtHz) | at most 5 | 7.56 | 7.80 | 7.36 |

| row (no corner: Icarus and the stock flow) | limit | figure |
|---|---|---|
| logic_bench, failures of the self-checking bench | 0 | 0 in 88,351 cycles |
| logic_reset, unknown outputs after reset | 0 | 0 in 2,082 checks |
| flow_routed, route violations | 0 | 0 |
| slack_setup, worst of the slow and fast corners with a 5 % derate (ns) | at least 0 | 8.255 |
| slack_hold, the same (ns) | at least 0 | 0.090 |

The leaves' own rows: the mirror's ratio error at codes 1, 16 and 255 at most 1.18 % (limit 1.5 %), the pulser pair's ratio 2.84 % (limit 3.5 %) and the select stage's wrong levels 0 at every corner, drawn areas 746.1, 670.7 and 45.4 um2.

## Other figures of the same run

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| idle leakage from the column, last pixel selected, full scale (nA) | 0.25 | 0.22 | 2.30 | column |
| VDS less VDSAT of a bit-7 cascode M2 at code 255 (V) | 0.146 | 0.100 | 0.183 | column |
| drop across a bit-7 steering switch M3 at code 255 (mV) | 10.7 | 24.6 | 6.5 | column |
| VSD less VDSAT of MC at code 255 (V) | 0.391 | 0.333 | 0.432 | column |
| VDS less V* of the last pixel's output cascode at code 255 (V) | 0.509 | 0.317 | 0.722 | column |
| settling of the code-8 step, rising and falling edge (ns) | 74.9, 255.5 | 85.3, 7.9 | 25.4, 10.7 | step |
| pulse charge against I x T at codes 0, 8 and 255 (%) | -3.46, -0.10, 0.08 | -4.75, -0.08, 0.08 | -2.34, -0.13, 0.07 | whole |
| the same in low gain at code 255 (%) | 0.22 | 0.27 | 0.17 | whole |
| full scale at trim 0 after start-up (uA) | 21.68 | 21.59 | 21.77 | startup |
| charge into the deselected front end over a later 1 us pulse (fC) | 0.0052 | 0.0046 | 0.0069 | pixel_deselect_tb |
| worst hold margin between neighbouring select stages (ns) | 0.43 | 0.69 | 0.31 | chain_short |
| off current into FE while INJ is low, the last pixel selected, at codes 0, 8 and 255 in high gain (nA) | -0.06, -0.00, -0.02 | -0.07, -0.02, -0.08 | 5.38, 7.89, 18.79 | whole |
| the same at code 255 in low gain (nA) | 0.20 | 0.13 | 14.74 | whole |
| net charge into FE over 120 ns from the selection at SUPD, code 0, high gain, counted above the off current 0.12 to 0.3 us after it (fC) | -0.27 | -0.29 | 0.15 | whole |
| off current 0.12 to 0.3 us and 2.0 to 2.3 us after the selection (nA) | -0.02, 0.05 | 0.04, 0.04 | 6.70, 5.48 | whole |

The off current is `whole`'s `idle` reading of each slot (the front-end current over 0.9 to 1.2 us of the slot, INJ low). The selection's figures were read from the saved front-end current (`whole_pulses.txt`) from 5 ns before its first excursion past 100 nA, with the trapezoid rule. Over the same 120 ns at ff_hot the front end takes 0.30 fC counted above the later level (5.48 nA) and 0.98 fC counted from zero. At tt and ss_cold the off current stays within the supply noise's 0.2 nA, and the three ways of counting agree within 0.01 fC.

Against the previous clean-clone run (of the commit "Chain and column walk decks write the waveforms of the datasheet's two new plots", 70 min with other runs beside it), only row power and the controller's slack moved, every other figure above being equal to its printed digits. Row power counts the whole macro now: 0.777 mW from VDD alone before, 1.016 mW with IBIAS and the routed controller. The gated controller moved the setup slack from 7.240 to 8.255 ns and the hold slack from 0.087 to 0.090 ns. `whole` and `column_walk_short` co-simulate the gated RTL and gave the same figures.

## Runs outside the sign-off run

### Power of the whole macro

`signoff sim signoff/holsi.toml power --corner tt`, the DAC array and the pixel extracted, the controller routed by `flow/run.sh` inside the bench's post script (`flow/power.py`) and read by OpenSTA at `sky130_fd_sc_hd__tt_025C_1v80` with its SPEF and the activity of a gate-level Icarus run of `6_final.v` over 20 us (20 pulses of 0.5 us, one a microsecond, CODE 255, high gain, the last pixel; and the same window with no trigger).

| tree | analog blocks (mW) | controller injecting (mW) | controller idle (mW) | row power (mW) |
|---|---|---|---|---|
| commit "Power row: the whole macro, ...", every flop on CLK | 0.784 | 1.51 | 1.50 | 2.294, missed |
| commit "Controller: register groups on kit clock gates, ...", report_power at 3 digits | 0.784 | 0.231 | 0.192 | 1.015 |
| the same routed netlist, `flow/power.py --flow` by hand at 5 digits | 0.784 | 0.2312 | 0.1924 | 1.0156 |

The analog share is 0.7774 mW from VDD (with the pixels' VDDP) and 0.0070 mW into IBIAS. OpenSTA's own estimate without the simulated activity, CLK at 50 MHz and every other input at zero activity, gives 1.50 mW for the first controller and 0.462 mW for the gated one, because it takes a 0.5 probability for every gate's enable. The gated controller as routed has 325 flops, of which 19 are on CLK, 8 dlclkp_1, 254 hold delay cells (339 before) and 65 clock buffers. Its flow gave 0 route violations, 8.25 ns of setup and 0.090 ns of hold slack (slow and fast corners, 5 % derate).

The logic bench was also run by hand on the gated controller's routed netlist with the kit's functional models (its two hold-off counts typed in, because a netlist keeps no parameters): 0 failures in 88,351 cycles with a 0.1 ns unit delay. With a 1 ns unit delay the bench reports 3 failures, and the ungated netlist reports the same 3, because those checks sample 1 ns after RST_N falls, exactly when a 1 ns flop output moves. The reset test gave 0 unknown outputs in 2,082 checks on the same netlist. These runs are not in CI. The sign-off run above gave the same power figures at 5 digits (analog 0.7844, controller 0.2312 and 0.1924 idle, row power 1.0156 mW).

### The drawn pixel

The pixel's leaves are drawn by `layout/pixel.py`, and every figure in this part comes from `signoff sim` runs with both leaves and the DAC array as their extractions, unless it says otherwise.

**Leaf sign-off.** `signoff run signoff/pix_mirror.toml` and `signoff run signoff/pulser.toml` on the tree of the commit "Idle pixel model follows the drawn select device and its wiring; pixel total counts the select inverter; README and design failures for the drawn pixel" both ended in SIGNOFF PASS (DRC in KLayout and Magic, LVS, extraction, the row and the planted layout fault). The mirror's ratio error at codes 1, 16 and 255 was at most 0.61 % (limit 1.5 %) and the pulser pair's 2.84 % (limit 3.5 %), both at ff_hot. Drawn areas: 746.1 um2 and 670.7 um2. The leaf rows were then made to judge more: the mirror with OUT held at both ends of MID's range (0.55 and 1.32 V, where it had one point at 0.75 V) and the pulser with INJ low as well, its current then read at DUMPP. `signoff run` of both configurations on the commit "Leaf rows judge the mirror at both ends of MID's range and the pulser on both sides of its steering; size reasons for the select device, the units and the bias branch's supply current" ended in SIGNOFF PASS, the mirror at worst 1.18 % (code 1, OUT at 1.32 V, ff_hot) and the pulser at 2.84 % either way (code 1, ff_hot), with both planted faults caught.

**INL yield of the pixel alone.** `signoff sim signoff/holsi.toml pixel_inl_tb --samples 300` at each corner (seeds 1 to 300), summarised by `tools/inl_yield.py`. These runs were made on the tree of the commit "Merge branch 'pixel-nets': benches and the error model read the pixel through its nets; the output cascode's margin against its own V*", whose drawing had the select device in 20 fingers of W=2; the select device carries the ideal column current of this bench and does not enter the ratio. The figures before the change are from the schematic with the earlier sizes (units W=64 L=0.5 under self-cascodes, pulser pair W=128 L=1), from the table below.

| corner | samples over 1 LSB | worst INL (LSB) | signed peak, mean (LSB) | signed peak, sigma (LSB) | full-scale sigma (%) | before: over 1 LSB, worst, full-scale sigma |
|---|---|---|---|---|---|---|
| tt | 0 of 300 | 0.52 | +0.097 | 0.163 | 2.47 | 0, 0.66 LSB, 1.74 % |
| ss_cold | 0 of 300 | 0.67 | +0.110 | 0.209 | 2.80 | 0, 0.87 LSB, 1.96 % |
| ff_hot | 0 of 300 | 0.44 | +0.076 | 0.145 | 2.17 | 0, 0.55 LSB, 1.53 % |

The count holds with less matched gate because the bow fell: the pixel alone on nominal devices (`pixel_inl_tb` with mismatch off) gives 0.104, 0.114 and 0.083 LSB (tt, ss_cold, ff_hot) against 0.169, 0.217 and 0.128 LSB on the schematic before. The full-scale sigma rose by somewhat more than the square root of the area ratio (1.24). gm/Id at 296 uA and tt is about what it was (20.9/V for the mirror and 16.6/V for the pulser pair, against about 21 and 16), so the rest most likely comes from the small cascodes: their mismatch moves B against A, and near 0.1 V of VDS the units still follow their drain (review row G4). In CI the row pixel_inl runs 30 of these samples a corner.

**Output noise at 1 MHz of the pixel alone.** A scratch `.noise` deck of the schematic pixel (not in the repository) gave 6.49, 6.55 and 6.42 pA/rtHz before and 7.18, 7.41 and 6.97 pA/rtHz after (tt, ss_cold, ff_hot). Nearly all of the rise is the flicker noise of the output unit XOB on 21.6 um2 of gate instead of 32 um2. The noise bench of the whole circuit is in the sign-off run.

**Settling after a change.** `retarget` at each corner on the tree of the commit "Pixel INL bench: the output cascode's margin against its own V*" (the drawn pixel as in the sign-off run; the middle pixel of this bench is extracted too). The events are those of "Settling after a change (retarget)" below, whose figures, on the schematic before the change, are given after the slash.

| event | tt (us) | ss_cold (us) | ff_hot (us) |
|---|---|---|---|
| 8, select first to last, code 1, high gain | 0.85 / 1.68 | 0.85 / 1.77 | 0.96 / 1.69 |
| 10, select last to first, code 0, high gain | 1.29 / 2.59 | 1.31 / 2.75 | 1.37 / 2.55 |
| 12, select first to last, code 0, low gain | 2.31 / 4.24 | 2.39 / 4.54 | 2.31 / 4.06 |
| 14, select last to first, code 1, low gain | 1.36 / 2.69 | 1.37 / 2.84 | 1.49 / 2.67 |
| 16, select a pixel never selected before, code 0, low gain | 4.83 / 6.91 | 5.52 / 7.12 | 3.82 / 5.47 |
| 17, un-kill after a 2.5 us kill | 1.09 / 0.52 | 1.01 / 0.93 | 1.24 / 1.23 |
| 18, un-kill after a 20 us kill | 9.33 / 8.81 | 8.61 / 8.20 | 9.90 / 9.46 |
| worst after CODE, GAIN or TRIM | 2.02 / 2.15 | 1.91 / 2.05 | 2.12 / 2.30 |

The selections settle about twice as fast, because IN now carries the units' 238 um2 of gate alone, where the self-cascode's upper devices added 246 um2 and the units 352 um2 before. The un-kill after a long kill, which waits for the OTA to slew back, sets the select hold-off as before: 9.90 us at ff_hot against HOLD_SELECT = 11.84 us, and 2.12 us against HOLD_CONFIG = 2.88 us.

**Error model records for the new sizes.** `make -j3 model-parameters` then `make model-records` (64 pixels, 1,000 samples, seed 1) on the tree of the same merge commit, with the pixel's leaves extracted in the nominal runs. Every figure here comes from the model.

| record | tt | ss_cold | ff_hot | limit or budget |
|---|---|---|---|---|
| untrimmed pixel-to-pixel sigma, mean over 1,000 columns (%) | 2.352 | 2.667 | 2.065 | budget 1.1, missed |
| the same, 95th percentile (%) | 2.685 | 3.049 | 2.359 | |
| worst pixel after its own reading at DUMPP (%) | 0.000 | 1.645 | 1.545 | 2 |
| columns with every pixel within 2 % (%) | 100.0 | 100.0 | 100.0 | |
| INL, worst of 1,000 samples (LSB) | 0.540 | 0.692 | 0.422 | row inl, 1 |
| DNL, worst of 1,000 samples (LSB) | 0.257 | 0.279 | 0.235 | row dnl, 0.5 |
| production trim: trims refused as out of range | 9 | 9 | 10 | |
| fs_trimmed yield (%) | 99.1 | 99.1 | 99.0 | |

The model's sigma sits 4 to 5 % below the 300 transistor samples above (2.47, 2.80 and 2.17 %); the model draws the thresholds of the matched devices only, not those of the cascodes. Scaled by that ratio, the worst pixel after its reading would be about 1.73 % at ss_cold, still within 2 %. That figure is mostly the drift of each pixel's offset from the reading at 27 C to the corner. More trims are refused than before (2 of 1,000 at each corner) because the trimmed last pixel's own mismatch now adds more to the IBIAS spread that the 32 trim codes must cover.


### The column of 64 with its select chain

Every pixel holds its select stage (`pix_select`, drawn as placed kit cells), and the controller drives the chain on SCLK, SDATA, SUPD and SRST_N. Unless a figure says otherwise, it comes from `signoff sim` with the DAC array, the pixel's leaves and the select stage as their extractions, on the tree of the commit "Column walk: the co-simulated controller selects the first, middle and last pixel, kills and un-kills the last, with each complete pixel's charge over every pulse; short version, rows and make targets" or its successor "Chain bench: margins, skew and edges as trig-targ differences, since meas keeps absolute times to 7 digits".

**Select stage alone.** `signoff run signoff/pix_select.toml` ended in SIGNOFF PASS (DRC in KLayout and Magic, LVS of 44 devices and 8 ports, extraction with 21 fF of wiring, row levels at 0 wrong levels at every corner, the latch reset strapped to VDDP caught with 2 wrong levels at every corner). Drawn area 45.4 um2 (14.18 x 3.20 um). The stage's delays with the pixel's 60 fF of SEL load are in the datasheet's "Select chain".

**Chain of 64 stages** (all 64 select stages as their extraction, whose kit cells come from the kit's netlists, on the column's RC lines, SCLK from a clkbuf_16 at the foot, from a 1 us VDD ramp with SRST_N low). The full version (`make chain`: an alternating pattern and two one-hot patterns) ran at the three corners on the tree named above; the short version (the alternating pattern only) gave the same figures within a few ps in the clean-clone CI run.

| figure (full version) | tt | ss_cold | ff_hot |
|---|---|---|---|
| SEL levels off the pattern | 0 | 0 | 0 |
| SELs above VDD/2 from power-up to the first strobe (largest SEL, V) | 0 (0.019) | 0 (0.017) | 0 (0.022) |
| worst hold margin between neighbours, D's change after SCLK at the next stage (ns) | 0.428 | 0.690 | 0.315 |
| worst setup, D's change before the next SCLK rise (ns) | 39.49 | 39.22 | 39.63 |
| SCLK skew between neighbouring stages (ps) | 1.71 | 1.75 | 1.80 |
| SCLK delay from the foot to pixel 64 (ps) | 62.6 | 56.0 | 56.5 |
| SCLK and SUPD rise time at pixel 64 (ns) | 0.72, 0.84 | 0.99, 1.14 | 0.64, 0.74 |

The margins are the measured times between D's change and the clock edge at the pins, with the flip-flop's own setup and hold not taken off. Against the kit's Liberty hold of dfxtp_1 at these edge rates (about 0.1 ns in ss_n40C_1v60, at most 0.064 ns at tt and about 0.04 ns at ff) at least 0.27 ns of hold margin is left at every corner, and the setup side has the whole 40 ns period less the clock-to-Q. CPU a corner: 1,154 to 1,320 s for the full chain, 293 to 420 s for the short one, 1,803 to 1,885 s for the full walk and 416 to 463 s for the short one (user time, two runs at a time beside a CI run).

**Column walk** (`make column-walk` at the three corners, the controller's RTL co-simulated, complete pixels first, middle and last with their front ends, the others with their select stages as logic). The controller selects pixel 0, 31 and 63 in turn, each with one 0.6 us pulse at code 8 in high gain, then kills pixel 63 and triggers, then un-kills it and triggers. Charge into each front end over each pulse, tt, ss_cold and ff_hot:

| pulse | first pixel (fC) | middle pixel (fC) | last pixel (fC) |
|---|---|---|---|
| pixel 0 selected | 544.84, 541.45, 537.49 | 0.131, 0.013, 0.048 | 0.131, 0.013, 0.048 |
| pixel 31 selected | 0.055, 0.057, 0.075 | 544.64, 541.23, 537.56 | 0.055, 0.057, 0.075 |
| pixel 63 selected | -0.0003, -0.0003, -0.0006 | -0.0005, -0.0005, -0.0010 | 544.80, 541.12, 537.80 |
| pixel 63 killed | 0.00003, -0.00009, -0.00006 | 0.00004, -0.00009, -0.00006 | 0.00004, -0.00009, -0.00006 |
| pixel 63 un-killed | -0.0002, -0.0002, -0.0005 | -0.0003, -0.0004, -0.0008 | 544.84, 541.09, 537.80 |

No SEL was off the selection at any time (wrong_selections 0), no idle pixel's SEL rose, and every SEL stayed below 0.14 V from power-up to the first strobe. The short version in CI selects only pixel 63 from power-up; in the clean-clone CI run its pulse put 544.64, 541.04 and 537.72 fC into the last pixel and at most 0.046, 0.039 and 0.031 fC into the first and middle ones (tt, ss_cold, ff_hot), with no SEL off the selection.

**Coupling of the column lines to COL.** `whole` at tt, once as committed and once from a scratch copy of `tools/gen_bench_env.py` with every line's coupling to COL set to zero (commit "Column environment: the chain's logic stages run from SDATA at the foot, each complete pixel's transistor stage taps it; whole takes its pixel's SEL from the select chain that the controller shifts and strobes"): the code-0 pulse carried 59.084 fC with the coupling and 59.018 fC without (+0.11 %), the code-8 pulse 545.892 and 545.893 fC. Beside that, the prelude shows what selecting a pixel puts into its front end while INJ is low: a bipolar spike at SUPD with a peak of 683, 221 and 1,157 nA and a net charge of -0.29, -0.29 and +0.16 fC over 0.15 us (tt, ss_cold, ff_hot, read from `whole_pulses.txt` of the clean-clone CI run below; not a printed figure).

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

### Row inl margin of the pixel (pixel_inl_tb), earlier pixel sizes

The pixel alone on an ideal column current, 300 mismatch samples, `signoff sim` runs with 3 cores (a design exploration; its draws are not those of `linearity`).

| pulser pair | corner | samples over 1 LSB | worst INL (LSB) | sigma of the full scale (%) | CPU (min) |
|---|---|---|---|---|---|
| W=64 L=2 | ss_cold | 4 (1.47, 1.09, 1.06, 1.01) | 1.47 | 1.71 | 23.0 |
| W=128 L=1 | ss_cold | 0 | 0.87 | 1.95 | 37.8 |
| W=128 L=1 | tt | 0 | 0.66 | 1.74 | 26.9 |
| W=128 L=1 | ff_hot | 0 | 0.55 | 1.52 | 17.0 |

### Ground drop against a voltage-mode column (ground_drop)

`make ground-drop` (`signoff sim` at the three corners) on the tree of the commit "Pixel INL bench: the output cascode's margin against its own V*", with the drawn pixel extracted (before it, on the schematic with the earlier sizes, the last pixel's error at 51 mV was -0.106, -0.134 and -0.085 %). The front-end sinks on the column ground line are scaled so that the last pixel's ground rises from about 2 to 50 mV at full scale. The comparison circuit, which is not part of the macro, sends the mirror's gate voltage up the column from a diode on the periphery's ground instead of the current.

| ground drop at the last pixel (mV, tt) | HOLSI, LSB error of the last pixel (%) tt / ss_cold / ff_hot | gate voltage up the column (%) tt / ss_cold / ff_hot |
|---|---|---|
| 2.5 | -0.003 / -0.004 / -0.003 | -5.0 / -5.5 / -4.2 |
| 10.6 | -0.013 / -0.016 / -0.012 | -19.7 / -21.4 / -16.6 |
| 18.7 | -0.023 / -0.028 / -0.021 | -32.3 / -34.9 / -27.5 |
| 26.9 | -0.034 / -0.040 / -0.029 | -43.0 / -46.2 / -37.0 |
| 35.0 | -0.044 / -0.052 / -0.038 | -52.1 / -55.7 / -45.4 |
| 43.1 | -0.054 / -0.065 / -0.047 | -59.9 / -63.6 / -52.7 |
| 51.3 | -0.065 / -0.078 / -0.056 | -66.4 / -70.2 / -59.1 |

Current-mode distribution holds the last pixel's LSB within 0.15 % at 50 mV of drop, where a gate voltage sent up the column loses 59 to 70 % of its current.

### Error model records, earlier pixel sizes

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
