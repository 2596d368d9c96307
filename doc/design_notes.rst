Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic runs with ``signoff sim`` at the corner named.

Core
----

Pump diodes with the well on the source
   The first pump stage took 250 uA from a rail held at its settled level. With the n-well of each hv PMOS diode tied to its source, the drain junction was forward-biased by the whole blocking swing. The well now sits on the cathode (gate and drain), which also gives forward body bias while the diode conducts and lowers its threshold.

Limiter leakage at fast hot
   A sensing stack of 1 um by 3 um hv PMOS drew 8.8 uA at 2.1 V fast hot, with the typical knee at 2.19 V, and took the current that the -4 dBm rail needs. The stack devices were lengthened to 6 um, which gives 0.68 uA at 2.1 V fast hot and still clamps at 2.98 V slow cold.

Carrier-on overshoot at 7 dBm
   Without a capacitor from the rail to the shunt gate, the rail overshot to 3.26 V when the carrier came on at 7 dBm slow cold. A 0.5 pF capacitor slowed the rise so much that the rail took over 5 us to reach the clamp, and 0.25 pF reaches it in about 3 us with no overshoot.

Rail at -6 dBm slow cold
   With 20 um diodes the slow cold rail at -6 dBm and 24 uA was 1.80 V. The diodes are now 40 um wide, which gives 2.00 V, and 60 um added only 60 mV more.

Settled rail read low
   The first settled-rail search read 21 mV low because a straight line across the limiter's bend underestimates the rail. The bracketing interval is now split twice before the rail is interpolated.

Supply
------

Output capacitor leakage
   The first output capacitor, 510 pF of lv MOS capacitors, leaked 2 uA through the thin gate oxide. It is now 440 pF of thick-oxide hv NMOS capacitors with 165 pF of cap_cmim stacked over them, at the cost of about 0.11 mm2 instead of the planned 30,000 um2.

Reference start-up at -20 C
   A single lv PMOS pull-up with its gate at ground was too strong at -20 C and kept injecting current into the reference after start-up. It is now five long devices in series, which pass a few nA.

Start-up kick leakage
   Leakage of the start-up kick NMOS at fast hot raised the reference by 2.5%. The device is now 0.15 um by 10 um.

Reference level
   With a 10 um long CTAT diode the zero-temperature-coefficient level sat near 0.34 V. A 0.5 um by 0.5 um lv diode and 17 PTAT resistor segments put it near 0.40 V.

OTA offset against the rail
   The OTA's offset moved with the rail through the Early effect of short mirrors and unequal mirror drain voltages, and the DC rejection was 47 dB. The mirrors are now 4 um long, and hv cascodes gated by the output hold both mirror drains, which gives 61 dB at typical.

Operating point in the wrong state
   The operating point failed at slow cold with a 2.1 V rail, and in the load-step transient, and landed in a wrong state. The benches now give ``.nodeset`` values for the output, the reference, ``ok``, the follower's gate and the level-shift latch.

Loop break
   A 1e6 H loop break did not converge in the operating point. The stability bench breaks the loop with 1 Gohm and 1 F instead.

Rejection read from a wrong operating point
   With the series ladder the rejection bench read 33 dB at fast_hot and 2.1 V, from an operating point that source stepping had found, and extra ``.nodeset`` values moved the fault to slow_cold (-47 dB). The bench now settles the supply in a transient first and gives every node's last value as a ``.nodeset`` to the operating point of the AC run, which reads 59.2 to 65.6 dB at the three corners.

Reset
-----

Comparator delay at the carrier-loss slope
   The first stage's pole (gain times load capacitance over transconductance, about 340 ns) made the low trip 8.6 mV late on a 0.05 V/us fall. A tail of 24 units and a 0.5 um by 0.5 um second stage bring the lag to 4.6 mV.

Narrow-width effect in the bias mirrors
   An 8 um by 1 um lv NMOS mirror gave a ratio of 17 where 8 was drawn. Every bias device is now built from 1 um wide fingers.

Hysteresis device
   A 0.7 um hysteresis device gave 0.3 mV of hysteresis instead of 2 mV. It was sized by simulation to 1.0 um.

Second stage tripping early
   A wide second-stage PMOS tripped 3 to 4 mV early and released 8 mV late at fast hot, near the edge of regulation. It is now 0.5 um by 0.5 um with a sink of three units.

Undriven reset after synthesis
   Yosys' dfflibmap without the Liberty read as a library first left ``rst_n`` undriven. The synthesis script now reads it with ``read_liberty -lib`` before mapping.

Unknown reset in the RTL bench
   With ``por_ok`` starting at 0 there is no falling edge, so the RTL's ``rst_n`` started unknown. The bench drives ``por_ok`` from unknown to 0.

Trim range check
   The trim script's range check assumed an output that rises with the code, so a reversed law raised an error instead of picking a wrong code. The check no longer assumes an order, and the tests see codes 20 and 44 swapped.

