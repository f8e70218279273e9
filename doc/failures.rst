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

A 24-sample mismatch run of the first cut's output stage and bias at the
typical corner, made by hand outside the sign-off, gave 33.6 nA with a sigma
of 19.7 nA on the source path, far beyond the trim span. The short-channel
NMOS stacks of the turning mirror, the sink stage and the bias mirror carried
most of it. The unit-finger stage replaced them, and the mismatch bench
(rows packet_mismatch_source and packet_mismatch_sink, 16 samples at
typical) now gives the figures in Packet mismatch on the sink path.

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

Drain kick on the packet lines
------------------------------

The output drain of each 1:N mirror swung 0.2 to 0.25 V at every packet, and
its overlap (about 0.25 fF/um over 800 um of thick-oxide width, which the
kit's reported cgd leaves out) put the charge on the line. The sink packet
moved by 8.8% and the source packet by 4.8%. The mirror drain is now held near
5 kT/q by a cascode replica standing on an rhigh that carries a copy of the
bias current, and an overlap device of the output's own type on each line,
swung by the packet's complement, cancels the rest. A MIM canceller tracked
worse over the capacitor corners (+2.1% to -1.4% on the sink path at the
three corners, and 2.1% to 2.5% at typical and fast_hot in a later run of
the outstage bench), and with no canceller at all the kickback was 9.4% to
11.2%. The sink path still moves by -2.10% at slow_cold, so
outstage_kickback is open there.

Cascode replica on a thick-oxide unit
-------------------------------------

The sink cascode's replica first stood on a thick-oxide mirror unit, which set
the mirror drain at 0.25 V and left the cascode no headroom at CE = 0.2 V
(compliance -7.6%). The replica now stands on an rhigh carrying a copy of the
bias current, which gives a drain voltage proportional to temperature. The
first rhigh (27,000 um2, about 150 MOhm) set a distributed RC with its own
substrate capacitance, and the bias lines took 400 us to settle, so the first
sink packet was 5% short. Half the resistor at twice the current fixed it.

Sink line too slow after power-down
-----------------------------------

A 1:20 sink mirror with a 1.4 pF MIM and 4.5 pF of output gate settled in
about 1.8 ms at 0.8 to 1.2 nA, beyond the wake window, and code 0 was still
moving at the end of the output-stage bench (a 9.5% trim step). The sink
mirror is now 1:10 on twice the reference current with no MIM, so the output
gate alone carries the line.

Ready before the lines
----------------------

``ready`` first came at 316 us to 425 us after release while the lines needed
about 700 us, and the first sink packet was 23% short. The delay capacitor
(0.6 pF) was then charged only once the start-up sense node was full. In the
crossing run at ff, 60 C with wcs passives ``ready`` never rose and the stage
and bias drew 944 nA: the delay node leaked about 0.12 nA through its
thin-oxide reset against a 0.3 nA charge, and the Schmitt trigger sat at its
threshold. A thick-oxide reset (about 1 pA) and a 1.2 nA charge fixed it
(ready at 898 us, 23 nA, review entry R6).

A single delay that tracks the line current comes 0.49 times as late at
fast_hot as at typical, while the cascode replicas' RC needs about the same
time at both, so a delay long enough for fast_hot put typical near 650 us.
``ready`` now also waits for a second, short delay timed by an NMOS threshold.
Its output first rose over tens of microseconds, so at fast_hot the first sink
packet was 38% short and the crossing drew up to 1 uA while it passed; a small
positive-feedback stage on that output fixed it. ``ready`` now comes 419 us,
830 us and 335 us after release (typical, slow_cold, fast_hot). At slow_cold
the drained source line needs about 0.68 pC at 0.92 nA and the cascode
replicas settle with about 165 us, and three attempts did not bring the
earliest safe packet much before 730 us: a sense capacitor of 1.5 pF (pushed
bias_startup to 237 us), a boost that shorts most of the bias resistor until a
charge comparator trips (bias_startup 182 to 207 us from the tail after the
boost), and, as a bound, an ideal fivefold boost for 150 us (cascode lines
still 850 us from settled).

The wake_packets bench fires its first packet on the first rising CLK edge
after ``ready``, through a pass-gate flip-flop of kit devices that samples
``ready``, as the macro's decision flip-flops do. The macro's own flip-flop
skipped toggles as a divider, lost its master state when clear or D changed
while CLK was high, and gave half-length packets when the request changed on
the falling edge, so the bench uses the dynamic flip-flop with the packet
edges from its pulse sources. A settled reference burst 200 us after the
first read about 0.1% off, so the reference bursts come 400 us later.

Bias start-up slower than 200 us
--------------------------------

The beta multiplier overshot about thirteen times after release and relaxed
with a time constant near 115 us, set by about 1.7 pF on bias_n (0.9 pF of it
the line copies) and 1.6 pF on the PMOS pair against a 1.6 nA core, for
237 us at typical, 331 us at slow_cold and 196.5 us at fast_hot. The core now
runs at three times the line unit (about 4.6 nA) with its PMOS pair at 8 um
length, and a strong injector is ended by a 0.9 pF sense node, whose overshoot
also charges the drained stage lines. The minimum thin-oxide power-down pulls
leaked 0.12 nA off bias_n at ff and 60 C, which lowered the line currents by
about 6% at fast_hot; thick-oxide pulls cure it. Without that leakage the
current spreads about 6% more over the corners, and the bias resistor's
length now centres the trim reach: 250 um left one code at fast_hot and
252 um one code at slow_cold (37 C), 251 um leaves two at both. The
injector's supply switch leaked 0.8 nA in power-down at fast_hot with a short
channel and is now 0.5/0.5 um. bias_startup is 123 us, 168 us and 93 us at
typical, slow_cold and fast_hot (startup bench, schematic), and 158 us in the
ff, 60 C, wcs crossing.

Packet mismatch on the sink path
--------------------------------

A minimum cascode replica (22 mV of sigma) left the sink mirror only 3.4 kT/q
of drain voltage, and the sink packet's sigma over mean was 9%. An 8-finger
replica and a cascode of ten times its finger density, with the drain near
5 kT/q, brought it to 4.24% over 16 samples at typical, against 3%. The source
path is at 2.38%. This is open.

CE leakage through the off cascode
----------------------------------

A 3.75 um, L = 0.2 um thin-oxide NMOS cascode conducted 6.7 nA from CE at
fast_hot with its gate at VSS. A 1.5 um, L = 0.13 um cascode brings it to
0.62 nA, still a leak against 1 nA of faradaic current (review entry R5).
Gating the foot switch with the packet too let the drain and foot float
between packets, and the kick grew to 30%, so that was reverted. This is open.

Bench traps in the output-stage benches
---------------------------------------

A parameter in braces inside a subcircuit's MIM size (``w={x}u``) was read as
metres and gave a 1 m2 capacitor, which froze the lines. Saves are lost after
``reset`` once ``alterparam`` has been used, so the start-up bench issues them
again. A CE coupled through a capacitor floated in the power-down operating
point and the sink packet read 5 nA, so every outstage run forces CE.

Latch restructures that did not converge
----------------------------------------

Feeding the detectors' latch from VDD through a PMOS switch, in place of the
floating reservoir top, removed its self-timing: the latch inputs, whose
sources sit at VDD and whose gates start at VREF, were already on at
fast_hot (decision at 48 ns, kickback 0.60 mV, source edge at -3.875 mV) and
never turned on at slow_cold (14 decision errors). A stronger tail on the
floating top, NMOS keepers on the latch outputs and latch-output clears gated
by the pre-amplifier outputs either left the latch undecided or drew up to
4.6 pJ a clock at fast_hot. On the detector bench with the shared options
(three corners at three supplies) the first cut stopped in 6 of 9 runs and
the two best restructures in 5 and 6 of 9, so none was kept. The runs were
schematic, in decks outside the project. Diagnostic 1 GOhm resistors on the
latch nodes let stopping runs finish, which points at the floating latch
nodes. A stop comes when a latch starts to regenerate inside a step of
100 ns or more, often hundreds of nanoseconds after the edge at the slow
corners.

Breakpoints through the decision window
---------------------------------------

The bench drivers now place simulator breakpoints from 0 to 2 us after each
falling CLK edge (five 1 mV pulses into resistors, which drive nothing), so
that the steps stay short while the detectors decide. In 2.5 ms probe runs of
the whole macro (release at 15 us, shared options, 1 us steps at most,
schematic) 7 of 9 runs at +10 nA, -10 nA and +1 nA over the three corners
finished, against 1 of 3 at +10 nA without them, at 0.68 to 0.80 s of CPU a
clock counted from release. The run at +1 nA and typical still stopped at
990 us, 144 ns after a falling edge, and the run at -10 nA and fast_hot at
540 us, at a rising edge three clocks after ``ready`` where the first sink
packet starts. Maximum order 2 or trapezoidal integration stopped at the same
points. With the two kick-cancelling overlap devices removed (their source and
drain are tied together) the -10 nA fast_hot run finished, and the +1 nA
typical run went on to 2.11 ms, so those devices take part in the stop at the
packet edge, but without them the kickback is about 10%. They are kept, and
the stop stays open.

Detector sink edge at ff with wcs passives
------------------------------------------

At ff, 60 C and 0.7 V with wcs resistors and capacitors the sink threshold
of the detector bench was 3.875 mV against the 3.7 mV bound. The sink edge
spans 2.125 mV (slow_cold) to 3.875 mV over corners and crossings, against a
1.9 mV window, so a narrower width ratio would put slow_cold under 1.8 mV.
This is open.

Layout: tap strip on the end gates
----------------------------------

LVS of the output stage first reported trim_p0, trim_n3, vdd and vss as one
net. The end via of a row's tap strip sat on the gate stub of a 0.87 um switch
at each row end. The strip now reaches 1 um past the row, with its end vias
beyond the devices. Its NWell strip was 0.4 um tall, which left the nBuLay
too narrow for NBL.a, and is now 1 um. Neighbouring MIMs' TopMetal1 ended up
1.3 um apart against the 1.64 um minimum (TM1.b), so a tap sits between MIMs.

Hold latch balanced at the operating point
-----------------------------------------

With the decision-window breakpoints taken out of the drivers, the
power-down bench drew 19.1 nA at typical, against 0.19 nA before. The
operating point, which is the state after a sleep, had found the sink
detector's hold latch at its balance point (both of its nodes at 0.305 V),
where both sides conduct. Nothing in power-down moves it there, because the
detectors sit in precharge with both latch inputs low, so the latch kept its
crowbar current for the whole run. Which of the latch's three equilibria the
solver finds depends on the netlist's order, so the earlier figure was luck.
Each hold latch now has a clear input driven by ``ready_b``: a series PMOS
opens its pull-up and an NMOS holds its output low until the bias is ready,
which also gives the latch one state at power-up. The power-down bench gives
0.187 nA at typical, and the detector rows hold at the three corners
(schematic, ``signoff sim`` of the detector bench).

Newton failures that end the run
--------------------------------

The whole-macro transients stop with 'timestep too small' at 1.25e-18 s. With
``set ngdebug`` ngspice reports node voltages of NaN before it gives up. The
kit's PSP 103 is loaded through OSDI, and ngspice 45 handles a failed time
step for these devices differently from its built-in models: it cuts the step
by eight and iterates again from the last iterate of the failed attempt,
where its own models start from voltages predicted from the accepted points.
PSP has no voltage limiting, so when Newton fails across a chain of
high-gain stages (a latch that starts to regenerate inside a step, or an
inverter that crosses its threshold in the middle of one) the iterates grow
without bound. A single device's currents stay finite up to 1e6 V, but a
transient step to 1e8 V ends in the same way, so once an iterate passes that
range every later attempt fails too. The time of the stop moves with any
change of options or circuit, because it depends on where the steps fall.

Runs of the detector bench and of the ripple deck (+1 nA, 165 clocks) showed
this:

* The stops come where a latch regenerates: the self-timed latch near its
  balance point, the hold latches and the flip-flops behind them, and the
  clock inverters at an edge. At slow_cold every variant stopped within a few
  clocks of the loop reaching its settled state (2.19 to 2.39 ms), where the
  source detector decides near its threshold on every clock.
* Diagnostic 1 GOhm resistors on every detector node, a softer hold latch,
  a stronger latch supply, a MIM without its series resistor, KLU, other
  pivot tolerances, gmin, trapezoidal or first-order integration, trtol = 1,
  itl4 up to 500 and 0.7 to 0.9 us maximum steps did not remove the stops.
* chgtol = 1e-16 (the detectors' nodes hold 0.1 to 1 fC, below the default
  10 fC) let the ripple runs at typical and fast_hot finish at about 1.0 s of
  CPU a clock, with no breakpoints. It is the shared setting now.
* reltol = 1e-4 with chgtol = 1e-16 and 0.1 us steps, the detector bench's own
  settings, finished the ripple deck at slow_cold and typical, at 2.9 s of
  CPU a clock. Loosening its truncation tolerance again (trtol = 70) brought
  the stops back. At that cost the loop benches of all three corners would
  take about three times CI's CPU budget, so CI keeps the shared setting and
  ``make fine-loop`` records the slow_cold loop benches with the fine one
  (doc/records/fine_loop.csv).

A structural cure needs the decisions to regenerate where the simulator's
steps are short anyway, for example a latch strobed from a clock edge behind a
pre-amplifier that holds its output. The floating-inverter pre-amplifier does
not hold its output: its difference peaks 0.2 to 1 us into the evaluation and
falls to tens of microvolts by its end, so a latch strobed at the next edge
would see almost nothing. This is open.

Drawn detector pair out of band under the macro's phases
--------------------------------------------------------

Driven as the macro drives it, through the phase logic and both decision
flip-flops, the first drawn pair lost regulation: from its extracted netlist
the detector edges lay at -37 mV and beyond +40 mV at typical, and neither
detector fired within +-40 mV at fast_hot, against +-2.6 mV designed. The
detector bench then drove the pair from a chain of kit-sized inverters, and
the loop benches simulate the schematic, so no row had seen it. The bench now
drives the pair through ``cupril_logic`` and two ``cupril_dff``, sweeps
+-40 mV coarsely beside its fine sweeps, and signoff/dbamp.toml holds the
extracted band edges and the loop with the drawn pair.

Three causes were found with a ramp deck of 2 mV steps:

1. Unequal wiring on the two halves of each detector. The channel router
   gave x_ref_sink 1.92 fF to sp_sink and 0.58 fF to sn_sink, and x_re_sink
   1.46 fF and 2.46 fF. The reservoir's rails move by about 0.2 V at the
   start of evaluation, so the two inverter outputs took different charges.
   With every coupling of the extraction averaged over each pair of mirror
   nets, the same deck gave -1 to +5 mV at typical.
2. The phase order. The logic drove ``pre_b`` first and ``pre`` from it
   (0.3 um devices, PMOS at L = 0.5 um), so the reservoir's bottom plate
   joined while the resets still held the inverter outputs. The schematic
   pair alone moved its sink edge to about +9 mV at fast_hot. With ``pre``
   first and ``pre_b`` from it, the schematic gave edges between 2 and 4 mV
   at every corner.
3. The drawn load on the latch. With 8 fF on each inverter output and 14 fF
   on each latch output, against 1 fF estimates, the latch fed from the
   30 fF reservoir did not resolve at fast_hot before the reservoir ran down:
   one latch output stalled at 0.25 V with the latch supply at 0.38 V after
   1 us. Feeding the latch from VDD fixed fast_hot but moved the slow_cold
   edges to +7 and +11 mV; a 60 fF reservoir fixed it at every corner.

The first mend drew each detector as a reference half and its mirror image,
with the shared devices split between the halves, always-on and always-off
devices on the hold latch's second side, and the two cross-coupled pairs
crossing at the axis. ``pre`` switched first and ``pre_b`` followed from
it, the reservoir grew to 60 fF, the sink width ratio was 1.044, and the
schematic took the drawn cell's couplings (``make wire-loads``). The kit's
bench buffer on CLK was replaced by a 1 kOhm source, because the detector
bench stopped with 'timestep too small' at slow_cold inside the buffer's
first stage. In the clean-clone CI run of 91e801b the extracted pair met
its window at every corner (-2.125/+3.625 mV at fast_hot), but the
schematic's sink edge lay at +4.125 mV at fast_hot against 3.7 mV, 0.5 mV
above the extracted one. No sink ratio put both in the window, and the
ratio in either half, every extracted coupling in the schematic and the
kit's post-layout device mode changed nothing. A review then found that at
fast_hot the sink edge moved by about 2 mV for each nanosecond of lag
between ``pre`` and ``pre_b``.

Two more causes were found with ramp decks of 0.25 mV steps:

4. Kickback through unequal source resistances. At the start of evaluation
   the four inverters take charge from their inputs, and VREF (10 kOhm) and
   RE (18.5 kOhm in the bench) recovered at different rates while the latch
   decided. With ideal sources the schematic's band at fast_hot moved from
   -2.375/+4.125 mV to -3.125/+2.375 mV. With 1, 2 and 3 pF on both inputs
   it was -2.625/+3.375, -2.875/+3.125 and -2.875/+2.875 mV.
5. The reservoir's charge at fast_hot. With ``pre_b`` 3.3 ns behind ``pre``
   the source detector stopped firing, and at 4.1 ns neither did. While only
   the PMOS is fed, the inverter outputs rise and the reservoir spends
   charge, and the winning latch output then reached 0.14 V after 3 us
   against 0.39 V with the built lag of 2.6 ns. Holding the inverter outputs
   and latches in reset until ``pre_b`` had switched, through a local
   inverter, left this limit where it was.

The mend: a 2 pF MIM filter from each input to VSS inside the pair, drawn
as a column outside each side's spines; the PMOS of the ``pre_b`` driver
doubled, for 1.8 ns at fast_hot; and the sink ratio at 1.050, which centres
the sink edges of the schematic and the extracted pair in their window.
The detector bench now drives RE through 37 kOhm, the two solution
resistances in series to the held working electrode, as the loop presents
them during a decision, which moved no edge by more than 0.25 mV. It also
prints the lag, which signoff/dbamp.toml holds to 2.5 ns at fast_hot.

With the mend, local ``signoff sim`` runs of this tree and its clean-clone
CI run give these edges:

.. list-table::
   :header-rows: 1

   * - Pair
     - typical
     - slow_cold
     - fast_hot
   * - extracted (signoff/dbamp.toml)
     - -2.125/+2.625 mV
     - -2.375/+2.125 mV
     - -2.375/+3.125 mV
   * - schematic with the wire loads (signoff/cupril.toml)
     - -2.375/+2.875 mV
     - -2.625/+2.375 mV
     - -2.875/+3.375 mV

No run makes a wrong decision, and the schematic at typical also finishes
at 0.55 V (-2.625/+2.625 mV) and 0.7 V (-2.625/+3.125 mV). The lag of
``pre_b`` is 1.79 ns at fast_hot on the extracted pair. The loop with the
drawn pair (the rest schematic, +10 nA, no mismatch) gives a mean RE - VREF
over the last 32 of 114 clocks of -1.84 mV at typical and -0.92 mV at
fast_hot. At slow_cold the same bench gives -92.0 mV, because RE is still
climbing back from the drift before ``ready`` (clock 43), and ``make
drawn-loop`` gives -2.60 mV over the last 32 of 300 clocks
(doc/records/drawn_loop.csv).

Not mended: the always-off device on each hold latch's second side leaks
0.13 nA at ff and 60 C through that side's pull-up in power-down (the
stretch row of power-down current). Under mismatch at fast_hot, two samples
of the review's deck left the window (-1.375/+4.375 and -3.875/+4.125 mV);
the mismatch row runs at typical only and stays open.

