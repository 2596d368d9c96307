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
   With 550 unit resistors and three selector trees the ladder made a carrier-rate run ten times slower than the rest of the chain. The units below the lowest tap and above the highest are now one resistor each, which halved the run time. The tap ratios move only by the end contacts that the merge removes, and the trim takes that up.

Ladder with one selector at the top
   A ladder that selects where the output enters the string, with fixed taps for ``fb``, ``fb_uv`` and ``fb_ov``, gave exact 4.00% windows and ran ten times faster, but the supply's operating point then settled with the follower off and the output negative at 3.2 V, and the start-up transient stopped as the selector turned on near 0.6 V. With lv PMOS switches, gate tunnelling and off leakage also moved the ratio by up to 0.3% at fast hot. The three-tree ladder was kept. The top-selector ladder waits for a start-up that does not pass through a selector which is still off.

Time step collapse when the reset comparator switches
   With ``por_cmp`` on the regulated output, ngspice stops with "timestep too small" at the instant the comparator's hysteresis loop switches, at every maximum step from 20 ns up, with reltol 1e-3, a first-order integration or KLU. The comparator alone on a fixed supply switches cleanly. The ramp bench runs with a 5 ns maximum step, which takes about 35 minutes a corner, and the load-step, start-up and quiescent benches leave the reset parts out. The hysteresis nodes need real capacitance or a loop that regenerates less.