Logic below 0.45 V
   At slow cold with the output under 0.42 V every logic node sits at a ratio of leakages (``rst_n`` near 0.55 times the output). The ramp bench does not judge ``rst_n`` below 0.45 V.

Whole-chain operating point
   The operating point of the whole chain did not converge once the reset comparator's hysteresis, ``por_sync`` or the logic load was present, and ngspice fell back to a transient start from zero. The chain bench now solves the supply side alone on the held rail first, and holds its nodes at that solution while the operating point of the rest is found.

Trim ladder run time
   With 550 unit resistors and three selector trees of 252 switches each, the ladder made a carrier-rate run ten times slower than the rest of the chain, and a 214 us ramp with the reset parts took 13 minutes at tt. Merging the units below the lowest tap and above the highest halved that. The ladder is now a series trim: six binary segments of rhigh at the top of the string, each shorted by an lv PMOS whose gate is its trim pin, above a fixed string that holds the three taps. The window ratios no longer depend on the code, the ladder has six switches, and the same ramp runs in about one minute.

Ladder with one selector at the top
   A ladder that selects where the output enters the string, with fixed taps for ``fb``, ``fb_uv`` and ``fb_ov``, gave exact windows and ran ten times faster, but the supply's operating point then settled with the follower off and the output negative at 3.2 V, and the start-up transient stopped as the selector turned on near 0.6 V. The series trim ladder keeps the string connected at every code and at every output level, since its switches only short segments.

Switch resistance in the series trim ladder
   With equal 0.5 um long switches the step from code 31 to 32 was 0.30% against 0.38% beside it, since the MSB switch, whose source sits lowest, was far more resistive than its share. The switches are now 0.13 um long and scaled with their segments, the MSB one wider than its binary share, which gives steps of 0.34 to 0.43% following the ladder law at tt, slow_cold, fast_hot and the crossings ss 70 C and ff -20 C. The law's step grows towards code 0, so the largest step is 0.43% there.

Ladder centre against the first cut's reference
   With 125 units below ``fb`` the fast_hot die read 0.7564 V at code 32 and needed more than code 63 gives, so the load-step bench could not trim it, and the slow_cold die trimmed to code 2. With 122 units the slow_cold die trims to code 1 and the fast_hot die to code 63. The ladder spans the same 27% either way, and the first cut's reference spreads over nearly all of it.

Phase margin with the series ladder
   The series ladder took the fast_hot margin at 10 uA from 50.6 to 49.3 degrees. A 0.29 pF MIM capacitor from the top of the string to ``fb`` adds a zero near 200 kHz, which gives 54.1 degrees there and 65.1 to 81.1 degrees elsewhere.

Held-rail operating point in the dead state
   With the series ladder the held-rail operating point at 2.727 V, code 32 and 20 uA fell into a second solution in which the reference is off and the ideal sink pulls the output to -0.08 V. Gmin and source stepping both failed and the transient start ended there. Other rails and codes converged. The held-rail decks now hold the supply's main nodes near their regulated levels in the transient's initial solution and let it settle for 200 us, and the output is read twice 50 us apart and must agree within 0.2 mV. A start with uic instead stopped with "timestep too small" on two of 16 tt mismatch samples. The chain takes its supply state from the last point of the same transient.

Time step collapse when the reset parts switch
   With ``por_cmp`` and ``por_sync`` on the regulated output, ngspice stops with "timestep too small" as the reset switches. The node that the message names is only the first node of the netlist: it read ``xreference.vn`` in the ramp deck and ``ib_por`` once the reset instances were listed first. The stop is reproduced without the supply, on one ``sg13g2_dfrbpq_1`` run from a fixed 0.87 V with a 2.56 MHz clock and a reset that toggles every 1.1 us, at maximum steps of 2, 5 and 20 ns, with reltol 1e-3, KLU, the trapezoidal method, first-order gear or a larger gmin. The same deck runs through at a 1 ns maximum step, as do ``sg13g2_dfrbp_1`` and a chain of four flip-flops with the tie cell. Without the clock it runs through at 20 ns. In the ramp deck at 20 ns, holding ``por_sync`` in reset or feeding the comparator and ``por_sync`` from an ideal copy of ``vout`` carried the tt ramp through. The comparator changes that were tried (hysteresis device on ``fb_uv``, no hysteresis, three output inverters), an ideal buffer on ``vref``, an RC filter on the reset parts' supply, rshunt and itl4 did not. At a 1 ns maximum step the whole tt ramp runs through in 11 minutes (released 4.1% high and asserted 4.5% low at code 32, untrimmed), fast_hot still stops at 115.9 us, and at slow_cold the output never rises above 0.49 V on the slow ramp to 2.1 V. The ramp bench runs at a 20 ns maximum step, where it stops. The cause is not found yet.
