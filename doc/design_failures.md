# Design failures

Each entry is a failure met while the first cut was built, with its cause and the fix that went in. Block decks are under `benches/blocks/`, whole-circuit benches under `benches/`.

## Reference and DAC array

- **Multi-finger devices did not match repeated units.** An nfet W=10 nf=10 gave +15 % against ten W=1 devices, and a pfet W=200 nf=40 gave -2.4 % (tt) and -4.6 % (ss_cold) against forty units. The kit's threshold corrections depend on the instance width. Every ratio that matters is now built from repeated single-finger instances.
- **nfet W=6 nf=6 L=2 stopped ngspice** with "Pclm is not positive". No `nf` is used on those devices.
- **Five W=1 L=2 units in series gave 0.18 uA instead of 0.2 uA** because of body effect. The bottom device of the half-step leg is doubled (0.201 to 0.205 uA).
- **Full scale was -6 % at ff_hot.** The 40 idle master stacks leaked 30 nA per device through L=0.15 steering switches. M3 and M4 went to L=0.35.
- **VBPC took over 10 us to come down at start-up** from a 1 uA diode, VBP collapsed and the column overshot to 390 uA. VBPC now comes from a 10 uA diode, and a transistor kick circuit pulls VBP and VBPC down until the master conducts.
- **`alterparam` with `reset` took about 50 s a point** on the array deck. The stimulus sources are changed with `alter` instead.
- **`reset` restores the header's `.temp`**, so block decks set the temperature again after each reset.

## Output regulation

- **MC at W=100 L=0.5 had a VDSAT of 0.2 V** at ss_cold and 296 uA. It went to W=200.
- **The loop was designed for 1 pF on X, but the array puts 5.1 to 5.7 pF there** (mostly the steering pairs and the node between M2 and M3). At 3 pF of Miller capacitance the `loop` bench gave 60.7 deg at tt (low gain, trim 0, code 0). The Miller capacitor went to 5 pF, which gave 70.3 deg at tt.
- **Newton did not converge on the regulation loop** with the OTA's multi-finger devices (every DC point of the `linearity` bench fell back to gmin stepping, about 10 s a point). All devices of our own blocks are now single-finger (nf=1) with the same total width.
- **DUMP on MC's gate rose to within 0.15 V of VDD at code 0.** MD carried 255 dumped units while MC carried one, so the dump-side units sat in triode and DC points failed to converge. MD now has its own gate, driven by a second copy of the OTA that holds DUMP at VXREF.
- **HSPICE compatibility mode stalled Newton on the loop.** With `ngbehavior=hsa` a small deck of the OTA and cascode took 12,052 iterations over a 52-point sweep; without it, 126, with equal device currents. The configuration sets `ngbehavior=a` through its `[spice] init` key.
- **The wire load estimated for X was half the drawn one** (0.65 pF against 1.34 pF extracted, mostly coupling to DUMP and VBP). The loop's worst margin at tt fell from 77.6 to 71.8 deg and the settling after code 255 to 1 from 1.07 to 2.17 us. No change was needed for the rows.

## Pixel

