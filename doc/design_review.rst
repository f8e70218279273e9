Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the specification, the plan and the locked limits.
Their findings are listed below with the fix that was adopted and the bench
or test that covers each one. A second reading of the plan, and a review of
the changed sign detectors, follow in their own tables.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Entry
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Tying the detectors' negative supply to a node at VSS after D1 = D2 = 0
       strengthens the pull-down and lowers a trip point that is already below
       both inputs, so the common-mode action is positive feedback.
     - serious
     - Superseded by the floating-inverter detectors (see C1 below), whose
       reservoir floats to the inputs' common mode on every clock.
     - detector bench, thresholds after a common-mode step of +20 mV and -20 mV
   * - R2
     - A 1 mV resolution against a 3.7 mV packet step makes every source
       packet overshoot into a sink packet, and the count carries
       n (I_P - I_N) / M, up to 0.4 nA on a true 1 nA.
     - serious
     - The no-fire band is at least half a step on each side and narrower than
       one step. It is set by a designed offset of opposite sign in the two
       detectors.
     - detector bench (band half-widths); ripple bench prints n/M at +1 nA
   * - R3
     - At 15 nA after 200 clocks of power-down RE is about 217 mV off and
       recovery takes about 172 clocks.
     - serious
     - The wake row is benched at 1 nA. The datasheet states the largest
       power-down charge recovered within 96 clocks.
     - wake bench at 1 nA; recovery envelope as a make target (not built yet)
   * - R4
     - Power-down holds the multiplier's PMOS gates at VDD, the start-up
       condition, so the injector fights the pull-down.
     - serious
     - Power-down gates the start-up device off.
     - pdcurrent bench; startup bench with PD held through a VDD ramp
   * - R5
     - Clearing the flip-flops stops neither their clock nor the reservoir
       precharge, 1 to 6 nA in power-down.
     - serious
     - CLK is gated by PD in its first receiver, and the detectors rest in
       their precharge state with no path between the rails.
     - pdcurrent bench with CLK running, from a transient
   * - R6
     - A gate line pulled to a rail in power-down takes 16 to 77 clocks to
       recharge from a 1 nA branch.
     - serious
     - The arrays are held off by their cascode gates, and transmission gates
       cut the gate lines from their diode devices, so the lines keep their
       charge. The bias raises a ready signal once its start-up overshoot has
       passed, and only then are the lines reconnected.
     - wake bench; startup bench loaded with the gate lines
   * - R7
     - An additive trim's step grows to 7.2% at the low-resistance corner and
       the gain error reaches 6.1%.
     - serious
     - A ratio trim, I = I_ref (36 + code) / (51 - code), with output units
       added and diode units removed, steps of 4.5% to 4.9% at every code and
       corner, and a search that ends by comparing the two nearest codes.
     - outstage bench (largest step); trim bench (gain_trimmed)
   * - R8
     - One reservoir cannot be tied and precharged on consecutive clocks.
     - moderate
     - Every clock has a precharge phase (CLK high) and an evaluation phase
       (CLK low), and both reservoirs are precharged on every clock.
     - detector bench, a run of agreeing clocks followed by source and sink runs
   * - R9
     - Headroom was checked at 0 C. At 60 C two devices need 230 mV of the
       200 mV available.
     - moderate
     - The headroom is split the other way round from the plan's first fix:
       the mirror runs at 3.2 to 3.5 kT/q of drain voltage, set by a replica
       cascode bias, and the cascode keeps 100 to 124 mV at CE = 0.2 V. The
       packet charge moves by at most 0.74% over the compliance range.
     - outstage bench at CE = 0.2 V and 0.35 V (outstage_compliance), and at
       ff, 0.55 V, 60 C outside CI
   * - R10
     - The untrimmed count ratio sits at the edge of the planned bound.
     - moderate
     - The function row bounds the ratio to 0.5 to 2.0, and the nominal code
       is the one nearest 30 nA at the typical corner and 27 C.
     - loop bench (function_corners)

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Entry
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With one floating supply terminal the settled detectors always agree.
       At 0.7 V with RE 10 mV below VREF, tying the positive terminal to B
       drains B until both outputs are low. The outputs differ only while the
       trip point crosses the inputs, at a moment that moves with the corner.
     - serious
     - Each detector is a floating-inverter comparator. Both source terminals
       of its inverter pair are fed from one reservoir capacitor that is
       precharged and then isolated from both rails, and a latch resolves the
       pre-amplifier's output.
     - detector bench, source, sink and idle decisions at each corner
   * - C2
     - The reservoir selection after a packet is undefined, and returning to
       the rails after a packet allows a packet on every second clock only,
       15 nA from 30 nA packets.
     - serious
     - No selection is left. Both detectors are precharged on every clock
       whatever the last decision was.
     - detector bench, consecutive source and sink decisions at 0.55 V and 0.7 V

