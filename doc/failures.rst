Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Flip-flop pass gates on the wrong phases
----------------------------------------

The first flip-flop never captured its input. The master and slave pass gates
had their NMOS and PMOS gates on the opposite clock phases, so the master was
transparent while CLK was high and the slave while it was low. The gates were
swapped, which the logic check of the flip-flop, logic and level shifters at
each corner now shows.

Clear stored a one in the master
--------------------------------

After PD was released while CLK was high, both flip-flops came out of clear
with Q = 1 instead of 0. Clear forced the master's NOR output
low, which is the master's state for a stored one, and the transparent slave
copied it. The master now uses a NAND with the clear's complement, so a clear
stores a zero in both latches.

Logic leakage against the power-down budget
-------------------------------------------

The logic, flip-flops and level shifters drew 0.44 nA from VDD in power-down
at the typical corner, close to half of the 1 nA limit. The kit's NMOS has a
strong reverse short-channel effect, so it leaks least at L = 0.13 um (10 pA/um
against 124 pA/um at 0.5 um), while the PMOS leaks least when long (4 pA/um at
0.5 um against 20 pA/um at 0.13 um). The logic unit became a 0.15/0.13 um NMOS
and a 0.15/0.5 um PMOS, and the leakage fell to 81 pA from VDD and 62 pA from
VDDL. Long NMOS keepers were tried and leaked 8 nA at fast_hot. These
figures come from benches/logic_check.spice, run by hand at each corner
outside the sign-off; the whole macro's power-down current is the pdcurrent
bench's (0.27 nA at typical).

Flip-flop lost its state under trapezoidal integration
------------------------------------------------------

At fast_hot the flip-flop lost a stored one at the rising edge when the
transient used ngspice's default trapezoidal integration with a 0.1 us step,
and kept it with a 2 ns step or with gear integration. The slave's keeper
fights the master through both pass gates for a few picoseconds at the edge,
and trapezoidal ringing on those stiff nodes flipped the master. Every bench
runs with gear integration and reltol = 1e-4, and the keepers were made weak
(0.15/2 um PMOS) so that the master wins that fight by a wide margin.

Flip-flop slave reached back into the master
--------------------------------------------

At ff, 60 C and VDD = 0.55 V (a crossing of the supply's low end with the
fast, hot corner) the sink flip-flop missed a one on its first clock after
PD release, with the shared options (gear, reltol = 1e-3). The slave was
loaded through a pass gate, so while both clock phases overlapped at the
rising edge the slave's keeper and node charge reached back through it into
the master, and a coarse time step across the edge settled the master in the
wrong state. A run with 0.2 ns steps captured the one, so the race was
marginal rather than absent. The slave is now loaded by a clocked inverter,
which drives one way only, and its gate is a NAND with the clear's
complement. The logic check (benches/logic_check.spice) then gave no error
at typical, ss at 0 C with VDD at 0.55 V and 0.7 V, ff at 60 C with VDD at
0.55 V, ss with bcs passives and ff with wcs passives. These runs are made by
hand outside the sign-off.

Decimator bridges stopped the loop transient
--------------------------------------------

With the decimator in d_cosim inside the macro's own transient, the loop bench
stopped with 'timestep too small' at a clock edge (at 128 us, 350 us or 620 us
depending on the tolerances), and XSPICE's default trtol of 1 made it five
times slower than the same deck without the bridges. The decimator does not
act back on the macro, so the loop deck now records CLK, PD, DP and DN as
fractions of VDDL and replays them into the decimator in a second analysis of
the same deck, still in ngspice through d_cosim.

Output-stage gate lines charged from zero at the first release
--------------------------------------------------------------

Benches that started from a transient with uic began with the output stage's
gate lines at the rails. Power-down keeps those lines floating, so at the
first release they charged from the reference branches for about 55 clocks,
no packet current flowed, and RE fell by 25 mV. The benches now take an
operating point with PD low, the bias held in its running state by an initial
condition on its start-up and ready nodes, then enter power-down for the
first 90 us, as a macro that has run before would.

