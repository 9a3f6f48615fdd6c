HOLSI design review
===================

The plan was reviewed before any circuit existed (R1 to R9), and a second reading of the plan added two cases (C1 and C2). Findings from building the first cut are entered as D rows, the repairs that the review of the first cut asked for as L rows, the faults that a reading of the changed plan found as A rows, and the faults that a reading of the design as built found after the array was drawn as B rows, findings from building and reviewing the error model, the controller and their benches as E rows, the review of the plan's steps beyond the specification as F rows, findings from drawing the pixel as G rows, findings from building the column's select chain as H rows, and the controller's power as I rows. Each row keeps its failing case, its severity, the fix or the reason for none, and the bench, test or run that covers it. Figures are from the schematic, with the DAC array as its extraction once it was drawn (L rows onwards). A bench run named "tt" is a ``signoff sim`` of that bench at the typical corner; the figures of every corner are in ``doc/results.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A keep-alive source on VBP into X with a sink on VBN follows trim and gain on one side only, so the low-gain ratio falls to 0.484 and low-gain codes 0 to 7 inject nothing.
     - high
     - No sink. One pedestal unit of the array is always steered to X, so the offset scales with trim and gain.
     - ``whole`` (gain_bit, 0.501 at tt), ``linearity`` (code-0 current), ``loop`` at low gain, code 0, trim 0
   * - R2
     - A sink hung on COL is starved at low codes and bends the transfer by about 1.6 LSB at ff_hot.
     - high
     - Nothing hangs on COL.
     - ``linearity`` and ``whole`` at ff_hot (code 0 reads 0.099 to 0.105 uA, INL at most 0.58 LSB)
   * - R3
     - An uncascoded polarity mirror moves the trimmed current by -1.4 to -2.8 % at ss_cold and +1.5 to +3 % at ff_hot.
     - high
     - The pulser's mirror is cascoded by its own switch pair, with a matched series device in the diode leg. The pixel's output moved 0.15 to 0.17 % between VDDP 1.7 and 1.9 V in the pixel block deck.
     - ``trim`` at ss_cold and ff_hot, ``ripple``
   * - R4
     - At ss_cold the bottom of the stack needs more than X = 1.0 V leaves, so MC enters triode.
     - high
     - X = VDD - 0.6 V from a replica stack, column line in m3 2 um wide, MC in its own well, pixel input at 0.79 V at ss_cold and 296 uA.
     - ``column`` prints the margins of a bit-7 cascode (M2), MC and the pixel's output cascode, and the drop of a bit-7 switch (M3), at code 255 on the last pixel. At tt: 0.146 V, 0.318 V, 0.383 V and 10.7 mV; at ss_cold: 0.100 V, 0.252 V, 0.228 V and 24.7 mV. ``linearity`` prints the same figures for each mismatch sample.
   * - R5
     - lvt select switches of 62 idle pixels leak 1.2 to 3 uA at ff_hot.
     - medium
     - Standard-VT select device (W=40 L=0.15).
     - ``column`` prints the idle leakage with the last pixel selected (0.10 nA at tt, 2.9 nA at ff_hot) and the column current with no pixel selected; ``trim`` at ff_hot
   * - R6
     - VBP carries 46 to 107 pF and a 10 uA master needs 6 to 15 us at ss_cold.
     - medium
     - Master at four times the unit scale (40 uA into 40 stacks). The array still puts 111 pF on VBP, so a transistor kick circuit in ``refgen`` pulls VBP and VBPC down until the master conducts (VBP within 1 % 2.4 to 2.5 us after the ramp starts, refgen block deck).
     - ``startup`` at trim 0 and 16
   * - R7
     - The trim scales the current, so it reaches -13.4 % and +18.3 %, and a search that clamps at code 0 or 31 prints a code that cannot meet the row.
     - medium
     - The trim refuses a target beyond either end by more than half a step. The untrimmed full scale at 27 C and 1.8 V is -0.7 to -0.8 % on the three process corners (DAC block deck).
     - ``tests/test_trim.py`` (responses needing code -1 and code 32 are rejected), ``trim`` prints its code
   * - R8
     - 64 full pixels make the whole bench 20 to 65 min a corner.
     - high
     - Idle pixels are their select device, VDD noise has 5 ns steps, linearity is one transient that counts the code up (D5, D10), the circuit fault of the column is aimed at the ``column`` bench, and every bench changes its inputs by altering sources. The clean-clone CI run of the commit "Linearity at reltol 1e-3, trim range and retarget at every corner" took 20.1 min wall, against 61.3 min for the commit "Crossings recorded": signoff's default compatibility mode expands the extracted deck in about 5 s instead of 90 s, KLU halves the transient time, the supply noise is a behavioural source, and ``linearity`` runs at reltol 1e-3. With the model bench, the controller's benches and flow, the d_cosim prelude of ``whole``, ``pixel_deselect_tb`` and two more faults, the clean-clone CI run of the commit "Design failures, review rows B1 to B5, results of the runs outside CI, datasheet sections" took 36.8 min wall (spec group 25.2 min, faults group 10.4 min) and 202.6 min of user CPU, over the 30 min aimed at. Where the time goes, from that run's folder times with 8 runs side by side: ``linearity`` 3.4 to 4.0 min a sample (15 runs), ``model`` 3.8 to 4.3 min a sample (9 runs), ``step`` 9.4 to 10.5 min, ``whole`` 5.4 to 5.8 min, ``loop`` 4.0 to 5.1 min, ``ripple`` and ``startup`` 2.7 to 2.9 min, ``flow`` 4.3 min, ``column``, ``trim`` and ``noise`` about 1 min, ``pixel_deselect_tb`` 10 s, ``logic`` and ``reset`` about 1 s each. The spec group is bound by CPU (about 180 min of runs on 8 cores). The faults group is bound by ``gain_stack_always_on``, whose three ``whole`` runs signoff ran two at a time (10.4 min). Alone, ``whole`` at tt takes 280 s of CPU, 108 s of it in the 13.94 us prelude (reset, one frame, HOLD_SELECT), which the controller's own timing sets; a ``linearity`` sample takes 246 s. Two cuts were tried on copies of the CI run folders and dropped: ``.option bypass=1`` took ``linearity`` from 246 to 200 s with every code within 0.003 LSB, but moved ``whole``'s gain ratio from 0.5014 to 0.5057 and its code error from 0.21 to 0.47 LSB for no gain in time, and made ``step`` at ss_cold report its whole window (707 ns), so it is trusted nowhere; a 1 ns step limit in ``step`` (against 0.5 ns) took 40 % off its CPU alone at ss_cold (591 to 356 s, about 1.5 min of CI) but moved its settling from 7.3 to 7.7 ns and the code-8 falling edge from 10.5 to 11.1 ns, and was not taken. Drawing the pixel put both leaves' extractions into every bench and added row pixel_inl (30 samples a corner) and the leaves' two configurations; the clean-clone CI run of the commit "Pulse plot from the main job on the drawn pixel" took 44.7 min wall (spec group 31.0 min, faults group 12.3 min). CPU of one run at ss_cold on the drawn pixel (``signoff sim`` one run at a time beside other work, user seconds from ``/usr/bin/time``): ``step`` about 11 min (run folder times), ``whole`` 343 s, ``linearity`` 264 s a sample (5 samples), ``loop`` 252 s, ``model`` 234 s a sample (3 samples), ``ripple`` 188 s, ``startup`` 178 s, ``power`` 93 s (tt only), ``column`` 71 s, ``trim`` 66 s, ``noise`` 45 s, ``pixel_deselect_tb`` 26 s and ``pixel_inl_tb`` 23 s a sample (30 samples): about 73 min at ss_cold, of which the new row takes 11.5 min. Two cuts were tried and neither went in. ``loop`` with 10 points a decade from 10 kHz instead of 20 from 100 Hz moved no margin by more than 0.08 deg but took as long (262 against 252 s), because its time goes into the 24 operating points, each ending in gmin stepping; ``.option noopiter`` took 10 % off it in a hand copy (244 to 221 s, same margins), but it changes how every operating point of every bench starts and was not taken without a run of them all. ``pixel_inl_tb`` spends 21 of its 22 s in gmin stepping at 239 of its 256 DC points in the compatibility mode that ``signoff`` runs (1.0 s without that mode, whose results differ, so the mode stands); ``itl2=200`` and ``rshunt=1e12`` did not help. So the new rows did not fit by a cut, and CI is 6 to 9 min longer than before, against the aim of 30 min and the limit of 120.
     - this table, the CI time of each landing
   * - R9
     - With a unit sigma of 1 %, 15 draws all pass the 0.25 LSB DNL stretch with probability 0.10.
     - medium
     - Unit M1 is W=5 L=12, 0.45 to 0.53 % sigma in a 40-unit fixed-seed Monte Carlo (DAC block deck).
     - ``linearity`` (dnl_stretch met at every corner, worst 0.196 LSB at ss_cold over 5 samples)
   * - C1
     - A tester has no way to read the pixel current that it must trim: it flows only into FE or the pixel's dump node.
     - high
     - The pixels' DUMPP nodes are one column line to a macro pin. With INJ low the tester holds the pin at FE's voltage (0.55 V) and reads the current. ``model/trim.py`` picks its code from that pin, then the bench checks FE at the corner. At tt the pin read 25.44 uA at code 15 and FE 25.44 uA.
     - ``trim``
   * - C2
     - After a code change from 255 to 1, X must be recharged through the slow loop, so an INJ pulse fired at once starts almost empty.
     - high
     - Measured, not yet fixed in logic: ``benches/retarget.sp`` steps CODE, GAIN, TRIM and SEL with INJ held high and prints the worst settling (``make retarget``): 1.14 us at tt (gain high to low), 1.07 us for code 255 to 1. The hold-off rule is written into the pending ``holsi_ctrl`` item; the logic is not built.
     - ``make retarget``; pending item ``holsi_ctrl``
   * - D1
     - The loop was compensated for 1 pF on X, but the array puts 5.1 to 5.7 pF there, and the margin at low gain, trim 0, code 0 fell to 60.7 deg at tt.
     - high
     - Miller capacitor from 3 to 5 pF (70.3 deg at tt, unity gain near 0.22 MHz).
     - ``loop``
   * - D2
     - With MD on MC's gate, 255 dumped units lift DUMP to within 0.15 V of VDD at code 0, the dump-side units leave saturation, and DC points fail to converge.
     - high
     - MD has its own gate, driven by a second OTA that holds DUMP at VXREF.
     - ``linearity`` (DC convergence), ``whole``
   * - D3
     - VXREF lands 0.52 V (ss_cold), 0.60 V (tt) and 0.68 V (ff_hot) below VDD, because it tracks M2's saturation edge; MC and the pixel lose about 80 mV at ff_hot.
     - low
     - None yet; the margins are printed at every corner.
     - ``column`` margins at ff_hot
   * - D4
     - 5 mV (sigma) supply steps every 5 ns move the injected current by about 1 % from step to step, so a plain settling measurement on the noisy supply never settles (692 ns at tt).
     - medium
     - The ``step`` bench judges the rising edge against a second run with the same seeded noise and INJ high from the start (13.0 to 13.6 ns over the corners). ``startup`` and ``retarget`` average the current over a sliding 100 ns window. The supply sensitivity of the pixel current at these frequencies is an open design item.
     - ``step``, ``startup``, ``make retarget``
   * - D5
     - The DC sweep of the whole circuit falls back to gmin stepping at almost every code once the regulation loops are closed, about 4 to 20 s a code, so ``linearity`` could not run in the sign-off run.
     - medium
     - Reduced decks found that a step of one code from a converged point never converges in Newton (1,000 iterations tried) when the bit drivers are kit cells and either regulation loop is closed, and converges at every code without a fallback with the loops open or with ideal drivers in a test deck. No ngspice option helped. The bench now counts the code up in a transient, 20 us a code, and reads each code at the end of its slot (0.19 pA from the DC point at code 127, 1.7 pA at most between 20 and 40 us slots). It runs in the sign-off run with its 5 samples at every corner.
     - ``linearity`` at every corner, 5 samples
   * - D6
     - The clamp device of each of the 62 idle pixels sits on at about 1 nV with 0.6 pA through it. With a regulation loop closed, Newton did not reconverge on an unchanged DC point.
     - low
     - The bench model of an idle pixel ties the select device's source to VSSL directly (``benches/lib/pixel_idle.spice``). The column sees the same leakage (``column`` reads 0.105 nA of idle leakage at tt, as before).
     - ``column``, ``linearity``
   * - D7
     - At code 255 no unit is dumped, so MD carried leakage alone and the dump regulator sat against its rail. DUMP had no DC path at that code.
     - high
     - A keep-alive unit stack in ``spice/periphery.spice`` is steered to DUMP for good. MD carries one unit current at every code. In the ``whole`` deck at tt, run by hand with its bias nodes saved, VGD now sits near 1.0 V at code 255 instead of railing, and DUMP dips to 0.95 V at the step from code 128 to 255 and is back near 1.18 V about 1.5 us later. The dump loop's phase margin at that current is not measured yet (``loop`` breaks the X loop only).
     - ``linearity`` prints DUMP less X at code 255 (``dump_offset_mv``), ``whole``
   * - D8
     - INL is a smooth bow of up to 0.70 LSB at tt and 0.82 LSB at ss_cold (sample 3), against 1 LSB, while the DNL stays under 0.2 LSB. Unit mismatch alone predicts about 0.05 LSB. In a scratch deck (not committed), the pixel alone, fed an ideal column current from 1 to 256 uA, gave 0.34 to 0.58 LSB of the same bow over six mismatch seeds, with its gain error moving alongside (-1.2 to +2.0 %). The likely cause is VT mismatch between matched mirror devices, whose effect on the ratio changes with the current, because the pixel mirrors run in weak inversion at low codes and in strong inversion at full scale. It was not separated device by device.
     - high
     - None yet. With the array extracted the mismatch draws of every sample changed, and sample 5 reads 1.50, 1.68 and 1.31 LSB at tt, ss_cold and ff_hot in the clean-clone CI run (full scale 23.95 uA against 25.6 uA at ss_cold). An operating point of that sample at code 255 put the column at 255.6 uA, so the array is right and the pixel's ratio is 6.3 % low. Its output unit XOB sits 2.9 mV above the mean of its input units XIB0 and XIB1 in VT, and XP3 1.4 mV above XP1. The same miss appears with the pixel of the first cut (1.77 LSB). Row inl stands in ``signoff/pending``. The mirror's matched devices need a ratio that holds from 0.1 to 25.5 uA, which the in-pixel area budget must also allow.
     - ``linearity`` at every corner, 5 samples
   * - D9
     - The estimated wire load of X was 0.65 pF. The extracted array puts 1.34 pF on X (436 fF of it to DUMP, 345 fF to VBP), so the loop slows and a code change from 255 to 1 takes longer to settle.
     - medium
     - None needed for the rows. The worst phase margin at tt fell from 77.6 to 71.8 deg, and the settling after code 255 to 1 rose from 1.07 to 2.17 us at tt, which the controller's hold-off must cover (L4).
     - ``loop``, ``retarget``
   * - D10
     - A true DC sweep of ``linearity`` still cannot converge code to code. Reduced decks (a periphery with 16 units, the last pixel and its load) fall back to gmin stepping at every code change. They converge with the X loop held open (VG fixed), with ideal bit drivers, or with no code change, and the 40 GAIN-switched master stacks turn out to have a path (their nodes sit at VDD through M1 and M2 in triode). The failure comes from the X loop at low column current, where MC is deep in subthreshold, together with the kit bit drivers, whose outputs swing over several limited Newton steps. A later reduced deck, with both loops held open, showed the selected pixel's pulser as a second cause (XSD on the leakage-held DUMPP line, and the switch-gate network). Even a 0.1 mV step on GAIN did not reconverge. ``optran 1 0 0 0 1u 0`` keeps only the first Newton attempt and would make a failed point fatal, which a DC sweep would need.
     - medium
     - The bench stays a transient that counts the code up. Its output now starts at t = 0, because the first saved point fell inside the first bit edge and read code 0 about 0.5 nA high. reltol is 1e-3, which took 18 % off the CPU time and moved no code by more than 0.0007 LSB. A run takes 212 s of CPU at ss_cold (a hand copy timed with ``/usr/bin/time``), not the 1.5 min of the plan. Shorter slots, slower edges, trapezoidal integration and bypass gave no usable gain.
     - ``linearity`` at every corner, 5 samples
   * - L1
     - With no unit dumped at code 255, VGD railed and DUMP sagged from 1.2 to 0.9 V in ``whole``. The dump loop's margin was never measured.
     - high
     - The keep-alive unit of D7. Both loops now close at the bench level (OTA_OUT to VG, DUMP_OTA_OUT to VGD), and ``loop`` breaks each in turn at six conditions, from the lowest current of each loop (0.42 uA: code 0 in low gain at trim 0 for X, code 255 in low gain at trim 0 for DUMP) to full scale. At tt the worst margins are 72.0 deg (X) and 71.8 deg (DUMP), with unity gain at 0.216 MHz or more.
     - ``loop`` (pm_deg is the worse of both loops), at every corner in CI
   * - L2
     - At code 8 the injected current fell to 75 % just after the INJ rising edge, and the charge of a 600 ns pulse was -6 % against I x T at codes 0 to 2 and -2.9 % at code 8. GF swung from VDDP and its charge was shared into IN when XNF closed.
     - high
     - The off switch's gate is parked on A, the source of the diode leg's series device, so at each INJ edge one gate moves from A to IN and the other from IN to A and no charge enters the diode leg. XP2, XSF and XSD went from W=16 to W=8. ``whole`` at tt now reads -0.71, -0.32 and -0.01 % at codes 0, 1 and 2, and -0.01 % at code 8 and 255 (-1.00 % at code 0 at ss_cold). ``step`` reads 14.7 ns at code 8 at tt (206 ns before). The cost is an off switch near VSG = 0: on the ff process at 85 C about 1.8 nA leaves through the off side, 3.5 % of the low-gain code-0 current, and the same current flows into FE while INJ is low (``pixel_tb`` at ff_hot and the crossings).
     - ``whole`` (``charge_err_pct_code*``, figures with no row), ``step`` (``settle_ns_code8``), ``pixel_tb``
   * - L3
     - A floating DUMPP would charge to VDDP in 30 ns and dump about 0.2 pC into FE at the next INJ edge (A5). Every bench held the line with an ideal source.
     - medium
     - A diode-connected nfet_01v8_lvt (W=8 L=0.5) at the foot of DUMPP in the periphery sits at 0.60, 0.65 and 0.55 V at 25.5 uA (tt, ss_cold, ff_hot), near FE. DUMP_TEST takes the holder off and connects DUMPP to the pin through an nfet (W=4 L=0.15), and a small pull-down holds the pin low when no tester is on it. Every bench uses the holder except ``trim``, which reads the pin through the switch (25.43 uA at code 15 at tt).
     - ``step`` and ``whole`` with the holder, ``trim`` through the switch
   * - L4
     - The hold-off was taken from a retarget run that changed SEL only at code 255 (A1).
     - high
     - ``retarget`` now has 14 events, among them SEL changes at codes 0 and 1 in both gains and a gain change from low to high. Worst settling after a CODE, GAIN or TRIM change: 2.21 us (tt), 2.09 us (ss_cold), 2.32 us (ff_hot), each for code 255 to 1 at trim 0. Worst after a SEL change: 4.28 us (tt), 4.76 us (ss_cold), 3.94 us (ff_hot), each for a reselection at code 0 in low gain at trim 0 (4.04, 4.37 and 3.90 us before the mirror's units grew for L8). The controller must hold a pulse back for longer than these after each kind of change. The controller is not built.
     - ``make retarget CORNER=...`` (``signoff sim``), pending item ``holsi_ctrl``
   * - L5
     - IBIAS is exact in every bench, so the trim never moved more than one code and its range was never shown on transistors.
     - medium
     - Benches ``trim_range_low`` and ``trim_range_high`` run the production trim with IBIAS 13 % low and 17 % high. It picks code 30 and code 1 at tt, ss_cold and ff_hot, and every trimmed full scale lies between 25.34 and 25.72 uA (``doc/results.md``).
     - ``make trim-range``
   * - L6
     - ``tools/run_deck.py`` built a second copy of the kit's header for the decks outside CI.
     - low
     - Removed. ``retarget``, the trim range and the block decks are benches with no row in ``signoff/holsi.toml`` and run with ``signoff sim`` (``make retarget``, ``make block DECK=...``). ``benches/crossings.toml`` adds the crossing corners to the same configuration.
     - ``make block``, ``make retarget``
   * - L7
     - The pixel's mirror and pulser held about 1,170 um2 of gate (A2), over the 750 um2 drawn budget.
     - medium
     - The mirror's upper devices need no matching and went from W=64 L=1 to W=64 L=0.35, the shortest that keeps the lower devices 45 mV above VDSAT at 29.6 uA on every corner. Gate area (sum of W x L) of the injection circuit: 1,169 um2 before, 700 um2 after (mirror 429, pulser with its logic 271). With 0.29 um of source and drain on each side of every gate, the drawn estimate is about 1,010 um2, so the 750 um2 drawn budget is not shown to be met; no pixel layout exists. The mirror's output now moves 0.87 % over its range (0.59 % before). The larger units of L8 bring the gate area to 873 um2 and the drawn estimate to about 1,340 um2.
     - the gate areas above, computed from the netlists
   * - L8
     - Row inl missed in mismatch sample 5 at every corner on the extracted array: 1.50, 1.68 and 1.31 LSB (tt, ss_cold, ff_hot). The pixel's output unit sat 2.7 mV above its input units in VT, and XP3 1.4 mV above XP1. A VT offset moves the ratio by about dVT/(n UT) at low codes and by dVT gm/I at full scale, so the transfer curve bows.
     - high
     - The mirror's ten input units and its output unit went from W=16 L=1 to W=64 L=0.5, which keeps them near weak inversion up to full scale. In ``pixel_inl_tb`` (the pixel on an ideal column current, 40 seeds, a design exploration) the worst ``|INL|`` at ss_cold fell from 1.15 to 0.94 LSB and the untrimmed full-scale sigma stayed at 1.6 to 1.7 %; the gate area rose by 176 um2 and the output's movement over 0.4 to 1.3 V from 0.86 to 1.64 %. Stronger inversion made the bow larger, and shorter upper devices left the lower ones in triode (``doc/design_failures.md``). The sample-5 miss itself went away with the change of ngspice compatibility mode, which moved every draw: on the same draws ``linearity`` at ss_cold reads 0.27 to 0.62 LSB with the old units and 0.08 to 0.42 LSB with the new.
     - ``linearity`` (rows inl, dnl), ``pixel_inl_tb``
   * - L9
     - A deselected pixel keeps injecting while INJ is high. Its pulser's gate node is left charged, so its own front end still receives a current that decays over microseconds: in ``retarget`` at tt, 246 nA 0.2 us and 42 nA 1 us after a deselection at full scale, and 80 nA falling to about 5 nA 5 us after one at code 0 or 1. INJ reaches every pixel of the column, so the next pulse also puts a few fC into the channel that was deselected.
     - medium
     - B5. Each pulser gates INJ with its own SEL, and a deselected pulser sends the residue to DUMPP.
     - ``pixel_deselect_tb`` (row deselect_charge), ``retarget`` at every corner
   * - L10
     - Stretch row noise is missed: 6.8 pA/rtHz at 1 MHz against 5 at every corner.
     - low
     - Not fixed after three attempts. A ``.noise`` of the pixel alone at full scale (tt, the mirror of L8, run by hand) gives 6.3 pA/rtHz, so the periphery adds about 2.6 pA in quadrature. The pixel's share is the output unit XOB with 5.3 pA (3.3 pA thermal, 4.1 pA flicker at 1 MHz), XP1 and XP3 with 2.1 pA each, and the ten input units with 0.5 pA each. Near weak inversion a device's current noise approaches 2qI, 2.9 pA at 25.6 uA, so two mirrors in series sit near 5 pA before any flicker. Three attempts were run by hand on the pixel alone at tt (design exploration, noise of the pixel at 1 MHz against 6.32 pA/rtHz). (1) XP1 and XP3 at L=4 gave 6.12 pA, and MID fell by 77 mV. (2) A 5 kohm source resistor under every mirror unit gave 3.60 pA, about 4.5 pA with the periphery's share, but IN rose by 0.15 V. A 1 mV offset on XOB then moved the worst INL by 0.44 LSB instead of 0.16 LSB, so the bow of L8 would come back about three times larger. (3) Mirror units at W=128 L=1 gave 5.06 pA, about 5.7 pA in all, for 700 um2 more gate. The row stays missed, with 6.74 to 6.88 pA/rtHz as its best figure.
     - ``noise`` (stretch row), pending item ``noise_stretch``
   * - A1
     - The hold-off covered SEL only at code 255.
     - high
     - L4.
     - ``make retarget`` at every corner
   * - A2
     - Pixel-to-pixel matching and in-pixel area budgets disagreed.
     - high
     - L7 for the area. A Monte Carlo of the pixel alone (``pixel_inl_tb``, 40 seeds, a design exploration) gives an untrimmed full-scale sigma of 1.50, 1.64 and 1.36 % (tt, ss_cold, ff_hot) against the plan's 1.1 %, with either mirror size of L8. The plan's 1.05 % assumed about 1 % of current per mV of VT, where these devices give 1.41 %/mV (nfet) and 1.13 %/mV (pfet) at tt. The error model's record (``make model-records``, 64 pixels x 1,000 samples, seed 1, parameters from the nominal model runs with the array extracted) gives 1.81, 2.05 and 1.59 % with the pulser pair of B5. The mirror and the pair run near weak inversion (gm/Id 21/V and 16/V at full scale, tt), which row inl needs, so the budget is not met (pending item ``pixel_sigma``). After each pixel's own reading at DUMPP every pixel of every column lies within 2 % (worst 1.53 % at ss_cold, from the drift between 27 C and the corner). The injection circuit holds 880 um2 of gate, and ``tools/pixel_area.py`` estimates 1,452 um2 drawn with the kill stage against 750 um2 (pending item ``pixel_area``).
     - ``make model-records``, ``tools/pixel_area.py``; pending items ``pixel_sigma``, ``pixel_area``
   * - A3
     - Fifteen linearity runs at 3 min would not fit into 30 min of CI.
     - high
     - D10. Every bench changes its inputs by altering sources, which costs no new expansion of the deck. A linearity run takes 3.4 to 4.0 min in CI with 8 runs side by side (246 s of CPU alone at tt), not the 1.5 min of the plan (pending item ``linearity_dc_sweep``). All 15 runs fit, but with the 9 runs of the model bench CI takes 36.8 min (row R8 gives each bench's time).
     - R8, the CI time of each landing
   * - A4
     - Shifting the kill mask passes each bit through the selected pixel's stage during a pulse.
     - medium
     - ``rtl/holsi_ctrl.sv`` shifts the 72-bit kill frame through the stages into a shadow, and each stage's latch takes it only while INJ is low, after which the select count starts again. The stages sit in the controller and drive one SEL line a pixel; their place in the pixel is not drawn (pending item ``kill_mask_column``).
     - ``logic`` (a kill strobe during a pulse waits for INJ low; the addressed pixel killed and un-killed), ``reset``
   * - A5
     - An unheld DUMPP pin charges to VDDP and dumps charge into FE at the next INJ edge.
     - medium
     - L3.
     - ``step``, ``whole``, ``trim``
   * - B1
     - Every reselection in ``retarget`` picked a pixel deselected 10 to 14 us earlier. A pixel idle since power-up has its pulser input higher, and reselecting it at code 0, low gain, trim 0 takes about 7 us against a 6 us count.
     - high
     - ``retarget`` event 16 reselects a middle pixel never selected before, whose pulser input sits at its idle level (1.39, 1.17 and 1.54 V at tt, ss_cold and ff_hot, flat from 40 us on; the operating point converged). It settles in 6.91, 7.12 and 5.47 us. The select count (below, B2) covers it.
     - ``retarget`` at every corner (outside CI, ``make retarget``); ``logic`` checks the count
   * - B2
     - A kill-mask strobe that kills the addressed pixel leaves no pixel selected, and the un-kill must recover X, COL and the OTA under the shorter count, because the address did not change.
     - medium
     - Any change of a SEL, by an address or by a kill strobe, starts the select count. ``retarget`` kills the addressed pixel for 2.5 us (event 17: COL rises by about 0.4 V, X and the OTA hardly move, 0.52 to 1.23 us to settle) and for 20 us (event 18: X and COL reach VDD and the OTA's output ground, 8.81, 8.20 and 9.46 us). HOLD_SELECT is 592 cycles at 50 MHz (11.84 us), the 9.46 us of event 18 at ff_hot with 25 % margin. HOLD_CONFIG is 144 cycles (2.88 us), from 2.30 us after code 255 to 1 at trim 0 (event 7, ff_hot).
     - ``retarget`` at every corner; ``logic`` (the addressed pixel killed and un-killed, both counts), the fault ``select_holdoff_on_address_only`` caught by row logic_bench
   * - B3
     - A configuration load during a pulse changed CODE or the address at once, so one pixel stopped halfway through its pulse and the next one received charge that was never triggered.
     - medium
     - The serial port shifts into a shadow register, and the live registers take a frame only while INJ is low, after which the hold-off starts again. A trigger waits while a load or a hold-off is in progress.
     - ``logic`` (a load during a pulse keeps the pulse's width and applies after it; a trigger during a hold-off waits)
   * - B4
     - The model reads bit weights and offsets from the same deck as the transistors, so a planted fault in the array or the pixel moves both sides of row model_inl and only row inl's 15 runs would see it.
     - medium
     - The second circuit fault is a slip in ``refgen``'s gain switching (the last low-gain master stack's steering gate on VSS, so it conducts in both gains), caught by gain_bit in ``whole`` (3 runs). In a patched copy at tt, ``whole`` reads 0.5140 against 0.5015, and the model bench moves its gain ratio from 0.5010 to 0.5135 while inl_diff stays at -0.009 LSB. The model bench runs one transient of 257 slots a sample, 2.5 to 3.6 min of CPU.
     - ``signoff run`` faults group (``gain_stack_always_on``); CI time of the landing
   * - B5
     - With INJ gated by SEL, a deselected pulser's FE switch parked on A sits near VSG = 0 and passes about 1.8 nA at ff_hot into a front end that is not being calibrated.
     - low
     - Each pulser gates INJ with its own SEL (nand2 and a21oi kit cells). A deselected pulser pulls its FE switch's gate to VDDP through two minimum pfets in series, one on SEL and one on ONF, so a deselection during a pulse still turns the DUMPP side on first. The pair XP1/XP3 went from W=64 L=2 to W=128 L=1 at the same gate area, after 4 of 300 samples of the pixel alone exceeded 1 LSB of INL at ss_cold with the new draws (none of 300 at any corner now, worst 0.87 LSB at ss_cold). ``pixel_deselect_tb`` reads 0.18, 0.15 and 0.27 fC over 100 us after a full-scale deselection (179 to 196 fC before the gate), nearly all of it the front end's own 1 to 2 pA of junction leakage, and 0.002 to 0.004 fC over a later pulse.
     - ``pixel_deselect_tb`` at every corner in CI (row deselect_charge, our own, 2 fC)
   * - E1
     - An error model that reads its bit weights and offsets from the same deck as the transistors could agree with them by construction, with an INL difference that is the same constant in every sample, and row model_inl would then say nothing about the model.
     - medium
     - The ``model`` bench prints the INL of the model and of the transistors per sample. The worst INL and its code, model against transistors, at tt: 0.150 at 134 against 0.150 at 134, 0.113 at 44 against 0.117 at 44, 0.170 at 47 against 0.180 at 47; at ss_cold: 0.194 at 134 against 0.171 at 134, 0.146 at 44 against 0.136 at 44, 0.236 at 103 against 0.232 at 47; at ff_hot: 0.123 at 134 against 0.127 at 134, -0.117 at 146 against -0.112 at 147, 0.098 at 39 against 0.105 at 47. The worst INL moves from 0.10 to 0.24 LSB and its code from 39 to 147 between samples, and both sides move together; inl_diff is 0.0004, -0.0044 and -0.0099 LSB at tt, 0.0226, 0.0101 and 0.0039 at ss_cold, -0.0045, 0.0048 and -0.0077 at ff_hot. ``tests/test_model.py`` gives the model known weights and offsets with known answers.
     - ``model`` at every corner in CI (row model_inl), ``tests/test_model.py``
   * - E2
     - ``whole`` drives INJ and SEL from the RTL by d_cosim into the kit's output cells. With an output delay shorter than the bench's 5 ns step limit, d_cosim truncates the analog step at each digital event; a step that ngspice then cut again landed behind the time Icarus had reached, which cannot go back, and ngspice stopped with a time-reversal error.
     - medium
     - The d_cosim instance carries ``delay=6n``, longer than the step limit, so d_cosim schedules every output at once. The controller's outputs are registered on CLK (20 ns period), so the delay moves every INJ and SEL edge by the same 6 ns, and the bench measures its pulses from INJ.
     - ``whole`` at every corner in CI (rows function_tt, function, gain_bit, settle)
   * - E3
     - ``whole`` checked only slot 0's INJ rise, and its comment said that a failed measure would stop the run. In ngspice a failed ``meas`` and the ``let`` after it print an error and the run goes on, so a select count that outlasted the prelude, a dropped trigger or a wrong width could have left the rows reading windows with no pulse in them.
     - medium
     - Every slot's INJ must now rise 1.19 to 1.23 us and fall 1.79 to 1.83 us into its slot, and stay below half swing from 0.1 us to the first rise and between pulses; each measure starts from a preset that counts as misplaced. Any misplaced pulse sets the full scale and the gain ratio to 0 and adds 1000 LSB to the code error. ``signoff sim`` of ``whole`` at tt reads misplaced_inj = 0 and the same figures as the CI run to the last digit; a hand copy of the same run folder with the control block's prelude 40 ns early read misplaced_inj = 33, fs_ua = 0, code_err_lsb = 1000.2 and gain_ratio = 0.
     - ``whole`` at every corner in CI (rows function_tt, function, gain_bit)
   * - F1
     - The drawn pixel cannot fit 750 um2 with the self-cascoded mirror: its upper devices (W/L 183 for the lower units' headroom) take 246 um2 of gate that matches nothing, and the matched units 608 um2.
     - high
     - The cascodes take their gate VC from a branch fed by the pixel's own current (XBN, a fifth of a unit on IN, a 1:1 PMOS pair and the diode XC), so they shrink to W=4 L=0.5; every source stays on VSSL and nothing is distributed. The units went to W=48 L=0.45 and the pulser pair to W=160 L=0.5: 398 um2 of matched gate. The units now sit about 0.1 V above VDSAT (0.04 V before). The bow of the pixel alone on nominal devices (``pixel_inl_tb``, nominal) went from 0.169, 0.217 and 0.128 LSB (tt, ss_cold, ff_hot, schematic, before) to 0.104, 0.114 and 0.083 LSB on the extracted pixel. The output noise of the pixel alone at 1 MHz rose from 6.49, 6.55 and 6.42 to 7.18, 7.41 and 6.97 pA/rtHz (a scratch ``.noise`` deck of the schematic pixel, not in the repository), nearly all of it XOB's flicker noise on 21.6 um2 of gate instead of 32: the area was bought with noise, and the stretch row noise moves further from its goal (G5). Drawn, the pixel is 1,457.6 um2 after three recorded attempts (2,251.4, 1,460.1 and 1,431.1 um2, then 1,457.6 with the select device in wide fingers, G1), and 1,466.0 um2 with the select stage drawn in place of its 37 um2 reserve; the row stays open.
     - the areas printed by ``layout/pixel.py``; ``pixel_inl_tb`` over 300 samples a corner outside CI and 30 in CI (row pixel_inl); the error model's record of 64 pixels x 1,000 samples (``doc/results.md``)
   * - F3
     - Switching column lines couple into COL, a high-impedance node at low codes (about 30 uS against 3.2 pF at code 0). The mirror passes a tenth of that charge and the pulser sends it into FE: 10 fF from a 1.8 V edge is +2.5 % of a code-0 pulse. No bench modelled line-to-line capacitance, and with 64 SEL lines up the column there was no routing that kept them away from COL.
     - medium
     - Four column lines replace the 64 SEL lines (the select chain), and shifts and strobes run only while INJ is low. COL runs between VSSL shields 1 um away under the pixel's m5 ground strap, and INJ, SUPD, SCLK, SRST_N and SDATA run at least 5 um beyond a shield (the datasheet's "Column routing"). A cross-section field solution (``tools/column_coupling.py``) gives 0.164 aF/um from INJ to COL (0.57 fF over the column) against 142 aF/um for INJ at minimum spacing beside an unshielded COL, and the column model of every bench carries the coupling of each line to COL. In ``whole`` at tt the code-0 pulse carries 59.08 fC with the coupling and 59.02 fC with it set to zero (+0.11 %), and the code-8 pulse 545.89 fC either way. Shields at minimum spacing would have raised COL's capacitance from 0.20 to 0.37 fF/um and slowed the select settling at code 0.
     - ``whole`` at every corner in CI (charge of the code-0 and code-8 slots, printed); ``whole`` at tt with the coupling set to zero (a scratch copy of the generator, not in the repository); the column walk at code 8
   * - F4
     - Drawing the pixel breaks every bench that reads a pixel device by instance name (``linearity`` and ``column`` read XOT's vdsat, ``pixel_inl_tb`` XIB0, XOB, XOT, XP1 and XP3, the model XIB0 to XIB9, XOB, XP1 and XP3), since extracted devices are renumbered, and the planted ground fault patches a schematic that no bench simulates any more.
     - medium
     - A 0 V source VMID between the mirror's output and the pulser's input gives the mirror's output current. gm/Id is the slope of ln I against a gate voltage (the column current against IN for the units, against VC less B for the output cascode, the current against VDDP less MID for the pulser pair), margins are node voltages less V* = 2 Id/gm, and the model finds its matched devices by their nets and sums their fingers. The ground fault now draws the output unit's source strips onto a pin of their own that the patched pixel ties to node 0, and is built with the layout. V* lies above the kit's VDSAT near weak inversion, so the printed margins read 31 to 39 mV lower than before for the same circuit.
     - rows dnl, inl, lsb_last_vs_first and model_inl on the extracted pixel in CI; the faults group (mirror_source_on_periphery_ground fails lsb_last_vs_first); ``tests/test_model.py`` on renumbered and fingered netlists in ``tests/cases/``
   * - G1
     - The select device drawn as 20 fingers of W=2 let the 62 idle pixels of the column bench leak 37 nA at ff_hot (8 fingers of W=5: 39 nA) against 3.2 nA for the schematic's single W=40 device, because the kit's narrow-width bins give such fingers a lower threshold.
     - medium
     - XSEL is five fingers of W=8 (2.7 nA), beside two stacked rows of the cascodes and the bias branch in one 8 um band (746.1 um2 for the mirror against 723.4 um2 with narrow fingers). The idle pixel model of the column benches follows the drawn device and carries its 8.7 fF of wiring from COL to nets held low: 2.3 nA at ff_hot.
     - ``column`` at every corner in CI (idle_leak_na, row lsb_last_vs_first)
   * - G2
     - With the model's matched devices found by their nets and their offsets read from current ratios, the error model fits the systematic part of the pixel's ratio at every slot of the nominal run, so row model_inl checks the offsets, the interpolation between slots and the column model, but no longer an independent law for the drain steps.
     - low
     - Kept: the long records still draw every offset from the kit's threshold terms. The model's pixel-to-pixel sigma (2.35, 2.67 and 2.07 %) sits below the 300-sample figure of the transistors in every corner (``doc/results.md``), which the row does not catch.
     - row model_inl in CI; the comparison of the record with ``pixel_inl_tb`` in ``doc/results.md``
   * - G3
     - The pulser's XNF and XND take their substrate tie from the taps of the drive's kit row a few um away, not from taps of their own. DRC and LVS pass, but the DRC decks do not check the distance to a tap.
     - low
     - Left as drawn: the distance is within the kit cells' own tap spacing. The select stage, drawn as its own leaf, carries a tap cell between its two kit cells, so it leans on no neighbour's taps; the pulser's XNF and XND are unchanged.
     - not covered by a run; read from the layout script
   * - G4
     - The smaller cascodes mismatch, which opens an offset between A and B; near 0.1 V the units' current still depends on the drain, so one sample of ``linearity`` reached 0.51 LSB at ss_cold (0.37 before).
     - low
     - Kept: cascodes at W=8 (+22 um2) gave 0.50 LSB and a doubled XBN 0.51 LSB over 30 samples of ``pixel_inl_tb`` at ss_cold.
     - ``linearity`` at every corner in CI (row inl)
   * - G5
     - Smaller matched units raise the flicker noise of the output unit XOB, and the stretch row noise moved further from its 5 pA/rtHz.
     - low
     - Kept, as a trade for the area (F1, L10). The noise bench's figures are in ``signoff/pending`` (noise_stretch).
     - ``noise`` at every corner in CI (stretch row noise)
   * - G6
     - A 0.6 us pulse at code 0 carries 3.85 % less charge than I x T at tt (the main job's table, ``whole``), against 1.37 % before. Its rising edge dips below zero for a few ns and takes about 40 ns to reach 0.1 uA; from code 8 up the charge is within 0.3 %.
     - low
     - None yet. The short-pulse step of the plan measures Q against the pulse width at codes 0 to 8 and carries it into the model (F5); until then the datasheet gives the code-0 charge error with the pulse table.
     - ``whole`` (charge of every slot, printed by ``make main``)
   * - G7
     - The code-8 step (not a row) settles much later than before: in the sign-off run 85 and 91 ns on its rising edge and 256 and 416 ns on its falling edge at tt and ss_cold (25 and 10 ns at ff_hot), against 19 to 21 ns on the schematic with the earlier sizes. On the schematic with the new sizes the same bench gives 65.5 ns rising and 1.3 ns falling at tt. The rising edge creeps up over about 50 ns after a dip, which follows the larger overlap capacitance of the wider pulser pair (W=160 against 128) kicking MID at the switch edge; with the drawn pulser, the front-end current while INJ is low carries about 20 nA of supply noise at tt, above the 9 nA band, and that noise is the falling edge's figure.
     - medium
     - Open. The full-scale step (row settle) stays within 8.4 ns, and the select and configuration hold-offs are not affected (``retarget``). The short-pulse step of the plan measures the charge of short pulses at low codes (F5) and will show what the slower code-8 edge costs; the coupling path of the drawn pulser (VDDP and INJ wiring beside GF and FE) is to be traced there.
     - ``step`` at every corner in CI (settle_ns_code8, printed, not a row)
   * - H1
     - Selecting a pixel puts a bipolar spike into its front end at SUPD while INJ is low: a peak of 683, 221 and 1,157 nA for a few ns and a net -0.29, -0.29 and +0.16 fC over 0.15 us (tt, ss_cold, ff_hot; the CI run's ``whole``, read from its saved front-end current). The select edge moves the pulser's FE switch gate from VDDP to A, and its overlap charge reaches FE. A front end with a threshold near 1,000 electrons (0.16 fC) may take it as a hit.
     - low
     - None in the injector: the spike falls inside the select hold-off, so no pulse carries it. The datasheet tells the integrator to ignore a channel's hits while BUSY is high after a selection.
     - ``whole`` at every corner in CI (front-end current saved over the prelude); not a printed figure
   * - H2
     - The idle pixels' select stages in the whole bench, logic fed from the first pixel's transistor SDO, lost the bit: an analog time step that spans the clock's and the data's crossings gives the logic stage both at one instant, and the last pixel was never selected.
     - medium (bench)
     - The logic chain runs from SDATA at the foot, which moves 20 ns away from any SCLK edge, and each complete pixel's transistor stage takes its SDI from the logic stage below it. The chain through 64 transistor stages is the chain bench's. ``whole`` now fails every row when the last pixel's SEL is not high or the first pixel's is not low over the slots.
     - ``whole`` at every corner in CI (first_sel_max, last_sel_min); ``chain_short`` at every corner in CI (row chain_errors)
   * - H3
     - The whole bench drives SCLK, SUPD and SRST_N through kit buf_4 cells at the foot, where the chain bench sizes clkbuf_16 for the 0.64 pF lines (a buf_8 gives a 2.1 ns edge at ss_cold, past the cells' 1.5 ns maximum transition). Its INJ line (about 0.8 pF with every pixel's drive inputs) hangs on a buf_4, and the column walk's on a buf_2, both beyond the cells' Liberty maximum load, so INJ's edge and with it the pulses' edge charge lie outside the characterised range. The selection in ``whole`` still arrived at every corner, but its bench does not show the drivers that the datasheet asks for.
     - low (bench)
     - Open: ``whole`` and the column walk are to take the chain bench's drivers for SCLK, SUPD and SRST_N and a clkbuf_16 for INJ at their next change, with a clean-clone CI run after it. The datasheet's "Select chain" gives the chain's drivers.
     - ``chain_short`` at every corner in CI (the drivers as the datasheet gives them); ``whole`` (last_sel_min at every corner)
   * - H4
     - ngspice keeps a control-mode ``meas`` result to 7 digits and a ``$&`` substitution to 6, so an absolute time beyond 10 us loses 10 to 100 ps. The chain bench's margins first read as whole ns steps.
     - low
     - The chain bench takes every time as a trig and targ difference. ``whole`` still takes each pulse's INJ width from two absolute crossings near 20 to 40 us, which puts up to about 0.02 % into the printed charge errors; not changed yet.
     - ``chain_short`` (margins as differences); ``whole`` not covered
   * - I1
     - The macro drew 2.3 mW at tt against 1.6 mW: the controller clocked every flop at 50 MHz, and row power omitted it.
     - high
     - Register groups on kit clock gates; row power adds the routed controller.
     - ``power`` in CI