Review of the changed sign detectors
------------------------------------

The floating-inverter detectors (entry C1) change the plan, so they were
reviewed again by a reviewer who was given only the specification and the
changed plan. The reviewer worked each case in ngspice on test circuits of
their own with the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Entry
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Mismatch against the no-fire band. With 8/2 um input devices the
       detector's offset sigma is 0.76 mV. At ff, 0.55 V, 60 C the band is
       5.25 mV wide against a 4.30 mV step, and 19% of dies get a band
       narrower than one step. A band of 3.0 mV against a 3.7 mV step gave
       n/M = 3.4% at 1 nA in a behavioural loop.
     - serious
     - The detector's offset sigma must stay below 0.46 mV, about 44 um2 of
       gate a device, or the band must come from one comparator whose own
       offset moves only the band's centre.
     - open: detector bench mismatch samples; ripple bench n/M
   * - D2
     - The pre-amplifier does not hold its integral. Once the reservoir is
       empty the outputs return to static inverter levels, and its gain at a
       fixed strobe time falls to 0.1 to 2.8 at one corner or the other. The
       plan defined neither the strobe nor the output reset level.
     - serious
     - The pre-amplifier outputs are reset to VREF, the inputs' common mode,
       and the latch is driven by those outputs and fed from the floating
       reservoir through a current limiter, so it fires with no separate
       strobe at a time that follows the inverters' own speed.
     - detector bench, decisions, band and decision time at each corner
   * - D3
     - Kickback onto VREF through its 10 kohm source peaks at 0.48 mV (tt) to
       2.91 mV (ff, 0.7 V, 60 C) 13 to 22 ns into evaluation.
     - moderate
     - The current-limited latch decides 0.2 to 1.6 us into evaluation, after
       the edge kickback (5 to 12 mV for tens of nanoseconds) has decayed.
     - detector bench prints the kickback at the decision (detector_kickback)
   * - D4
     - In power-down the two detectors leak 2.4 nA at ff, 60 C against the
       1 nA stretch row, 66 pA at typical.
     - minor
     - Stretch row only. Long or stacked series switches can cut it later.
     - pdcurrent at fast_hot (stretch)
   * - D5
     - A PD release 50 ns before a rising edge leaves 50 ns of evaluation, and
       clock 1 can carry a wrong or runt packet.
     - minor
     - The first 96 clocks are blanked by the decimator, so a wrong first
       packet does not reach the count.
     - wake bench
   * - D6
     - The offset of a width ratio k is larger than n UT ln(k): 2.53 mV at
       k = 1.06 against 1.71 mV.
     - minor
     - The ratio is set from transient runs of the detector bench.
     - detector bench

Review of the first cut
-----------------------

