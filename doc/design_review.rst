HOLSI design review
===================

The plan was reviewed before any circuit existed (R1 to R9), and a second reading of the plan added two cases (C1 and C2). Findings from building the first cut are entered as D rows. Each row keeps its failing case, its severity, the fix or the reason for none, and the bench, test or run that covers it. Figures are from the schematic (no layout exists yet). A bench run named "tt" is a ``signoff sim`` of that bench at the typical corner; the figures of every corner are in ``doc/results.md``.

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
     - Idle pixels are their select device, VDD noise has 5 ns steps, linearity is one transient that counts the code up (D5), the circuit fault is aimed at the ``column`` bench. The ``retarget`` measurement is a make target, outside the sign-off run. Wall time of each run at ss_cold in the clean-clone CI run, one ngspice process per core with every core busy: ``whole`` 14.7 min, ``startup`` 13.6 min, ``step`` 10.9 min, ``loop`` 9.2 min, ``ripple`` 5.6 min, ``trim`` 5.2 min, ``column`` 5.1 min, ``linearity`` 4.0 to 4.3 min for each of its 5 samples, ``noise`` 1.8 min; ``power`` runs at tt only (3.1 min). The whole CI run took 42.2 min wall, over the 30 min aim.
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
     - None yet. The mirror's matched devices need a ratio that holds from 0.1 to 25.5 uA, which the in-pixel area budget must also allow.
     - ``linearity`` at every corner, 5 samples
