Design notes
============

These notes list the hazards of this design and how the circuit or its benches avoid each. Figures are schematic figures from ``signoff sim`` at the corner named, unless a note says otherwise. Scratch runs are copies of the decks that ``signoff sim`` wrote, changed as the note says, and are not kept in the project.

Core
----

Pump nodes below ground at carrier-on
   While the stage inputs are still low, the pump node of every stage swings about 1 V below ground, not only the first one's. A clamp diode with its well on its cathode follows it, and the wells of the first cut's hv PMOS clamps reached -1.04 V in the 7 dBm run from zero at tt. Every clamp is an hv NMOS (40/0.45 um, 8 fingers) with its body on ``vss``, which is the anode in the first stage and lies below the anode in the others. The lowest well or body voltage is then -0.12 to -0.13 V at the three corners, extracted. An hv PMOS clamp with dynamic well bias does not hold: with 0.5 um bias switches the floating well is pulled to -0.54 V through its junction capacitance faster than they restore it, and 2 or 8 um switches cost 0.3 to 0.8 V of the -4 dBm rail at slow_cold (scratch held-rail runs).

Peak diode wells
   An hv PMOS diode whose n-well sits on its source has its drain junction forward-biased by the whole blocking swing, which took 250 uA from a rail held at its settled level. The peak diode's well is on its cathode (gate and drain), which also lowers its threshold while it conducts. A well on the pump node stops the pump altogether, and the core bench then reads the wells from a run at 2.1 V so that the fault still prints its figure.

Limiter leakage at fast hot
   Short sensing devices leak through the limiter at the bottom of the rail range (a 1 um by 3 um stack drew 8.8 uA at 2.1 V fast hot). The stack devices are 6 um long.

Carrier-on overshoot at 7 dBm
   On the carrier-on edge at 7 dBm the rail rises faster than the sensing stack can charge the shunt's gate, and without help it overshot to 3.26 V slow cold. A kick capacitor from the rail lifts the limiter on the edge (see the ringing note below).

Limiter knee against the resistor's spread
   A knee set by the sensing stack's current into an rhigh resistor follows the resistor's spread (1020 to 1700 ohm/sq between its corners), since the stack devices run near their zero temperature coefficient, where their voltage moves about 0.16 V per e-fold of current. With that resistor driving a 500 um NMOS shunt, whose 1 uA and 1 mA points lay 0.45 to 0.7 V apart, the limiter drew 3.35 uA at 2.1 V with ff devices, 70 C and worst-case passives, and clamped 1 mA at 3.30 V with ss devices, -20 C and best-case passives. The sense resistor drives a common-source hv NMOS stage with an rhigh load, and the stage's drain pulls the gate of a 20 um hv PMOS shunt. Its gain takes the limiter from 1 uA to 1 mA within 0.07 to 0.15 V, which leaves room for the resistor's spread: 0.26 uA at 2.1 V and 1 mA at 3.08 V at those crossings (limiter_leak decks, extracted). The knee still moves about 0.25 V between the resistor's corners. Knees set by device ratios alone lacked the gain (scratch sweeps of the limiter, schematic): the stack into a diode-connected NMOS that the shunt mirrors spans 1.02 V from 1 uA to 1 mA at slow_cold, and a stack current compared on a high-impedance node with a long PMOS from the rail spans 0.66 V at tt. An rppd sense resistor, with about half of rhigh's spread, loses the temperature slope that holds the rhigh knee up when hot, and the spread from the leaky crossing's knee to the other crossing's 1 mA point stayed at 0.90 V against 0.93 V.

Ringing of the amplified limiter
   Without a kick capacitor the stage and the shunt rang after carrier-on at 7 dBm (98 mV peak to peak on the rail at 3 us, slow_cold), and the rail overshot to 3.24 V with ss devices, -20 C and best-case passives (scratch runs of the schematic core from zero). The 0.25 pF kick goes from the rail to the sense node, where it lifts the stage on the edge and damps the loop, and the same run peaks at 3.06 V. A 0.1 pF kick still overshot to 3.10 V.

