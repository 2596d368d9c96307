Design review
=============

The plan was reviewed before design against the requirements alone. Each finding below is a failing case worked through step by step, and findings 10 to 12 came from a second reading of the plan. The last column names the bench or row that now shows the case, or says that none does yet.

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
     - startup bench (peak output before ``ok``); row reset_guard, open, and ``rst_n`` is not in the startup bench yet (both listed in ``signoff/pending``)
   * - 5
     - ``ok`` only showed that the reference ran, so the reset could release at carrier-on with the reference at 70% or release again on the way down near 0.55 V.
     - blocks reset_guard
     - ``ok`` means a valid reference: a headroom replica that drops out 0.1 V above the reference's minimum supply, and reference current above 90% of nominal.
     - row reset_guard, ramp up and down
   * - 6
     - A load step with the gate held dips by U_T ln 5 (4.1 to 5.6% from -20 to 70 C), past a tight reset threshold, and a filter on the comparator would hide carrier loss.
     - the logic is reset on load steps
     - No filter on assert, the low trip at 4.0%, and a gate slew aim of 100 mV/us.
     - load_step bench (dip, and the overshoot on release, own row load_step_overshoot); the reset parts are not in that bench yet, so whether ``rst_n`` falls is open (``load_step_reset`` in ``signoff/pending``)
   * - 7
     - The accuracy budget summed to about 2.2% with the logic ripple and the rail's distance from the trim point counted correctly.
     - margin on vout_trimmed and function
     - 52 dB of DC rejection and 0.75% reference drift in the budget.
     - rows vout_trimmed, function and psrr_dc
   * - 8
     - With only 0.4 uA through the follower the output pole falls below the crossover and the phase margin is near 20 degrees.
     - margin
     - The minimum load is 10 uA, the quiescent figure is taken with the 10 uA sink in place less its own current, and unloaded settling is checked.
     - rows quiescent, phase_margin and the own row phase_margin_idle (no bench load); the unloaded settling run is not made yet (``unloaded_settling`` in ``signoff/pending``)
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

Review of the first cut
-----------------------