Detector thresholds under mismatch
----------------------------------

The no-fire band is set by a designed width ratio in each detector, so its
two edges carry independent mismatch. With 32 um2 NMOS and 8 um2 PMOS input
devices the thresholds' sigma is 0.8 to 1.3 mV against a band edge of
2.6 mV, and in the mismatch run at the typical corner 7 of 16 samples have a
band edge under the 1.8 mV that the chatter bound needs. This is open: the
band must come from one comparator whose own offset moves only the band's
centre, or the input devices must grow to about 44 um2 each.

Packet current under mismatch
-----------------------------

A 24-sample mismatch run of the output stage and bias at the typical corner,
made by hand with the output-stage bench outside the sign-off (no row or
committed deck repeats it yet), gave 33.6 nA with a sigma of 19.7 nA on the source path, far beyond the trim
span. The short-channel NMOS stacks of the turning mirror, the sink stage and
the bias mirror carry most of it. A larger turning mirror lost its operating
point on 3 of 16 codes at slow_cold and was reverted. This is open.

Loop transients stop at a detector decision
-------------------------------------------

Whole-macro transients stop with 'timestep too small' a few hundred
nanoseconds after a falling CLK edge, where the detectors' latches regenerate,
or where the bias's ready signal switches. The node that ngspice names is an
input pin (CLK, PD or VREF), and the time moves with the step limit: 128 us
with 1 us steps, 310 us with 0.25 to 0.5 us steps, 1.83 ms with 0.1 us steps
at reltol 1e-3. Looser current and charge tolerances make it stop earlier
(97 us), and more Newton iterations a step (itl4 = 100) do not help. At the
slow_cold corner the operating point itself fails. The loop bench runs with
0.1 us steps and reltol 1e-4, the detector bench's own settings, at about
7.4 s of CPU a clock. The ripple, offset, wake, step, power, trim and range
benches still run with 0.5 us output steps, 1 us steps at most and reltol
1e-3, and stop: at 7.4 s a clock their 48 offset samples and the trim and
range searches alone would take several hours of CPU, beyond CI's time. In the fixed-seed offset run
at the typical corner 2 of 16 samples reach the end. This is open, and it
stands before most of the loop rows: the detectors' floating nodes and the
bias's slow ready edge need either leakers that give every node a DC path or
a restructured latch.

Decimator replay one packet short at fast_hot
---------------------------------------------

At fast_hot the decimator counted 50 packets where the recorded DP and DN
streams hold 51 in the same window (the typical run agreed at 85). The replay
runs with 0.1 us steps, and at fast_hot a packet edge follows its clock edge
by a few nanoseconds, so both can fall in one step and the decimator samples
the new level. The replay now feeds the packet streams 5 us late, so an edge
lies 5 to 10 us after its clock edge and is sampled by the next one.
tests/test_replay.py runs the replay on a synthetic run whose packet edges
coincide with their clock edges and counts every packet. The loop bench
prints the decimator's count against the streams' count (row
decimator_replay). In the sign-off run of this tree the decimator counted 51
of 51 packets at fast_hot and 85 of 85 at typical.

Ripple taken over the simulator's points
----------------------------------------

The ripple figure was the plain rms of the simulator's points, which crowd
around the clock edges where RE kicks by about 15 mV. A 0.9 ms typical loop
run at +10 nA, made for the review of the first cut and not committed, gave
3.91 mV against 0.89 mV as a time-weighted rms over the
same 39 clocks. Every mean and rms is now taken over time, each straight
segment counting by its duration.

Changed packet path with the first cut's detectors
--------------------------------------------------