Rail at -6 dBm slow cold
   The pump diodes are 40 um wide. With 20 um the slow cold rail at -6 dBm and 24 uA is 1.80 V, with 40 um 2.00 V, and 60 um adds only 60 mV more.

Settled rail search
   A straight line across the limiter's bend reads the settled rail low (21 mV in the first search). The search splits the bracketing interval twice before it interpolates. The trim point's rail is found at 27 C, since the die is trimmed there, so the held-rail deck gives its own ``.temp 27`` over the corner's temperature.

Layout
------

Extraction run time
   Magic extracts every finger as a device, and the 7 dBm run from zero then took over 3.5 CPU minutes. ``tools/merge_fingers.py`` merges parallel fingers of the extracted netlist, which brings that run to 56 s.

Wire loads in a drawn block
   A ``cparasitic`` element in a drawn leaf counts as an ideal element in LVS. The drawn leaves carry none, and the extraction supplies their wiring (681 fF in the core).

MIM plate size
   Magic's ``cap_cmim`` generator limits plates to 30 um. The layout script raises its maximum width and length, within the kit's area rule for one plate (5625 um2).

rhigh layers
   Magic writes rhigh without the nSD and EXTBlock layers that the kit's DRC expects. ``layout/rhigh_layers.py`` copies the pSD shape onto both.

DRC slips
   Three slips were met and are drawn around in the script: the shunt's gate pads are below the Metal2 minimum area until strapped, a ring tap's Metal1 comes too close to the guard ring, and a TopMetal1 strap must keep 1.64 um from the reservoir plates. A strap left 0.5 um short after a finger count changed opened a stage output, which LVS caught; it is the planted layout fault.

Reference
---------

Slope of lv devices in weak inversion
   Wide or low-density lv NMOS in deep weak inversion change their temperature slope between the corners (-0.88, -1.00 and -0.70 mV/K for a 10/10 device at 10 nA at tt, ss and ff). Only long, narrow lv devices at 100 nA or more a square hold their slope, so the lv device of the pair runs there.

PTAT step
   An lv-over-hv self-cascode alone reaches a zero temperature coefficient only with its hv device in moderate inversion, which costs headroom and ties ``vref`` to the current. A separate hv self-cascode under the pair gives the PTAT step, and the zero-coefficient level, about 0.41 to 0.42 V, sets ``vref``.

Headroom at ss and -20 C
   The core's top node sits at ``vref`` plus the lv device's gate voltage, about 0.67 V at ss and -20 C. The lv device runs at the lowest gate voltage whose slope still holds, and the hv device uses 1/1 fingers. The line sensitivity at slow_cold (0.59 to 0.93 %/V) is still above 0.5 %/V, with the top node's PMOS source near the edge of saturation.

Start-up sensing
   A start-up that senses the hv core node, a logarithmic measure of the current, turns off early, and the core then crawls for 100 us at ff hot or sits nearly off when cold. The start-up senses ``vref`` with an lv inverter. A pull-up chain of PMOS with their bodies on ``vdd`` suffers reverse body bias and never raised the start node on a fast ramp, so one pull-up gated by ``vref`` is used. An hv 1/1 kick device overshoots ``vref`` to 0.55 V with a slow decay, and an hv 1/5 device does not.

Delayed copy for ok
   A delay made from a narrow device in deep subthreshold (in the Gohm range) lets gmin and leakage pull the slow copy of ``vref`` 9 mV low, which gave false window faults. The delay is made of copies of the lv device biased like it, so that its resistance tracks the device's current.

