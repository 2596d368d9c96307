Tag supply macro
================

The macro supplies the logic of a passive 915 MHz UHF RFID tag on IHP SG13G2 from the antenna's carrier. It delivers a trimmed 0.85 V rail within 2% from -4 dBm to 7 dBm of input power while the logic switches, and it holds the logic in reset whenever that rail is out of reach.

Design
------

The carrier reaches ``rf`` through an off-chip L-match. Three ``pump_stage`` cells charge the unregulated rail ``vrect`` against the 100 pF ``rail_cap``. Each has a 2 pF pump and a 2 pF storage capacitor, a clamp diode made of an hv NMOS whose body is on ``vss``, and a peak diode made of an hv PMOS whose well is on its cathode, so that no well or body falls more than 0.13 V below the substrate, even at carrier-on. The ``limiter`` holds ``vrect`` below 3.2 V: two long-channel hv PMOS in series sense the rail into a resistor, whose top drives an hv NMOS common-source stage with a resistor load, and the stage's drain pulls the gate of a 20 um hv PMOS shunt from the rail towards ground. The stage's gain takes the shunt from 1 uA to 1 mA within 0.07 to 0.15 V of rail at the three corners, and a small capacitor from the rail to the sense node lets the clamp act on the carrier-on edge and damps the loop.

The ``reference``, supplied from ``vout``, gives ``vref`` near 0.4 V, the bias currents of the regulator and the reset comparator, and ``ok``. It is a self-cascode subthreshold reference: an lv NMOS of 10 um2 over an hv NMOS of ten 1/1 fingers, their gates joined, sets ``vref`` as the difference of their thresholds, and it stands on the source step of an hv self-cascode (28 fingers over a 3/4 device carrying four times the current), a PTAT term sized against the slope that the threshold difference leaves. The typical schematic gives 0.416 V at 27 C. The branch current, about 20 nA, comes from ``vref`` across a stack of ten lv 1/10 segments into a four-unit PMOS mirror, so no resistor sets the level. An lv inverter on ``vref`` holds an hv start-up device on the mirror until ``vref`` passes about 0.3 V. ``ib_ota`` and ``ib_por`` are hv NMOS sinks under hv cascodes whose gates are ``vdd``. ``ok`` is high only while a replica branch, whose six hv 1/10 devices in series need some 50 mV more supply than the core, still carries half a unit, the start-up is off, the window's sinks are biased, and ``vref`` lies within about 5% of a copy of itself delayed by about 4 us, so it waits while ``vref`` rises or overshoots. The level leans on the difference of an lv and an hv NMOS threshold, which the kit's ss and ff corners move together; the process specification's independent threshold ranges would spread it further than the simulated corners show. The ``regulator`` is two leaves joined on ``gate`` and ``tail``. The ``ota`` is a current-mirror OTA on hv devices with an hv PMOS input pair, supplied from ``vrect``, whose output branch drives the 16 pF gate capacitor, the dominant pole. The ``follower`` is an hv NMOS of 500/0.5 um from ``vrect`` to ``vout``, and a 1:50 replica of it sets the OTA's tail through ``tail``, so the loop's crossover follows the load and the margin holds with the logic idle. Two local paths in the follower act on load steps faster than the loop: a push from ``vrect`` to ``vout`` conducts while a detector replica's current rises well above a copy held for about 10 us, and a sink from ``vout`` to ``vss`` conducts while it falls below a copy held for about 7 us. Until ``ok`` rises, a pre-bias through about 300 kohm of rhigh holds the gate near a follower replica plus one diode, so the output rises far enough for the reference to start and no further. The ``trim_ladder`` is an rhigh string from ``vout``. Six binary segments at its top, each shorted by an lv PMOS whose gate is its trim pin, set the feedback ratio, and the fixed string below them holds the taps ``fb_uv``, ``fb`` and ``fb_ov``. The window therefore lies 3.0% below and 3.2% above the trimmed level at every code. A 0.54 pF capacitor across the string above ``fb`` matches the string's capacitance below it, so the taps follow a fast move of the output, and adds a zero to the loop. ``out_cap`` holds ``vout`` against the logic's switching charge.

The reset comparator ``por_cmp`` runs from ``vout`` and compares ``fb_uv`` and ``fb_ov`` with ``vref``. Its output ``por_ok`` is high only while the output lies inside the window, ``ok`` is high and the supply guard holds. ``por_sync`` asserts ``rst_n`` at once when ``por_ok`` falls and releases it on the fourth rising edge of ``clk`` after ``por_ok`` rises. Both comparators have the same bias, so the window asserts as fast on a rising output as on a falling one. When the rail falls at tens of mV/us, as on carrier loss, the push's held copy lags the rail and the push lifts the output by up to about 8% while the window holds the logic in reset.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - ``rf``
     - input
     - carrier
     - antenna side of the macro, behind the L-match
   * - ``vss``
     - supply
     - 0 V
     - ground
   * - ``vrect``
     - output
     - 2.1 to 3.2 V
     - unregulated rail
   * - ``vout``
     - output
     - 0.85 V
     - regulated rail of the tag logic
   * - ``rst_n``
     - output
     - ``vout`` logic
     - low while the output is out of reach
   * - ``clk``
     - input
     - ``vout`` logic
     - tag clock, which times the reset release
   * - ``trim5`` to ``trim0``
     - input
     - ``vout`` logic
     - trim code, 0 gives the lowest output and 63 the highest

Trim
----

Each die is trimmed once at 27 C and 0 dBm. The production script ``python3 -m tagsupply.trim READING`` reads one measurement of ``vout`` at a known code and prints the code that brings the output nearest 0.85 V, using the ladder law in ``tagsupply/ladder.py``, in which the output is proportional to 231 plus the code. One code moves the output by 0.43% at code 0 and by 0.34% at code 63. A reading file holds three lines, for example::

   temp_c = 27
   code = 32
   vout_v = 0.8412

The script refuses a reading with a missing, repeated or unknown field, a value that is not a number, a temperature other than 27 C, a code outside 0 to 63, an implausible voltage, or a target beyond the ladder's reach, and exits with an error.

Results
-------

The results of the sign-off run are tabled in the README with the run that made them, and the rows not met yet are listed with their reasons in ``signoff/pending``. The core's figures come from its extracted layout, and every other figure from schematics.