- **An all-lvt NMOS self-cascode left the lower device in triode.** The output moved 5 to 10 % over the OUT range. The lower devices are now standard VT under lvt upper devices (W=64 L=1).
- **An lvt PMOS pass device in the switch-gate drive leaked VDDP into the pulser's input** and the output at 0.42 uA collapsed to 4 pA at ff_hot. Only an lvt NMOS pass device is used, with hvt pull-ups.
- **A select device of W=10 to 20 dropped 0.16 to 1.2 V** at ss_cold and 296 uA. It is W=40 (57 mV).
- **A W=32 L=1 pulser mirror moved the gain by up to 1 % between 10 and 25.6 uA** under mismatch. It is W=64 L=2, which halved the spread and slowed the rising edge from 5.8 to 13 ns.
- **The first front-end load left its cascode in triode.** It got a larger lvt diode load and a new bias chain.
- **A 1 uA tail decaying over 200 ns appeared in the step deck** with trapezoidal integration. All benches run with Gear integration.
- **Short pulses lost charge at low codes.** With the off switch's gate parked on VDDP, each INJ edge put about 16 fC into the pulser's input, which the mirror took back from the pulse: -6 % at codes 0 to 2 and -3 % at code 8. The off gate is now parked on A, so the two gates trade places between A and IN. The cost is an off switch near VSG = 0, which leaks about 1.8 nA on the ff process at 85 C (3.5 % of the low-gain code-0 current).
- **The pixel's INL bow reached 1.31 to 1.68 LSB** in one mismatch sample at every corner once the array was extracted (the extraction changed every sample's draws). The array was right (255.6 uA at code 255); the pixel's output unit sat 2.7 mV above its input units in VT, and XP3 1.4 mV above XP1. A VT offset changes the mirror's ratio by about dVT/(n UT) at low codes, where the units are in weak inversion, and by dVT gm/I at full scale, so the ratio drifts along the codes. In `pixel_inl_tb` (the pixel alone on an ideal column current, 40 seeds) the bow moved by 0.46 LSB/mV of the nfet offset and 0.41 LSB/mV of the pfet offset at ss_cold.
- **Stronger inversion in the pixel mirror made the bow worse.** At W/L 8 the bow rose to 0.52 LSB/mV at ss_cold, and IN rose until the select device let COL reach 0.99 V at 296 uA (2.14 V at W/L 4). Upper devices at L=0.15 or 0.25 left the lower devices in triode, because the lvt VT rises at short L.
- **The mirror's units went to W=64 L=0.5** (W/L 128, twice the gate area). They stay near weak inversion up to full scale, so the ratio moves less between low codes and full scale. In `pixel_inl_tb` the worst |INL| over 40 seeds fell from 1.15 to 0.94 LSB at ss_cold with the untrimmed full-scale sigma unchanged (1.64 to 1.70 %). The costs are 176 um2 more gate and an output that moves 1.64 % instead of 0.86 % over 0.4 to 1.3 V. Units at W=45 L=0.35 with the pulser pair at W=128 L=1 would have cut the worst INL to 0.64 LSB at the old total gate area, but they raised the untrimmed sigma to 2.5 % and the pixel's noise by 20 %, so they were not taken.

- **A deselected pixel kept injecting while INJ was high.** Its pulser's input was left charged, and the current decayed over microseconds into its own front end (246 nA 0.2 us after a deselection at full scale, `retarget` at tt, 179 to 196 fC over 100 us in `pixel_deselect_tb`). Each pulser now gates INJ with its own SEL (nand2 and a21oi kit cells), and a deselected pulser pulls its FE switch's gate to VDDP. The bench reads 0.15 to 0.27 fC, nearly all of it junction leakage.
- **The first gated pulser cut FE before DUMPP on a deselection during a pulse.** The pull-up to VDDP was gated by SEL alone, so the FE switch opened while the DUMPP switch was still off, B rose by 43 mV at tt and the pull-up fought XNF for about 1 ns. A second minimum pfet gated by ONF sits in series, so GF leaves IN 1.0 ns after GD has reached it.
- **The pulser pair at W=64 L=2 let 4 of 300 samples of the pixel alone exceed 1 LSB of INL** at ss_cold (worst 1.47 LSB) once the gate changed the draws. At W=128 L=1, the same gate area, none of 300 exceeds it at any corner (worst 0.87 LSB at ss_cold), for an untrimmed full-scale sigma of 1.95 % against 1.71 %.

- **The output noise stayed near 6.8 pA/rtHz.** The pixel alone gives 6.3 pA/rtHz at 1 MHz, and most of it comes from the output unit XOB (3.3 pA thermal, 4.1 pA flicker). The pulser pair at L=4 took it to 6.1 pA but lowered MID by 77 mV. A 5 kohm source resistor under each mirror unit took it to 3.6 pA but made the INL bow about three times as sensitive to a VT offset (0.44 against 0.16 LSB for 1 mV on XOB). Units at W=128 L=1 took it to 5.1 pA for 700 um2 more gate. None went in.

## Pixel layout