Delayed copy dragging vref
   The slow copy's charging current comes out of ``vref``. With 1.9 pF behind four copies of MT (about 5 Mohm), ``vref`` ran about 40 mV above the slow copy while the copy charged, and the core crawled with it at every corner: in the startup bench at slow_cold ``vref`` rose from 0.28 to 0.41 V over about 110 us, and in the reference bench at ss, -20 C and 0.80 V it was still 0.5 mV low at 130 us, which was the whole of the slow_cold line figure (0.59 to 0.93 %/V against about 0.1 %/V settled). An ideal buffer between ``vref`` and the same delay brings ``vref`` within 1 mV in 20 us, so the charge drawn is the cause. A larger resistance for the same 10 us (16 segments of 1/10 into 0.12 pF) puts 160 um2 of gate on ``g`` and is no faster than four segments into 0.5 pF (``vref`` within 1 mV at 51 and 52 us at 0.80 V). The delay is four 1/10 segments into 0.12 pF, 22 Mohm and 4.0 us at tt (3.3 to 5.6 us over the corners): ``vref`` is within 1 mV in 29 to 35 us at 0.76 to 0.80 V, ss and -20 C, and the line figure is 0.09 to 0.11 %/V at slow_cold (signoff sim reference, 8 samples, schematic).

Window blind before its sinks are biased
   The window's tail and sinks hang on ``n``, which carries 275 um2 of hv gate charged by one unit and comes up some 15 us after the core at slow_cold. Until then ``wl`` and ``wr`` sit at a ratio of leakages and ``wbad`` read low: once the delay no longer dragged ``vref``, ``ok`` rose at 37 us with ``n`` at 0.44 V, fell at 42 us when the window woke, and rose again at 65 us (scratch copy of the slow_cold startup deck with a smaller delay). An hv NMOS on ``n`` at the foot of the ``wbad`` pull-down holds ``wbad`` high until the sinks conduct.

Window late after its sinks are biased
   The window's PMOS loads sit at ``vdd`` while ``n`` is low, and once ``n`` is up the tail must pull their gates down to their level before either mirror carries its share; until then ``wl`` and ``wr`` read low together. With single fingers of 2/10 and 3/10 um (50 um2 of lv gate a side) this took some 15 us at slow_cold: in the ramp bench's sample 3 ``n`` was up at 78 us, ``wl`` and ``wr`` still sat at 0.034 and 0.003 V at 85 us with ``vref`` 0.407 V and the slow copy 0.404 V, and ``ok`` rose at 93 us with the rail held (scratch copy), after the ramp's rail had begun to fall at 87 us, so ``rst_n`` was never released. The tail and the sinks are not the cause: an hv unit on ``n`` carries 3.73 nA at 0.23 V and 3.77 nA at 0.8 V at ss and -20 C, and a smaller pre-bias clamp, which lifted the output before ``ok`` to 0.822 V, left the window bad. The loads are 1 um fingers 4 um long (20 um2 a side) with the 1.5 set by finger count: ``ok`` rises at 84 us in the same copy, and all four ramp samples release (released error 4.03 to 4.48%, signoff sim por_ramp, slow_cold, schematic). Loads 3 um long raise ``ok`` only 1 us sooner there (82.9 us) and spread the edges more. The single fingers of 2 and 3 um also gave less than 1.5: the edges lay 17.1 mV either side of the slow copy at ss and -20 C, and lie 18.6 mV with the fingers (200 mismatch draws of the window alone, DC). The edges spread by 3.0 to 3.3 mV (one sigma), 2.6 mV of it from the hv tail and sinks, and the nearest edge of the 200 draws lies 10.1 mV from the slow copy.

Headroom replica against mismatch
   The replica branch's current is mirrored by a stack of hv 1/10 devices and compared on ``okx`` with a fixed fraction of a unit. With stacks of two devices and 0.9 of a unit, the 10% margin lay within the stacks' mismatch (about 2.2 mV of threshold, 8% of current in weak inversion). Over 200 draws of the reference alone at ss and -20 C, 11 never raised ``ok`` even at 0.95 V, and the thresholds of the others spread from 0.726 to 0.803 V (supply falling at 0.2 V/ms). A die whose threshold lay above the pre-bias level rested at 0.787 V with ``ok`` low and never released ``rst_n`` (sample 48 of ``signoff sim rest_start --corner slow_cold --samples 64``, schematic). The comparison is now made at half a unit, two unit PMOS in series (MP6A and MP6B), and each stack has six devices, so that the replica still drops out above the core. Over the same 200 draws every die raises ``ok``, and the threshold lies at 0.732 to 0.746 V (3.4 mV sigma). Without mismatch it lies 46 to 74 mV above the supply at which ``vref`` moves by 0.5%, at tt, ss and ff from -20 to 70 C, where the stacks of two lay 58 to 89 mV above it (reference alone, scratch decks).