A trial of the changed output stage and bias (doc/architecture.rst), with the
trim receivers removed and the first cut's detectors, ran the loop from the
power-down operating point with reltol 1e-3, default tolerances and no
rshunt. The trial cells and decks are not in this tree. Runs of 1.2 ms by
hand (release at 10 us, +10 nA) gave an operating
point at every corner and 0.47 s of CPU a clock at typical, where the loop
fired a source packet on about one clock in three. The transient still
stopped with 'timestep too small' during a detector decision: at 70 us at
fast_hot, 590 us at slow_cold, and at 450 us in the full typical run under
the sign-off header. At the last accepted points the sink detector's latch
was regenerating while its hold latch flipped. Tighter tolerances
(reltol 1e-4, chgtol 1e-16), shorter steps (0.2 us) and maximum order 2 only
moved the stop, and vntol = 1e-5 or abstol = 1e-14 let some corners finish
and not others. The fault is in the detectors, whose floating latch nodes
need DC paths and a restructured latch, so the changed stage waits for them
and the first cut stays in cells/. Its trial figures at typical: packet
currents 30.0 nA and 28.2 nA at code 9, largest step 5.55%, start-up settling
241 us, and the first sink packet after a drained power-down 82% short, so
the changed stage is not finished either.

Rows still open
---------------

Every specification row in signoff/pending is listed here with its best
figure and the attempts behind it. Figures come from the clean-clone CI run
of commit a2a2ecb (the first cut's cells, schematic) unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - Row
     - Best figure
     - Attempts
   * - function_corners
     - 0.993 at typical, 0.584 at fast_hot; slow_cold has no operating
       point
     - Convergence attempts 1 to 3 below.
   * - re_offset
     - 5 of 48 mismatch samples reach their last clock: -0.2 to 3.8 mV at
       typical, 2.7 to 11.4 mV at fast_hot, none at slow_cold
     - Convergence attempts 1 to 3 below. No drawn core exists, so no
       extracted figure.
   * - re_ripple, wake_settle, loop_stability, loop_chatter
     - none: the transients stop at 96 us (slow_cold), 105 us (fast_hot)
       and 128 us (typical), before the rows' clocks
     - Convergence attempts 1 to 3 below.
   * - power_active
     - none: the transient stops at 128 us at typical
     - Convergence attempts 1 to 3 below.
   * - range_source, range_sink, gain_trimmed
     - none: the calibration loop runs stop between 106 us and 620 us, so
       no code is searched
     - Convergence attempts 1 to 3 below.
   * - decimator_replay
     - 0 at typical (85 of 85) and fast_hot (51 of 51); slow_cold has no
       operating point
     - The replay fix is in place (see Decimator replay one packet short at
       fast_hot); the slow_cold count waits on the convergence fix.
   * - detector_band_mismatch
     - 0.125 mV in sample 9 at typical; 7 of 16 samples under 1.8 mV
     - One design measured (ratioed inverters with 32 um2 NMOS and 8 um2
       PMOS inputs). The sizing that the band needs is in the design review
       (entry D1); no second design has been measured yet.
   * - noise, model_agreement
     - none: the real-number model is not written
     - none

The convergence attempts, all at the whole macro:

1. The first cut with 0.5 us output steps, 1 us at most, reltol 1e-3 and
   rshunt = 1e13 stops a few hundred nanoseconds after a falling CLK edge
   (see Loop transients stop at a detector decision). Looser current and
   charge tolerances stopped it earlier, and itl4 = 100 did not help.
2. The first cut with 0.1 us steps, reltol 1e-4 and chgtol 1e-16 finishes
   the loop bench at typical and fast_hot, at 7.37 s and 6.99 s of CPU a
   clock, too slow for the other loop benches within CI's time. Its
   operating point fails at slow_cold.
3. A changed output stage and bias with no rshunt and no held node, started
   from the power-down operating point, converge at every corner but still
   stop during a detector decision, whatever the tolerances and steps (see
   Changed packet path with the first cut's detectors).

The common cause is the detectors' latch, whose floating nodes regenerate
with no DC path. The rows stay open until the detectors are restructured.