- **The self-cascode could not be drawn in 750 um2.** Its upper devices needed W/L 183 to leave the lower units 40 mV of headroom, 246 um2 of gate that matched nothing. The cascodes now take their gate VC from a small branch fed by the pixel's own current (a fifth-size copy XBN of a unit, a 1:1 PMOS pair and a standard-VT diode XC), so they shrink to W=4 L=0.5 and the units keep about 0.1 V above VDSAT. An XC with a longer channel let A climb past 0.3 V at full scale, so XC is W=0.42 L=0.5.
- **The small cascodes opened an offset between A and B** in one sample of `linearity`, whose worst INL rose from 0.37 to 0.51 LSB at ss_cold (still under 1 LSB). Near 0.1 V the units' current still depends on their drain voltage, so the ratio moved by up to 2.7 % at code 0 against 0.8 % at full scale in that sample. Cascodes at W=8 (+22 um2) gave 0.50 LSB and a doubled XBN 0.51 LSB over 30 samples of `pixel_inl_tb`, so neither went in.
- **The first drawing of the two leaves came to 2,251 um2** (mirror 1,129, pulser 1,086, with the 37 um2 reserved for the select stage). The matched arrays were fair, but the small devices and the drive sat in bands with routing channels that left about half of each leaf empty. The small devices now sit in rows at the array's width with their wires on met2 above them, and the mirror's array went to two rows of 12 um fingers: 1,431 um2. The rest is in `signoff/pending` (row pixel_area).
- **Fingers of the select device narrower than 7 um leaked twelve times more.** Drawn as 20 fingers of W=2 (and also as 8 of W=5), the 62 idle pixels of the column bench leaked 37 to 39 nA at ff_hot instead of 3.2 nA, because the kit's narrow-width bins give such fingers a lower threshold. XSEL is five fingers of W=8 (2.7 nA), which costs 125 um2 of height in the mirror.
- **A ground short drawn onto a layout net named `0` did nothing.** `signoff` renames a layout net labelled `0` or `gnd`, so the mirror's ground fault draws the output unit's source strips onto their own pin, which the patched pixel ties to node 0.
- **The trim bench stopped on an unknown inv_1 once the pulser was drawn.** Its command lists the cells that signoff writes into its netlist, and the kit cells of the drive (inv_1, nand2_1, nor2_1, a21oi_1) had come in only with the pulser's schematic, which the periphery's test-switch inverter also used. The trim benches now list them, as the model bench does.
- **Readings of the pixel's devices by instance name broke on the extraction**, whose devices are renumbered and cut into fingers. Benches and the error model now read nets: a 0 V source at MID, gm/Id from ln I against a gate voltage, margins against V* = 2 Id/gm. V* lies above the kit's VDSAT near weak inversion, so the margins read 31 to 39 mV lower than before for the same circuit.

- **The select stage first took 102.2 um2 for 38.8 um2 of kit cells.** It was wired in channels above and below its cell row, as the pulser's drive is. Its six nets now run on met2 tracks over the row, with one tap between the two cells, and it takes 45.4 um2; the kit cells' own rails and wells set what is left.

## Testbenches