Long devices
   The kit's PCell allows 10 um of channel length at most, so longer devices are series stacks. Stacks 0.15 um wide spread the current three to four times over the corners, and 1 um wide segments into a four-unit diode bring that to about 2.1 times.

Other equilibria of the reference
   A DC operating point of the reference lands on other equilibria (0.33 V, 0.19 V) with some mismatch draws. The reference bench takes its operating point from a supply ramp. ngspice's ``reset`` restores the corner's temperature, so the line figure is taken at the corner's own temperature.

Regulator
---------

Idle loop
   The follower's transconductance at the 0.4 uA that the ladder and reference draw puts the output pole near the loop's crossover, and a fixed OTA tail leaves 13 to 16 degrees with the logic idle. The OTA's tail is a 1:50 replica of the follower's current, passed on ``tail``, plus the reference's start part of 6 to 11 nA. The idle margin is 71.5 deg at tt (signoff sim stability, schematic). With 55 to 176 nA of start current the idle margin was 28 to 34 degrees.

Pre-bias against the rail
   A bare PMOS pre-bias with its gate at 0 follows the rail, and the output before ``ok`` reached 1.18 V at 3.2 V. The pre-bias runs through an rhigh resistor into a follower replica plus one diode, which bounds the output before ``ok`` over the rail and load. A wider clamp diode lowered the output before ``ok`` to 0.70 V at slow_cold, where the level shifter could not flip at that ``ok`` and the output stuck. The shifter's NMOS are 20/1 um against 0.3/40 um loads, and it flips near 0.63 V at slow_cold.

Pre-bias level against the headroom replica
   The pre-bias holds the output until ``ok`` rises, so its level must clear the headroom replica's threshold on every die at the low end of the rail range. At ss and -20 C the 2.1 V rail leaves little across the pre-bias resistor, and 128 um of rhigh passed 0.9 uA, which held the output at 0.76 V before ``ok`` with the bench's 20 uA. The resistor is 91 um (about 300 kohm at tt), which passes 1.25 uA at slow_cold and 8.2 uA at fast_hot before ``ok``. With ``ok`` held low the output then rests at 0.781 to 0.792 V with 20 uA and at 0.772 to 0.782 V with 50 uA at slow_cold (64 samples, scratch copies of the rest_start decks), at least 26 mV above the replica's highest threshold over 200 draws (0.746 V, see the replica note), and ``okx`` is low on every one of these dice.

Overshoot on the hand-over
   With the clamp switch on the gate and the pre-bias switch on the resistor's end, the clamp turned off first while ``hold`` rose, since the pre-bias switch's source climbs to the rail as it turns off, and the pre-bias current charged the gate unclamped: at fast_hot the output rose from 0.91 V before ``ok`` to 0.99 V after it, and to 1.04 V with no load. The clamp switch's source and body are on the resistor's end as well, so both switches share a source and the wider clamp turns off last. With the 91 um resistor the output peaks at 0.93 V at fast_hot (signoff sim startup, schematic) and at 0.99 V with no load (scratch copy, no load).

Finger width sets mirror ratios
   The model's current for the same total W/L depends on the finger width (ten fingers gave about 1.8 times one finger). Replica and detector devices use the same 10 um fingers, and their ratios are set by finger count.