The first cut of the whole macro was measured and read against the
specification. Each finding below is a failing case on that tree. Its
figures come from that review's own runs of the first cut's decks, which are
not committed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Entry
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The ripple figure was the plain mean of the simulator's points, which
       crowd around the clock edges where RE kicks by about 15 mV. A 0.9 ms
       typical loop run at +10 nA gave 3.91 mV against 0.89 mV as a
       time-weighted rms over the same 39 clocks.
     - serious
     - Every mean and rms is taken over time: each straight segment of the
       waveform counts by its duration.
     - tests/test_measure.py, a sine sampled densely at its peaks gives
       A/sqrt(2); ripple bench (re_ripple)
   * - F2
     - The output stage's gate lines did not hold their charge through
       power-down at fast_hot. After 40 ms of PD the first packet was 98%
       short on the source path and 95% on the sink path, and a sensor
       sleeps for seconds.
     - serious
     - Planned in doc/architecture.rst and not yet in the cells: the lines
       stay tied to their diode devices and drain in power-down, every mirror
       on the way to a line is scaled by eight until ``ready``, and the
       flip-flops are held clear until ``ready``.
     - open; a bench of the first 10 packets after release from the
       power-down operating point comes with the changed stage
   * - F3
     - bias_startup measured settling against the run's own final current, so
       a dead reference could pass. With the start-up injector's gate tied to
       VDD the reference stayed at 2 pA.
     - serious
     - Planned with the changed bias: the reference current bounded at every
       corner, settling taken against a separate transient, and the dead
       injector kept as a planted fault.
     - open
   * - F4
     - ``rshunt = 1e13`` turned the first Newton iteration of the operating
       point into NaN, and slow_cold's operating point failed.
     - serious
     - Planned: no bench uses rshunt and every node has a DC path through a
       kit device. With the changed packet path and no rshunt the operating
       point converges at every corner, but the first cut's detectors still
       stop the transient (doc/failures.rst).
     - open
   * - F5
     - With reltol 1e-3 and 1 us steps the typical loop transient stopped at
       127.9 us, while the bias's ``ready`` ramped at 17 mV/us through a
       minimum inverter and the line switches closed.
     - serious
     - Planned: ``ready`` through a Schmitt trigger, and no line switch left
       to close.
     - open
   * - F6
     - A loop clock cost 6 to 7.4 s of CPU: 453 PSP devices (1.8 ms a Newton
       iteration) and about 900 steps a clock, with chgtol a hundred times
       tighter than the default.
     - serious
     - Planned: unit-finger long devices in place of the stacks of minimum
       devices and no trim receivers. A trial of the changed packet path with
       the first cut's detectors ran at 0.47 s of CPU a clock at reltol 1e-3.
     - every loop bench prints cpu_per_clock_s
   * - F7
     - The README's test command failed on a fresh machine (no pytest),
       because only the CI script installed the Python packages.
     - serious
     - ``make test`` and ``make loop`` install the pinned requirements.
     - CI from an empty HOME
   * - F8
     - The decimator replay counted 50 where the streams held 51 at fast_hot,
       because a packet edge could share a 0.1 us step with its clock edge.
     - moderate
     - The replay feeds the packet streams 5 us late, so an edge never shares
       a step with its clock edge, and the loop bench prints the decimator's
       count against the streams' count.
     - loop bench (decimator_replay, every corner)
   * - F9
     - In a 0.3 ms slow_cold run both DP and DN fired within the first clocks
       after release.
     - moderate
     - The ripple bench prints n/M at +1 nA at every corner, and a row holds
       it under 1%.
     - ripple bench (loop_chatter, open while the ripple transient stops)

Review of the changed plan
--------------------------