The first cut was read as a design review of its netlists, benches and waveforms, with single benches and scratch decks run at one corner each. The plan was changed as stated, and no requirement was eased. Figures in the second column are the first cut's, from the review's runs.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The reference was a resistor beta multiplier whose level was the gate voltage of one 0.38 by 0.5 um lv diode: 2.9% sigma over mismatch at tt, +12.7% at ss, -10.8% at ff, and +2.0% from 27 to 70 C at ff, so a third of the trimmed dice needed a code beyond the ladder.
     - blocks vout_trimmed, untrimmed_spread, function
     - A self-cascode subthreshold reference whose lv and hv devices differ in threshold, on an hv self-cascode PTAT step, every level-setting device at least 10 um2.
     - reference bench with 8 samples (own rows reference_spread, reference_drift, reference_current, reference_line); rows vout_trimmed and untrimmed_spread
   * - 14
     - With the logic idle the follower carried about 0.5 uA and the phase margin was 13 deg at fast hot and 16 deg at slow cold, since the 10 uA of the benches is a bench sink.
     - the output rings at every power-up
     - The OTA's tail set by a 1:50 replica of the follower's current, with the reference's start part of 5 to 10 nA only.
     - stability bench at 0, 10 and 50 uA; own row phase_margin_idle
   * - 15
     - The stability bench broke only ``fb`` and left the path through ``vref`` closed, which read -180 deg at 10 Hz and 24 dB of gain where the whole loop has 61 dB. The gate lay inside one cell, so no bench could open it.
     - the row judged the wrong loop
     - The regulator split into the leaves ``ota`` and ``follower``, joined on ``gate`` and ``tail`` in SPICE; the bench opens ``gate`` between them.
     - stability bench, which prints the loop phase at 10 Hz
   * - 16
     - At slow cold a 0.34 uA pre-bias put ``ok`` at 80 us and settling at 122 us, and ``vref`` overshooting to 0.81 V after ``ok`` took the output to 1.18 V.
     - blocks startup; lv stress
     - Pre-bias through an rhigh resistor into the replica clamp; ``ok`` waits for ``vref`` within about 5% of a copy delayed by about 4 us.
     - row startup; startup bench (peak before ``ok``, highest lv device voltage); ``reference_ok`` in ``signoff/pending``
   * - 17
     - The first pump stage's clamp well swung 0.68 V below ground at -4 dBm and 0.98 V at 7 dBm, and every stage's pump node swings about 1 V below ground at carrier-on.
     - hidden loss at -4 dBm; latch-up risk
     - Every clamp an hv NMOS with its body on ``vss``.
     - core bench (lowest well and body voltage, own row core_well); the planted fault of a well on the wrong terminal
   * - 18
     - A 10 to 50 uA step dipped 41 to 43 mV, past the reset's low trip, because the OTA lifts the gate at 20 to 35 mV/us whatever its tail.
     - the logic is reset on an allowed step
     - A push at the follower for the dip and a sink for the release, each set off by a detector replica against a held copy of its current.
     - rows load_step, load_step_overshoot and load_step_reset (the load-step bench carries the reset parts)
   * - 19
     - Tap rounding put the low trip 3.82 to 4.17% low, and the offsets, half a step and the drift brought it to 7.1%.
     - breaks the reset rule on many dice
     - Fixed window taps 3.0% below and 3.2% above ``fb`` at every code; OTA input pair near 150 um2 a device (3-sigma offset 0.72%).
     - row reset_guard with 4 samples (slow ramp assertion 3.7 to 4.3% low at the three corners)
   * - 20
     - The reset comparator stopped ngspice when it switched, so the ramp bench ran at a 5 ns step for 35 minutes a corner, and the other benches left the reset out.
     - reset unproven; CI time
     - The stop needs the flip-flops' reset pins on the comparator's output; the slow transients run ``por_sync`` as its RTL through d_cosim beside ``por_cmp`` as transistors, and the quiescent deck keeps its gates with the clock stopped (design notes).
     - rows reset_guard, startup, quiescent and load_step_reset, each with the reset parts
   * - 21
     - CI took 44 minutes on 8 cores, and a 7 dBm chain run took about 22 CPU minutes, so a loaded machine ran the chain past its 30-minute limit.
     - CI fails under load
     - A series trim ladder of six switches, held-rail decks for the trim point, and a chain run that integrates trapezoidally and ends after the fourth clock edge.
     - CPU minutes of each bench, reported with each sign-off run (the longest chain run took 7.4 minutes with eight benches at once)
   * - 22
     - The cells were grids of devices with a net label on every pin, written by scripts.
     - the schematics cannot be read
     - The cells drawn as schematics and edited directly.
     - read at review
   * - 23
     - When the rail falls at 0.02 to 0.05 V/us, the push's held sense reference lags the rail and the push lifts the output to 0.91 V, while the high comparator, on a tenth of the low one's current, asserted 2.7 us after its trip.
     - output more than 5% high with the reset released
     - The high comparator on the low one's current; the push's reference stays held to ``vss`` so that it powers up off (design notes).
     - row reset_guard; the ramp bench's carrier-loss figure, 4.6, 4.8 and 4.7% at the three corners
   * - 24
     - A resistor driving a 500 um NMOS shunt spans 0.45 to 0.7 V from 1 uA to 1 mA, so the rhigh spread moved the knee past limiter_leak (3.35 uA with ff devices, 70 C and worst-case passives).
     - limiter leaks at the low rail
     - A common-source hv NMOS stage between the sense resistor and a 20 um hv PMOS shunt, with the kick on the sense node; this departs from the architecture's limiter row.
     - rows limiter_leak, limiter_clamp and vrect_7dbm; the crossings in the design notes
   * - 25
     - With the core feeding the rail at 0 dBm, the rail falls 0.28 to 0.42 V in the 50 uA step, the push lifts the output, and ``rst_n`` falls at every corner.
     - logic reset on an allowed step
     - None yet. The load-step figures are for a held rail.
     - ``load_step_reset`` in ``signoff/pending``
   * - 26
     - At slow_cold and 2.1 V, sample 48 rested at 0.787 V with ``ok`` low, since the replica's 10% current margin lay within its stacks' mismatch.
     - die never starts
     - Replica compared at half a unit, stacks of six devices.
     - rows rest_start and rest_start_reset