Load-step dip
   With the gate held, a step from 10 to 50 uA moves the output by U_T ln 5 (35 to 48 mV from -20 to 70 C), and the OTA lifts the 16 pF gate node no faster than its crossover allows, so any path into the gate node is too slow. The follower has a push of its own: a detector replica's current is compared on node ``sense`` with a copy held for about 10 us, and a 10/0.5 um hv PMOS from ``vrect`` to ``vout`` conducts while the replica's current jumps. A weak PMOS holds ``sense`` up when the replica carries nothing, since otherwise "push on, output high, gate at 0" is a second operating point. A small hv cascode on ``vout`` isolates the push gate from the long sense device. The ratio of sense and detector sets the trip, and the mismatch of replica and detector sets its worst case. The trip must lie above the logic's ripple: with 13 sense fingers against the detector's ten the push fired on every clock edge at -4 dBm, drew its current from the rail and lifted the output, which gave 17.7 mV of ripple with the rail 90 mV low at tt and 48.6 mV of ripple at slow_cold, where the chain missed by 4.5%. With 15 fingers the same chain windows show 6.5 and 9.9 mV of ripple and the rail holds (scratch copies of the chain decks, extracted core), and the step's dip grows from 17.7 to 20.2 mV to 20.4 to 24.5 mV (signoff sim load_step, schematic).

Release overshoot
   On the release from 50 to 10 uA the follower simply turns off, and 10 uA discharges 605 pF slowly, so the output rose 29 to 37 mV. A sink of its own holds this at 10 to 14 mV: a stacked reference detector's current is held for about 7 us, a 1.25 times copy of it runs against a matching release detector, and the difference drives a 10/0.5 um hv NMOS from ``vout`` to ``vss`` through a 1:160 mirror. A pull-down that mirrors half of the live reference current keeps the sink off at rest at any load, and the held capacitor goes to ``vrect`` so that the sink powers up off. Several first attempts failed and explain the details. A voltage-mode trigger must swing 0.5 V on a weakly driven node and lagged 250 to 300 ns. Single 0.5 um detectors gain about 7% of current per 0.1 V of drain voltage, so both detectors are stacks of two. The follower's replica as the reference made the sink draw 20 to 50 uA at rest at 3.2 V. A resistor pull-down gave a fixed dead zone that the rest current outgrows at 50 uA, where the sink latched. A held time constant of 1.2 or 2.6 us let a release to an idle load overshoot 23 to 30 mV. The sink conducts for about 50 us after a release, which is the price of holding a release to an idle load.

Loop break
   A 1 GH loop-break inductor does not converge in the operating point. The stability bench closes the gate at DC through 1 Gohm and injects through 1 F.

Ladder
------

Series trim
   The ladder is a series trim: six binary rhigh segments at the top of the string, each shorted by an lv PMOS whose gate is its trim pin, above a fixed string that holds ``fb_uv``, ``fb`` and ``fb_ov``. The window ratios do not depend on the code, and the ladder has six switches. Selector trees over a tapped string (three trees of 252 switches) made a carrier-rate run ten times slower than the rest of the chain. A single selector where the output enters the string leaves the string open while the selector is off, which gave a second operating point with the follower off and stopped the start-up transient near 0.6 V.

Switch resistance
   The MSB switch, whose source sits lowest, has the least gate drive, so equal switches make the step from code 31 to 32 small (0.30% against 0.38% beside it). The switches are 0.13 um long and scaled with their segments, the MSB one wider than its binary share. The steps follow the ladder law (0.34 to 0.43%). The law's step grows towards code 0.

Phase margin with the series ladder
   The series ladder's resistance at ``fb`` costs phase at fast hot. A MIM capacitor from the top of the string to ``fb`` adds a zero, near 200 kHz at 0.29 pF; its present 0.54 pF is set by the tap lag below.