Rows still open
---------------

Every specification row in signoff/pending is listed here with its best
figure and the attempts behind it. "Local" figures come from a local
``signoff run signoff/cupril.toml`` of commit 9d75f6c (unit-finger output
stage, the faster bias with its resistor at 252 um, hold latches cleared until
ready, chgtol = 1e-16, no breakpoints, schematic); "CI" figures come from the
clean-clone CI run of the final tree (resistor at 251 um), which is what
signoff/pending quotes; "fine" marks the fine-step record of ``make
fine-loop`` (doc/records/fine_loop.csv). The stops differ between the two
sign-off runs because the time steps fall differently (Newton failures that
end the run).

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - Row
     - Best figure
     - Attempts
   * - function_typical, function_corners, decimator_replay
     - function_typical +1.37%, function_corners 1.014 (typical) and 0.624
       (fast_hot) at code 9, replay 0 at both (fine); the shared-option loop
       stops at 0.54 ms (typical), 5.85 ms (slow_cold) and 2.95 ms
       (fast_hot) in the CI run, and the fine slow_cold loop at 5.71 ms
     - Convergence attempts 1 to 7 below.
   * - re_offset
     - 25 of 48 samples finish in the CI run; in the local run 29 finish:
       -0.07 to 3.76 mV at typical (5), 0.89 to
       13.94 mV at fast_hot (13), -126.4 to -61.1 mV at slow_cold (11), where
       the loop has not made up the clocks before ``ready`` (830 us)
     - Convergence attempts 1 to 7 below; ``ready`` attempts in Ready
       before the lines. The fast_hot spread is not analysed.
   * - re_ripple, loop_chatter, loop_stability
     - ripple 0.79 mV (typical, local), 1.67 mV (fast_hot, CI), 0.63 mV
       (slow_cold, fine); sink share 0% at all three; step settling 7 clocks
       (typical, local), 12 (slow_cold, fine) and 90 at fast_hot (CI), where
       RE ends about 29 mV off
     - Convergence attempts 1 to 7 below. The fast_hot step is not analysed.
   * - wake_settle
     - 1.68 mV at slow_cold (fine); 8.39 mV at fast_hot (CI); the
       shared-option runs at typical and slow_cold stop
     - Convergence attempts 1 to 7 below. The fast_hot figure is not
       analysed.
   * - range_source, range_sink, gain_trimmed
     - none: the calibration runs stop
     - Convergence attempts 1 to 7 below.
   * - power_active
     - 15.0 nW at typical (local), 12.0 nW at slow_cold (fine); the CI run
       stops at 0.52 ms at typical
     - Convergence attempts 1 to 7 below.
   * - bias_startup, bias_reference
     - 122.8 us and 1.39 nA at typical, 166.8 us and 0.93 nA at slow_cold
       (CI); 93.8 us and 2.31 nA at fast_hot (local), where the CI run stops
       at 350 us near the ready edge
     - Three start-up designs met the row or came near it (Bias start-up
       slower than 200 us); the stop is one of the convergence stops below,
       not analysed for the bias alone.
   * - packet_mismatch_source
     - 0.019 over 16 samples (local); sample 1 stops at 393 us in the CI run
     - The row was met in every earlier run; the stop is one of the
       convergence stops below.
   * - outstage_kickback
     - -2.28% on the sink path at slow_cold
     - MIM cancellers (2.1% to 2.5%), none (9.4% to 11.2%), overlap devices
       of the output's own type (met at typical and fast_hot).
   * - packet_mismatch_sink
     - 0.0356 at typical (source 0.019) with the faster bias
     - 9% with a minimum replica, 4.24% with an 8-finger replica and a
       denser cascode, 3.56% once the bias core runs at three times the line
       unit (Packet mismatch on the sink path).
   * - detector_band_mismatch
     - -0.875 mV worst of 16 samples, 7 under 1.8 mV, in the CI run;
       negative where an edge lies on the wrong side of VREF, which
       the figure showed as positive before
     - The first cell (8/4 um NMOS, 4/2 um PMOS, 1/1 um latch inputs):
       0.125 mV, 7 of 16 samples out. Inverters grown to 24/12 and 12/6 um:
       0.125 mV, 10 of 16 out, because the pre-amplifier's gain fell and the
       latch's own offset took over. Longer inverters (8/16 and 4/8 um) with
       2/2 um latch inputs: 0.625 mV, 5 of 16 out. The latch input pair,
       divided by a pre-amplifier gain near 4, carries much of the offset;
       the band must come from one comparator whose offset moves only its
       centre. The row runs at typical only; at fast_hot two samples of a
       ramp deck also left the window.
   * - re_offset_drawn (extracted pair in the loop, signoff/dbamp.toml)
     - -92.0 mV at slow_cold over clocks 83 to 114 in the CI run; -1.84 mV
       at typical and -0.92 mV at fast_hot
     - The bench at 114 clocks: RE is still climbing back from the drift
       before ``ready`` (clock 43). ``make drawn-loop`` gives -2.60 mV over
       300 clocks (doc/records/drawn_loop.csv), but at that length the run
       takes about 30 minutes, beyond CI's time. The row waits on the wake
       at slow_cold (wake_envelope).
   * - outstage_compliance (extracted, signoff/outstage.toml)
     - +23.8% at typical and -17.6% at slow_cold with the faster bias, in the
       clean-clone CI run; -0.74%, -0.93% and -0.85% with the earlier bias
     - None yet. The source packet differs by 20% to 24% between the
       bench's three runs, which differ only in the CE level (0.80 pC at
       0.3 V and 0.99 pC at 0.2 V and 0.35 V at typical), so a run lands in
       a second state of the bias or the stage. The schematic bench is
       within 1% at every corner.
   * - noise, model_agreement
     - none: the real-number model is not written
     - none