- **The trim benches simulated the schematic array.** `trim`, `trim_range_low` and `trim_range_high` included `spice/dac_array.spice` in their decks and did not list `dac_array` among their cells, so they ran the array without its extracted wire capacitance while the README said that every bench simulates the extraction. They now list it and drop the include; row fs_trimmed stays met at every corner (25.37 to 25.66 uA in the clean-clone CI run of the commit "Design failures, review rows B1 to B5, results of the runs outside CI, datasheet sections").
- **A `.meas` on MC's current failed** because of a sign error. `i(vcol)` is positive for current into the column.
- **Vectors made with `let` vanish after the next `op`**, so the figures came out empty. Figures that span several analyses are carried in string variables.
- **`>` inside `let` is read as a redirection.** The benches use `gt`.
- **`step` read 692 ns and `startup` and `retarget` read the end of their windows.** The seeded supply noise (5 mV sigma, a new level every 5 ns) moves the injected current by about 1 % from step to step, so the current never stays inside a 1 % band. `step` now subtracts a second run with the same noise and INJ high from the start (13 ns at tt), and `startup` and `retarget` average over a sliding 100 ns window (2.70 us and 1.14 us at tt).
- **The linearity DC sweep fell back to gmin stepping at almost every code**, so a run took 20 to 60 min. Reduced decks (the periphery with 16 units, the pixel with an ideal column current) found two causes. The clamp device in each idle pixel sits on at about 1 nV with 0.6 pA through it, and with a regulation loop closed Newton did not even reconverge on an unchanged code until the clamp was folded into the select device's source in `benches/lib/pixel_idle.spice` (the clamp drops 1 nV, so nothing that the column sees changes). The second cause remains: with the bit drivers as kit cells and either regulation loop closed, a step of one code from a converged point did not converge in 1,000 Newton iterations. With both loops held open, or with the drivers replaced by ideal sources in a test deck, the same steps converged at every code without a fallback. reltol, vntol, abstol, gmin, KLU and rshunt down to 1 Gohm did not help (rshunt at 1 Mohm did, at an accuracy no bench can accept). The `linearity` bench now counts the code up in a transient, one code every 20 us, and reads each code at the end of its slot. At code 127 this reads 0.19 pA from the DC point of the same netlist, and 40 us slots move no code from 1 to 255 by more than 1.7 pA (both at tt, mismatch sample 1).
- **The first transient linearity run read code 0 about 25 % low** at every corner, which made the DNL 0.3 LSB everywhere. The samples were taken 10 ns before each slot ended, with the transient's output starting there too. ngspice stores no point before the output start, so linearize extrapolated code 0 backwards from two points that straddle the first edge. The bench now reads each code at the time point where the next edge starts, which ngspice always computes.
- **The dump regulator had no DC path at code 255.** With every unit steered to X, MD carried leakage alone and the dump loop sat against its rail. A keep-alive unit stack in the periphery is steered to DUMP for good, so MD carries one unit current at every code.
- **The fault patch stopped applying** after the pixel mirror went to single-finger devices, which made the first CI run end in SIGNOFF FAIL. The patch was remade against the current netlist.
- **Every probe into the array broke once it was extracted.** The extraction renumbers devices and joins hierarchical names with underscores, so `@m.xperiphery.xarray.xu7_0.xm2[vdsat]` and `v(xperiphery.xarray.xu7_0.src)` voided the runs. The layout labels the bit-7 unit's inner nodes (`xu7_0_src`, `xu7_0_cas`), and the cascode's VDSAT is read on the keep-alive unit, the same stack at the same current and bias.
- **The linearity transient read code 0 about 0.5 nA high**, because its first saved point fell inside the first bit edge. The output now starts at t = 0.
- **The first 14-event retarget run was lost to `sum()`**, which ngspice does not have. The bench uses `mean()`.
- **Three `signoff sim` runs of one bench at once emptied each other's folder.** Parallel runs of one bench take their own `--out`.
- **`step` and `ripple` could pass with an alter that did nothing.** Their second runs now come from `alter` on a PWL or pulse source, and a no-op alter would give a zero response (a settled step, no ripple shift). `ripple` now reads the ripple's swing on VDD and fails the row below 45 mV, and `step` checks that the second run's current is high before each rising edge and otherwise reports the whole window. A hand run with a no-op alter read 99.9998 % and 701.7 ns, and the normal runs at tt read the same figures as before (0.0015 %, 6.1 ns).
- **The linearity DC sweep still fails at a converged point.** A 0.1 mV step on GAIN with both loops held open did not reconverge in 200 Newton iterations. The selected pixel's pulser is enough to cause it, through two separate parts: the dump switch XSD on the leakage-held DUMPP line, and the switch-gate network with its logic. reltol, vntol, abstol, gmin, rshunt and bypass did not help. The bench stays a transient. Its reltol went from 1e-4 to 1e-3, which took 18 % off the CPU time at ss_cold (259 to 212 s) and moved no code by more than 0.0007 LSB at any corner. Shorter slots, slower edges, trapezoidal integration and bypass gave no usable gain. (A later hand run with `.option bypass=1` did take 19 % off a linearity sample at tt, within 0.003 LSB at every code, but the same option moved `whole`'s gain ratio from 0.5014 to 0.5057 and made `step` fail, so no bench uses it; review row R8.)
- **Every ngspice start spent about 90 s expanding the deck** once the array was extracted (about 2,000 kit devices), and `loop` paid it again at each of its six `alterparam` resets. The configuration had set `ngbehavior=a` after an OTA sweep stalled Newton under HSPICE compatibility; with single-finger devices `ota_tb` now converges in under a second under either mode, while signoff's default `hsa` expands the same deck in about 5 s. The init line is gone, `loop`, `ripple` and `step` change their inputs by `alter` on sources, and `column` and `power` read the same figures to the printed digits (tt).
- **The mismatch draws moved with the compatibility mode.** The expansion order decides which device takes which random number, so every fixed-seed sample is a new draw since the mode changed. With the old pixel mirror, `linearity` at ss_cold now reads INL 0.27 to 0.62 LSB over the five samples, where sample 5 read 1.68 LSB before.
- **The long transients spent three quarters of their time at supply-noise breakpoints.** Each corner of the PWL noise source is a breakpoint, where ngspice restarts the integration with a small step. The same levels in a behavioural source (`pwl(time, ...)`) took `whole` from 14.5 to 3.9 min and `startup` from 14.1 to 3.0 min at tt, with KLU. The figures moved within the noise's own scatter (`whole` code_err 0.183 to 0.179 LSB, `step` 6.3 to 6.1 ns).
- **A 2.5 us kill of the addressed pixel did not show the worst reselection.** It lifted COL by about 0.4 V and left X and the OTA where they were, so the un-kill settled in 1.2 us. After a 20 us kill X and COL reach VDD and the OTA's output reaches ground, and the un-kill takes 8.2 to 9.5 us. `retarget` has both, and the longer one sets the select hold-off.
- **The co-simulated controller stopped the whole bench with a time reversal error.** Icarus cannot go back in time. With d_cosim's default 1 ns output delay, an output that came in the middle of a step made d_cosim shorten the step, and when ngspice then cut that step again it landed behind Icarus. The controller's outputs now leave 6 ns after their clock edge, longer than the bench's 5 ns step limit, so d_cosim schedules every output at once.
- **A failed `.meas` inside a loop would have kept the previous slot's value.** Each measure in `whole`'s slot loop now first sets its value to 1 A (0 s for the INJ edges), so a miss fails every row instead of copying a neighbour.
- **The whole bench's check on the controller's timing did not stop anything.** It measured slot 0's INJ rise and relied on the error of the next line to stop the run, but ngspice goes on after a failed `meas` and a failed `let`. Every slot's INJ edges and the low time between pulses are now checked, from presets that count as misplaced, and a misplaced pulse fails every row of `whole` (review row E3).