Tap lag on a moving output
   ``fb`` and the window taps carry the OTA's input gate, the comparators' gates and the string's own capacitance to ``vss``, about 0.54 pF, so a 0.29 pF capacitor from the top of the string brought a fast move of the output to ``fb`` at 0.71 times the ladder's ratio, and the rest followed through about 1.3 Mohm (AC from the top of the string to the taps, scratch copy of the stability deck with ``por_cmp`` on the taps, tt, code 32). When the push lifted the output at about 17 mV/us on carrier loss, the taps lagged and the high trip asserted only at 0.8956 V (+5.4%), so the output stood 4.79 to 5.36% off with ``rst_n`` released (``carrier_loss_err_pct``, ``signoff sim por_ramp --corner tt``, 4 samples). The capacitor is 0.54 pF (19 by 19 um), as much as the taps carry, which holds the taps' share at 1 MHz at 0.93 to 1.10 times the ratio at tt, slow_cold and fast_hot, and the loop gains 0.1 to 5.6 degrees (``signoff sim stability``, three corners). The carrier-loss error is then 4.21 to 4.63% and ``released_err_pct`` 3.52 to 3.94% (same runs). The taps still lag by up to 1.9% while the push lifts the output, since ``fb`` passes ``vref`` by 15 to 30 mV and the OTA's input pair, whose tail follows the follower's falling current, leaves balance: with the OTA fed from an ideal copy of ``fb`` the taps track within 0.3% and the high trip asserts at +3.1% (scratch copy of tt sample 4's carrier-loss deck).

Reset
-----

Comparator delay at the carrier-loss slope
   The first stage's pole (gain times load capacitance over transconductance) delays the low trip on a 0.05 V/us fall. A tail of 24 units and a 0.5 um by 0.5 um second stage hold the lag to 4.6 mV.

Narrow-width effect in the bias mirrors
   An 8 um by 1 um lv NMOS mirrors a ratio of 17 where 8 is drawn. Every bias device is built from 1 um wide fingers.

Hysteresis device
   The hysteresis device is sized by simulation (1.0 um for 2 mV), since 0.7 um gives only 0.3 mV.

Second stage tripping early
   A wide second-stage PMOS trips 3 to 4 mV early and releases 8 mV late at fast hot. It is 0.5 um by 0.5 um with a sink of three units.

Logic below 0.45 V
   At slow cold with the output under 0.42 V every logic node sits at a ratio of leakages (``rst_n`` near 0.55 times the output), which is no logic level. The ramp bench does not judge ``rst_n`` below 0.45 V.

Logic
-----

Undriven reset after synthesis
   Yosys' dfflibmap leaves ``rst_n`` undriven unless the Liberty is read as a library first. The synthesis script reads it with ``read_liberty -lib`` before mapping.

Unknown reset in the RTL bench
   With ``por_ok`` starting at 0 there is no falling edge, so the RTL's ``rst_n`` starts unknown. The bench drives ``por_ok`` from unknown to 0.

Trim script range check
   A range check that assumes an output rising with the code raises an error on a reversed law instead of picking a wrong code, which hides the fault. The check assumes no order, and the tests swap codes 20 and 44.

Simulation
----------

Second operating point of the supply
   The supply has a second DC solution with the reference off, in which an ideal sink pulls the output below ground (-0.08 V at 2.727 V, code 32, tt). Gmin and source stepping both fail to leave it. The held-rail decks hold the main nodes near their regulated levels in the transient's initial solution, settle for 300 us, and read the output twice 50 us apart, which must agree within 0.2 mV (at 3.2 V the release sink's held copy is still decaying from its start level at 150 us, which moved the output by up to 0.8 mV over 150 to 200 us in four of 48 regulation runs). The chain takes its supply state from the last point of a 200 us settling transient, and the rejection and stability benches give every node's last value as a ``.nodeset`` to their AC operating points. A bare operating point read 33 dB of rejection at fast_hot and 2.1 V, and the stability deck's hand-kept nodesets had to be interpolated by corner and rail and named every internal node of the reference.

Start from rest at a 0.2 us step
   The regulation bench's outputs at 2.1 and 3.2 V are taken after a start from rest on a rail ramped up in 10 us. At a 0.2 us step the start of fast_hot sample 5 at -20 C and 3.2 V stopped with "timestep too small" on ``vout`` at 33.5 us, where ``ok`` rose and the level shifter in the ``ota`` flipped (sign-off run of d3c3442). At 0.1 us the same deck runs through and settles at 0.8461 V, so every start from rest takes a 0.1 us step, as the startup and rest_start decks do. The two trim readings at 27 C still start near the regulated state, since the finer step would add about 14 s to every trimmed run.