A change of the output stage, the wake scheme, the trim and the way the
benches start was planned after the first cut (doc/architecture.rst). A reviewer who was
given only the specification, the first plan and the changed plan worked the
cases below with operating points of the kit's models, in decks of its own
that are not committed, and with hand figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Entry
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A bench that starts from an operating point in power-down has CE at
       high impedance, so with no other path RE settles near WE (200 mV off)
       or runs away with 1 nA of faradaic current, and the loop needs 88 to
       490 clocks to recover.
     - serious
     - The bench electrode holds its solution node at the set point through
       a bench switch until PD is released, so the double layers start in
       equilibrium. The wake bench keeps 200 clocks of PD at 1 nA after a
       settled run.
     - planned loop benches; wake bench (wake_settle)
   * - G2
     - Multiplying only the reference currents and the diodes by eight leaves
       every line after the first mirror at 1/8 (sink) or 1/64 (source) of
       its current density, 60 to 150 mV low, and the first packet after
       ``ready`` 98% short.
     - serious
     - Every mirror on the way to a line is scaled by eight on both sides
       during the refresh.
     - open; a bench of the first packets after release comes with the
       changed stage
   * - G3
     - One wide finger does not scale with its width in this kit: a 33 um
       PMOS finger at L = 16 um carries 0.37 of 33 one-micron fingers, and a
       one-finger 1:20 NMOS mirror gives 117:1 to 172:1 over corners. The
       trim steps would run from 3% to 14%.
     - serious
     - Every ratio is a count of identical unit fingers with the same finger
       width on both sides.
     - outstage bench (outstage_trim_step, every corner) once the stage is
       changed
   * - G4
     - With (33 + code) / (48 - code) and a 1:20 mirror whose ratio moves by
       11% over corners, code 0 at ff, res bcs, 37 C still gives 31.7 nA,
       above the 30 nA target with no room for mismatch.
     - serious
     - The trim gain is (32 + code) / (47 - code) (span 2.16:1, steps at
       most 5.4%), and the unit-finger mirrors keep their ratio over
       corners.
     - outstage bench at 37 C inside the trim command (gain_trimmed), once
       the stage is changed
   * - G5
     - Off output-side NMOS trim switches whose source sits on a 40 to 60 mV
       NMOS diode leak 8 to 47 pA each against a 36 pA unit at ff, and VDDL
       on a large NMOS gate tunnels up to 300 pA.
     - moderate
     - Switch gates are of minimum area, and off switches are held with a
       negative gate-source voltage.
     - outstage bench (span and steps at fast_hot; ce_leak_pa), once the
       stage is changed
   * - G6
     - Long NMOS devices conduct at a gate voltage of zero, so drained NMOS
       lines do not turn their mirrors off. Both output chains in power-down
       draw 0.81 nA at typical and 6.9 nA at fast_hot, and pull 1.5 nA out
       of CE.
     - moderate
     - Every branch with an NMOS mirror or reference sink has a power-down
       switch at its VDD end, and the 1:20 NMOS output a source switch.
     - pdcurrent bench (pd_current) once the stage is changed

Review of the changed wake plan
-------------------------------