- **The whole bench's select chain lost its bit at the first idle pixel.** The idle pixels' stages were XSPICE logic fed from the first pixel's transistor SDO, which changes about 0.5 ns after SCLK. An analog time step that spans both crossings hands the logic stage its clock and its new data at one instant, and it took the new bit, so the last pixel was never selected (whole read 0 uA in every slot). The logic chain now runs on its own from SDATA at the foot, which changes 20 ns away from a clock edge, and each complete pixel's transistor stage takes its SDI from the logic stage below it. The chain through 64 transistor stages is the chain bench's.

## Error model

- **An EKV law for the pixel's mirrors missed the transistors by 0.14 LSB** at tt (two samples, -0.14 and -0.09 LSB) and got the sign of the bow wrong in one of them. The mirror and pulser pair now turn each device's own threshold offset into a ratio through the gm/Id that the deck measures along the codes, with the drain step between input and output, and the nine samples of row model_inl agree within 0.023 LSB. The EKV fit stays only for the noise's gamma.
- **The low-gain slot of the model deck was still settling** by about 1 % of a quarter slot, which read the gain ratio 0.0006 high. Slot 0 is now code 0 in low gain, taken from the operating point.
- **The noise deck of the model broke three ways.** Names in its comments were replaced by the `alter` lines meant for the netlist, its save list dropped the noise vectors, and ngspice would not index a one-point noise result.

## Controller

- **The controller's first chain cut had 2.03 ns of setup slack.** It compared the 64-bit pattern with the column's copy in the same cycle as the trigger's decision. The compare is now registered, which costs one CLK of busy time after an apply, and the slack is back at 7.24 ns.
- **The controller drew 1.51 mW with nothing to do, and the macro 2.3 mW against 1.6 mW.** Every one of its 377 flops was clocked at 50 MHz, so the flops and the 44 clkbuf_16 of the tree switched on every edge while almost no register changed between frames, and row power counted only the analog blocks from the transient. Row power now adds the routed controller from a gate-level run's activity at the tt library. Every register group that changes only on an event takes CLK through a kit clock gate, and the 64-bit image of the pixels' latches became an address and a flag. The controller draws 0.23 mW and the macro 1.02 mW.
- **The first gated flow stopped in hold repair.** The gated registers load each other flop to flop with no enable mux between them, from one gated subtree into another, and each such bit needs a delay cell against the 0.25 ns uncertainty and the derate at the fast corner. The repair reached the default cap of 20 % of the instances in buffers (242) and stopped the flow. The cap is 40 % in `flow/post_cts.tcl`, and the routed controller holds 254 delay cells, against 339 before the gates.