Whole-chain operating point
   The operating point of the whole chain does not converge with the reset comparator's hysteresis, ``por_sync`` and the logic load present, and ngspice then falls back to a transient start from zero. The chain solves the supply side alone on the held rail first and holds its nodes at that solution while the operating point of the rest is found.

Time step collapse in the reset parts
   Slow transients that carry ``por_cmp`` and the gates of ``por_sync`` on the regulated output stop with "timestep too small", the step cut to 2.5e-20 s, at the moment a window comparator output crosses the window gate's threshold. The stop is a Newton failure that ten times the iteration limit (itl4 100), reltol 1e-3 or vntol 10 uV do not move, and the node that the message names is only the first one in the matrix that fails the convergence test: with the reset instances placed first in the deck it names ``ib_por`` instead of ``xreference.p``. The ramp deck of tt sample 1 stops at 149.6 us every time. It stops with the clock held low as well (149.7 us), and with a single flip-flop whose reset pin is on ``por_ok`` (129.5 us), but runs through when ``por_ok`` drives an inverter or 30 fF instead, when the four flip-flops' reset pins are held by a source (in reset or released), and with 20 fF more on ``bad_ov`` (scratch copies of the ramp deck with the clock held). A kit buffer between ``por_ok`` and the reset pins, or a kit NOR gate for the window, does not help. The trouble needs the flip-flops' reset pins on the comparator's output and moves with any small change of the netlist, so no circuit change was found that holds at every corner, nor any simulator setting short of trtol 1, which ngspice also sets whenever an XSPICE device is present and which ran the tt ramp through in 8.1 minutes against 4.0 with the RTL.
   The ramp, startup and load-step benches therefore run ``por_sync`` as its RTL in Icarus through ngspice's d_cosim (``benches/reset_rtl.spice``), with ``por_cmp`` as transistors. Its inputs switch at half the output, ``rst_n`` swings to the output, and the flip-flops' input capacitance stays on ``por_ok`` (24 fF) and the clock (15 fF). The ramp bench then runs all four tt samples in 4.6 minutes. The quiescent deck keeps the gates of ``por_sync``, since its clock is stopped and nothing in it switches once settled, and the chain keeps them at the carrier's time step, where they run through.