The output stage dropped the eight-fold refresh in favour of lines that stay
tied to their diodes and a ``ready`` that waits for them (doc/architecture.rst,
Gate lines and wake). A reviewer who was given only the specification and
that plan worked the cases below on test circuits of their own with the
kit's models, schematic level, with assumed sizes where the plan was silent
(a 1:20 thick-oxide sink mirror with 1.4 pF on its line, a 0.4 pF ``ready``
capacitor). Figures in the Failing case column are the reviewer's. Figures in
the Fix column come from the stage as built, with ``signoff sim`` on the
schematic at each corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Entry
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A drained 1:20 sink line (84 thick-oxide fingers, 1.4 pF MIM, 4.7 pF
       of gate) reaches 0.5% of its current 2.42 ms after release at
       typical and 3.37 ms at slow_cold, beyond the 96 clocks of wake_settle.
     - serious
     - The sink mirror is 1:10 on twice the reference current with no MIM,
       so the output's own gate carries the line. The first ten packets
       after a drained power-down are within 0.65%, 0.013% and 0.87% of the
       settled burst at typical, slow_cold and fast_hot.
     - wake_packets bench (wake_packets, every corner)
   * - R2
     - A ``ready`` delay from a fixed capacitor and a quarter of the bias
       current comes 4.7 to 6.6 times too early for the sink line, and the
       first sink packets carry almost no charge.
     - serious
     - The delay capacitor (0.6 pF) charges only once the start-up sense
       node is full. ``ready`` comes 605 us, 1270 us and 466 us after release
       at typical, slow_cold and fast_hot, after the lines have settled.
       At ff, 60 C with wcs passives ``ready`` never rises (doc/failures.rst).
     - wake_packets bench; open at the ff and wcs crossing
   * - R3
     - With ``ready`` late and packets at most once a clock, the loop cannot
       make up |I_F| near 20 nA by clock 96 at slow_cold.
     - serious
     - Open. wake_settle is held at 1 nA, where the catch-up is short. The
       recovery against faradaic current is to be recorded by the
       wake_envelope target.
     - open (signoff/pending, wake_envelope)
   * - R4
     - Packet charge depends on the pattern: a sink packet after idle
       carried 25% more than the tenth of a train, through the output
       drain's overlap.
     - serious
     - The mirror drain is held near 5 kT/q by a cascode replica over an
       rhigh, and an overlap device of the output's own type, swung by the
       packet's complement, cancels the rest. Kickback is within 0.5% at
       typical and fast_hot and -2.10% on the sink path at slow_cold.
     - outstage bench (outstage_kickback); open at slow_cold
   * - R5
     - An NMOS cascode switched off at its gate leaks 0.56 nA from CE at
       fast_hot.
     - moderate
     - A 1.5 um, L = 0.13 um cascode cut the leak from 6.7 nA to 0.62 nA at
       fast_hot. Gating the foot switch with the packet let the drain float
       and raised the kick to 30%, so it was reverted. Open.
     - outstage bench prints the idle CE leak
   * - R6
     - Long LV NMOS discharge switches leak more at fast_hot than the 0.5 nA
       that charges the ``ready`` capacitor, so ``ready`` can stall.
     - moderate
     - The discharge switches are minimum-length. ``ready`` rises at every
       corner, but not at ff, 60 C with wcs passives. Open.
     - startup and wake_packets benches at fast_hot; the crossing run
   * - R7
     - The PMOS 1:20 diode sits at 82 mV of Vsg at fast_hot, so the ratio
       rises to 21.1 and the fast corner needs a trim gain near the floor.
     - minor
     - The source trim is merged into the 1:20 mirror of 0.15/4 um fingers.
       At 37 C the codes nearest 30 nA are 2 (source and sink) at fast_hot,
       at the reach limit of two codes from either end.
     - outstage bench (outstage_trim_reach)

Review of the redrawn sign detector pair
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Entry
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At fast_hot the sink edge moves 2 mV per ns of ``pre_b`` lag (2.2 ns
       built); a hold dummy leaks 0.13 nA at ff, 60 C in power-down.
     - moderate
     - 2 pF input filters; ``pre_b`` driver doubled (1.8 ns). Leak open.
     - detector bench, detector_phase_lag

Review of the input filters
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Entry
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - In the loop RE sees 37 kOhm at the decision's time scale (the
       working electrode's double layer holds the far end), not the
       bench's 18.5 kOhm; the sink edge rose 0.25 mV at fast_hot.
     - low
     - The detector bench drives RE through 37 kOhm.
     - detector bench
   * - F2
     - The lag of ``pre_b`` is 1.8 ns at fast_hot against about 3.2 ns where
       the band fails; 20 fF more on each phase line gave 2.3 ns, and the
       top-level route is not drawn.
     - moderate
     - The lag is printed and held to 2.5 ns at fast_hot; the route must add
       no more than about 20 fF a line.
     - detector_phase_lag (signoff/dbamp.toml)
   * - F3
     - Under mismatch at fast_hot two samples gave -1.375/+4.375 and
       -3.875/+4.125 mV, outside the 1.8 to 3.7 mV window.
     - high
     - None; the band under mismatch is open at typical as well.
     - detector_band_mismatch (typical only)