The convergence attempts, all at the whole macro:

1. The first cut with 0.5 us output steps, 1 us at most, reltol 1e-3 and
   rshunt = 1e13 stopped a few hundred nanoseconds after a falling CLK edge.
   Looser current and charge tolerances stopped it earlier, and itl4 = 100
   did not help.
2. The first cut with 0.1 us steps, reltol 1e-4 and chgtol 1e-16 finished
   the loop bench at typical and fast_hot, at 7.37 s and 6.99 s of CPU a
   clock, too slow for the other loop benches within CI's time.
3. The unit-finger output stage and bias with no rshunt and no held node,
   started from the power-down operating point, converge in their operating
   point at every corner, but the transient still stops during detector
   decisions, with maximum order 2, trapezoidal integration, reltol 1e-4 or
   0.2 us steps alike.
4. Latch restructures of the detectors (Latch restructures that did not
   converge) stopped as often as the first cut.
5. Breakpoints through the decision window (Breakpoints through the
   decision window) let 7 of 9 probe runs finish, and in the sign-off run 28
   of 48 offset samples and two of three ripple and step runs, at 0.86 to
   1.11 s of CPU a clock.
6. The study in Newton failures that end the run: chgtol = 1e-16 with no
   breakpoints finishes as many runs at about 1 s a clock and is the shared
   setting; in this sign-off run 29 of 48 offset samples and two of three
   ripple and step runs finished.
7. reltol 1e-4, chgtol 1e-16 and 0.1 us steps (``make fine-loop``) finished
   the slow_cold ripple, step, wake and power runs and the typical and
   fast_hot loop runs, and stopped the slow_cold loop at 5.71 ms, at about
   three times the CPU. The record ran on the tree before the bias
   resistor's last 0.4% change.

The cause is ngspice's retry of a failed OSDI step from the failed iterate
with a model that has no voltage limiting. The rows stay open until the
decisions regenerate where the simulator's steps are short, or the simulator
restarts a failed step from the accepted solution.