Push on a falling rail
   The push's sense reference is the replica's mirror voltage held on a capacitor to ``vss``, so that it powers up with the push off. When the rail falls at 0.02 to 0.05 V/us (the ramp bench's slow ramp and carrier loss), the held gate lags the rail, the sense current fades and the push fires, lifting the output by 16 mV/us to 0.913 to 0.919 V before the rail is too low for it (tt, 4 samples). With the capacitor to ``vrect`` instead, the held gate follows the rail and the carrier-loss run stays within 3.4%, but at power-up the held gate starts at the rail and the push holds the output near 0.90 V for some 30 us; a 1.1 pF capacitor to ``vrect`` (about 2 us) leaves only a bump to 0.89 V before ``ok`` but lets the 10 to 50 uA dip reach 30.8 mV and reset the logic, and a switch across the filter resistor until ``ok`` latches the push on during the pre-bias (0.895 V before ``ok``, settled at 100.5 us; scratch and ``signoff sim`` runs at tt). The capacitor stays on ``vss``, and the high comparator, which had a tenth of the low one's current, has the same 24-unit tail and three-unit output sink, so that the window asserts while the output rises. Its assertion still lags the high trip while the output rises, as the tap lag note below explains.

Chain run time
   A step of the chain evaluates about 450 MOS, and the logic load sets 38% of its cost, the reset parts 28% and the supply with the core 25% (0.08 us trials at tt and 7 dBm, one part left out at a time). The ladder's six switches are a small part of the last share, so a ladder with fewer switches saves nothing here. Gear at the chain's 50 ps step damps the L-match, which then delivers less than in the held-rail runs at 22 ps: over the window the -4 dBm rail fell from its settled 2.619 V to 2.593 V at tt and from 2.787 V to 2.738 V at slow_cold, and at 7 dBm one step in five was rejected. The chain integrates trapezoidally at the same step, which holds the -4 dBm rail at 2.612 to 2.615 V and 2.781 to 2.784 V and takes 28% fewer iterations at 7 dBm (0.4 us trials, tt). At tt and -4 dBm a gear run at 20 ps agrees with it within 0.02 mV on the output and 0.3 mV on the rail, where gear at 50 ps reads the output 0.5 mV and the rail 18 mV low (scratch copies of the chain deck). Before the first clock edge the idle logic lets the output rise against a supply settled for the loaded average, so the first edge comes at 20 ns, and the run ends shortly after the fourth edge, where ``por_sync`` releases ``rst_n`` (1.2 ns after it at tt). The transient of the longest run, 7 dBm at fast_hot, takes 108694 iterations instead of 204670 (25601 steps and 2131 rejected instead of 42965 and 12554), and 4.5 minutes instead of 9.5 with both run side by side.

Crossings
---------

Each block's shortest bench ran once outside CI at the crossings of the specification's ranges: fast and hot with the 2.1 V rail, and the passives' corners against the transistors' (ss devices at -20 C with best-case resistors and capacitors, ff devices at 70 C with worst-case ones). Slow and cold is the slow_cold corner itself. The passive crossings are copies of the decks that ``signoff sim`` wrote for the named corner, with the resistor and capacitor library lines swapped.

.. list-table::
   :header-rows: 1

   * - Block, bench
     - Crossing
     - Result
   * - regulator, stability (``signoff sim --at vdd=2.1``, schematic)
     - ff, 70 C, 2.1 V
     - 78.4 and 76.6 deg at 10 and 50 uA, 70.8 deg idle
   * - reference and regulator, startup (``signoff sim --at vdd=2.1``, schematic)
     - ff, 70 C, 2.1 V
     - settles in 44.9 us
   * - reference, reference bench (nominal sample, schematic)
     - ss, -20 C, best-case passives
     - spread 0.82%, drift 0.54%, 0.170 uA, line 0.09 %/V, ``ib_ota`` 6.0 nA
   * - reference, reference bench (nominal sample, schematic)
     - ff, 70 C, worst-case passives
     - spread 1.90%, drift 0.42%, 0.344 uA, line 0.24 %/V, ``ib_ota`` 11.1 nA
   * - core, core bench's runs from zero and from the settled rail at 7 dBm (extracted)
     - ss, -20 C, best-case passives
     - highest rail at 7 dBm 3.054 V against 3.2 V, lowest well -0.150 V
   * - core, core bench's runs from zero and from the settled rail at 7 dBm (extracted)
     - ff, 70 C, worst-case passives
     - 7 dBm rail 2.277 to 2.322 V, above the 2.1 V floor, lowest well -0.099 V
   * - limiter, limiter_leak deck (extracted core)
     - ff, 70 C, worst-case passives
     - 0.258 uA at 2.1 V against 1 uA, knee (1 uA) at 2.201 V, 1 mA at 2.330 V
   * - limiter, limiter_leak deck (extracted core)
     - ss, -20 C, best-case passives
     - 1 mA at 3.078 V against 3.2 V, knee (1 uA) at 3.000 V

The limiter holds its rows at both passive crossings. With the first limiter, whose resistor drove an NMOS shunt directly, the same runs gave 3.35 uA at 2.1 V (knee at 1.99 V) and a 7 dBm rail of 3.189 V. The knee still moves about 0.25 V between the resistor's corners, and the limiter's gain stage keeps the 1 mA point within 0.15 V of it, as the note on the limiter knee explains. The held-rail runs at -4 and 0 dBm (the settled rails and their wells) were not run at either crossing.
