Design review
=============

The plan was reviewed before design against the requirements alone. Each finding below is a failing case worked through by hand, and findings 10 to 12 came from a second reading of the plan. The last column names the bench or row that now shows the case.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The limiter window does not close. Each hv threshold moves 0.24 V between fast hot and slow cold, and about 0.35 V of rail lies between the shunt's 1 uA point and the 7 dBm clamp current, so three stack devices clamp near 3.4 V slow cold while two devices near threshold start leaking near 1.8 V fast hot.
     - blocks vrect_7dbm or limiter_leak
     - Two long-channel hv PMOS stack devices run about 0.3 V above threshold, near their zero temperature coefficient, with the 1 uA point near 2.15 V fast hot.
     - rows limiter_leak and vrect_7dbm; limiter_leak run at slow_cold too
   * - 2
     - The carrier-on edge at 7 dBm overshoots the clamp. The rail rises at 1 to 3 V/us and the sensing stack cannot charge the shunt gate in time, while an initialised core run never sees the edge.
     - blocks vrect_7dbm
     - A capacitor from the rail to the shunt gate, and a second 7 dBm core run from zero.
     - row vrect_7dbm (core bench, run from zero and from the settled state)
   * - 3
     - lv devices on nodes of the rail domain: the reference's sink into the OTA bias, a reset comparator fed from the rail, and an hv switch driven by a 0.6 V signal.
     - overstress of lv devices at every corner
     - Every lv sink into the rail domain sits under an hv NMOS cascode gated by the output, the reset comparator runs from the output, and ``ok`` is level-shifted into the rail domain.
     - startup bench (peak output and highest lv device voltage)
   * - 4
     - An unbounded gate start-up current lifts the output to about 2 V at 7 dBm before the reference runs, and the reset could release with the output far high.
     - breaks the reset rule
     - A bounded gate pre-bias (follower replica plus one diode) until ``ok``, and a window comparator with a high tap.
     - startup bench (peak output, ``rst_n``); row reset_guard
   * - 5
     - ``ok`` only showed that the reference ran, so the reset could release at carrier-on with the reference at 70% or release again on the way down near 0.55 V.
     - blocks reset_guard
     - ``ok`` means a valid reference: a headroom replica that drops out 0.1 V above the reference's minimum supply, and reference current above 90% of nominal.
     - row reset_guard, ramp up and down
   * - 6
     - A load step with the gate held dips by U_T ln 5 (4.1 to 5.6% from -20 to 70 C), past a tight reset threshold, and a filter on the comparator would hide carrier loss.
     - the logic is reset on load steps
     - No filter on assert, the low trip at 4.0%, and a gate slew aim of 100 mV/us.
     - load_step bench, which prints whether ``rst_n`` fell
   * - 7
     - The accuracy budget summed to about 2.2% with the logic ripple and the rail's distance from the trim point counted correctly.
     - margin on vout_trimmed and function
     - 52 dB of DC rejection and 0.75% reference drift in the budget.
     - rows vout_trimmed, function and psrr_dc
   * - 8
     - With only 0.4 uA through the follower the output pole falls below the crossover and the phase margin is near 20 degrees.
     - margin
     - The minimum load is 10 uA, the quiescent figure is taken with the 10 uA sink in place less its own current, and unloaded settling is checked.
     - rows quiescent and phase_margin; unloaded settling run
   * - 9
     - The longest rows need about 150 CPU minutes if each trim point runs its own carrier-rate characteristic.
     - CI time
     - A held-rail characteristic of a few levels for the trim point, and a chain window of at most eight logic cycles.
     - CI time of each run
   * - 10
     - The reset can stay released with the output more than 5% low. Comparator offset (0.75%), assert delay at the carrier-loss slope (0.88%), reference drift, the trim step and the OTA offset, which the trim removes from the output but not from the comparator, move the 4.0% trip to about 6.5%.
     - breaks the reset rule
     - Every term budgeted, offsets and delay reduced until the worst trip lies within 5%, and the ramp bench run with mismatch samples and at the carrier-loss slope.
     - por_ramp bench; open, the ramp stops where the reset flip-flops switch, and the budget comes to about 5.4% with the low trip now fixed at 3.2%
   * - 11
     - A 10 to 50 uA load step at 70 C dips near 4.7% because a 60 kHz loop cannot lift the gate before the dip peaks, so an unfiltered comparator with a trip near 4% resets the logic on an allowed step.
     - the logic is reset on allowed load steps
     - A fast path that lifts the follower's gate during a dip without raising the small-signal bandwidth, and a load_step bench that fails when ``rst_n`` falls.
     - load_step bench; open, the dip is 37 to 42 mV against the 3.2% trip and no fast path is built
   * - 12
     - The logic ripple was budgeted at half its value. Clocked logic takes its 3.9 pC a cycle at one clock edge, which is 13 mV peak to peak on 300 pF and takes the switching sum to 2.28%.
     - breaks function
     - A larger output capacitor with the loop retuned, and a chain bench whose logic draws its charge on the rising clock edge.
     - row function; chain bench logic load, 605 pF output capacitor, ripple 5.7 to 6.8 mV peak to peak
