Architecture
============

Cupril holds RE at VREF with one-clock charge packets into CE, and the packet
count is the output. Two floating-inverter sign detectors decide on every
clock, two flip-flops register the decisions, and the output stage fires a
source packet (I_P) or a sink packet (I_N) for exactly one clock. This page
describes the sign detectors, the output stage, the bias, the wake after
power-down and the benches as built. The review entries behind each change are in
doc/design_review.rst, and the failures met on the way in doc/failures.rst.

Sign detectors
--------------

Each detector is a pair of floating inverters, one on VREF and one on RE,
fed from a 60 fF MIM reservoir that is charged to VDD while CLK is high and
floats while CLK is low. The inverter outputs are reset to VREF in
precharge, and a latch fed from the reservoir's top compares them during
evaluation. A width ratio in one inverter of each detector sets its edge,
1.050 for the sink and 1.0638 for the source detector: +2.6 mV and -2.1 mV
of RE - VREF at typical on the extracted pair (clean-clone CI run,
signoff/dbamp.toml). An SR latch holds the
decision for the flip-flops until the next evaluation.

The decision is taken within the first few hundred nanoseconds of
evaluation, while the reservoir's rails move by some 0.2 V, so it depends on
everything that couples to the two inverter outputs and latch nodes in that
window:

* ``pre`` switches first and ``pre_b`` follows from it, on both edges, from
  drivers sized for the drawn load (about 62 fF on ``pre`` and 35 fF on
  ``pre_b``). In the other order the reservoir's bottom plate joins while the
  resets still hold the inverter outputs. The lag of ``pre_b`` must stay
  short at fast_hot: it is 1.8 ns there on the extracted pair (clean-clone
  CI run), and at 3.3 ns the reservoir ran down before the source
  detector's latch resolved (schematic ramp decks, doc/failures.rst). The
  route from the logic to the pair must therefore add no more than about
  20 fF to each phase line, which gave 2.3 ns in a schematic ramp deck.
* A 2 pF MIM filter from each input to VSS takes up the kickback of the
  four inverters at the start of evaluation. Without it the band followed
  the source resistances of VREF (10 kOhm) and RE (18.5 kOhm to 37 kOhm of
  solution). With 18.5 kOhm on RE its centre moved by +1.25 mV at fast_hot
  against ideal sources in a schematic ramp deck, because the two inputs
  recovered at different rates. The filter puts a pole at about 2 MHz on RE, far above the loop's
  50 kHz clock.

The schematic carries the drawn cell's wiring as estimated loads: every
coupling of 0.2 fF or more between two nets, and the rest to VSS, written by
``layout/wire_loads.py`` from the extraction at typical.

Output stage
------------

Each path is fed by a copy of the bias's NMOS mirror and ends in a cascode
at CE. A packet is switched by the cascode gate (to VDD for the PMOS cascode,
to VSS for the NMOS one), so no switch sits in series with CE.

1. The source path is one PMOS 1:20 mirror of 0.15/4 um fingers with the
   trim built in. Its diode holds 32 fingers and binary branches of 1, 2, 4
   and 8 fingers, and its output 640 fingers and branches of 20, 40, 80 and
   160. A set trim bit takes its branch off the diode and switches the
   matching branch onto the output, so the gain is
   20 (32 + code) / (47 - code). Every code step changes the packet by 5.2%
   to 5.4% of itself, and code 0 to code 15 spans 2.16:1. The line carries a
   1.4 pF MIM against the kick.
2. The sink path is a PMOS ratio trim of 0.15/20 um fingers with the same
   32 + 15 units, (32 + code) / (47 - code), followed by a thick-oxide NMOS
   mirror of 10/5 um fingers, 4 on the diode and 41 on the output. The
   output's own gate carries the line, and no MIM slows it after power-down.
3. Each cascode's bias is a replica diode standing on a short rhigh that
   carries a copy of the bias current, so the mirror drain sits about 5 kT/q
   from its rail at every corner. The cascode has ten times the replica's
   finger density.
4. An overlap device of the output's own type on each line, swung by the
   packet's complement, cancels the charge that the output drain's overlap
   puts on the line when a packet starts.

Every mirror is built from identical unit fingers of one long device sized
for matching (no stacks of minimum devices stand in for long ones), so a
packet's sigma over mean under mismatch stays within the margin that the
trim span leaves. Every ratio (trim weights and mirrors) is a count of
such fingers with the same finger width on both sides,
because one wide finger does not scale with its width in this kit: a single
33 um PMOS finger at L = 16 um carries 0.37 of 33 one-micron fingers (an
operating point at typical and 37 C, review entry G3). A binary
trim branch is one device of its fingers, switched by a series
device in its drain. The switch
gates are driven directly by the TRIM pins at VDDL levels: an NMOS switch on
the output side (on while the bit is set) and a PMOS switch on the diode side
(off while the bit is set). The trim receivers of the first plan are gone.

Gate lines and wake
-------------------

The source line carries a MIM capacitor against the kick of the cascode
switching, and each cascode bias line carries a small one against the
cascode gate charge. Every line stays tied to its diode device at all times,
in power-down too, so no switch sits between a line and its diode and no
charge is held on a floating node. In power-down the bias stops and the
stage's PMOS supply switch opens, so the lines drain over a long sleep. The
operating point in power-down is therefore the state after a sleep of any
length, and every wake starts from drained lines.

After PD is released the bias restarts, and each line charges through its own
diode at its normal current until it settles. There is no refresh at a raised
current. The first plan's eight-fold refresh was dropped, because the seven
extra copies of every diode and output made each line eight times heavier and
the switches that gated them leaked into the lines after ``ready``.

``ready`` holds the decision flip-flops clear until the lines have settled, so
the stage stays in high impedance and no packet fires on a moving line. It
waits for two delays. The first is a capacitor that a copy of the
multiplier's PMOS current charges once the start-up sense node is full, so it
starts after the bias has started and scales with the same current that
charges the lines. It sets ``ready`` at slow_cold, where the drained source
line needs the longest charge. The second is a small capacitor held at VDD
until the sense node is full and then emptied by one NMOS finger, which ends
when its node falls below an NMOS threshold. It runs about as long at
fast_hot as at typical and sets ``ready`` at fast_hot, where the cascode
replicas' RC is the last to settle. A Schmitt trigger and an inverter give
``ready`` an edge of a few nanoseconds. PD empties the sense node and the
first delay, and the second is preset while the sense node is empty, so
``ready`` is low in power-down and after every release or power-up until both
delays have run.

The delay must be long enough that every line is within 0.5% of its settled
current when ``ready`` rises, at every corner, so that the first ten packets
after a drained power-down carry their settled charge within 2% (row
wake_packets, from a short bench of the output stage and bias that starts from
the power-down operating point and fires its first packet on the first rising
CLK edge after ``ready``, as the macro does). It must also be short enough that the loop
brings RE within 5 mV of its settled value within 96 clocks of PD release
(row wake_settle), at the worst corner.

Long NMOS devices in this kit conduct at a gate voltage of zero (a 2/32 um
device carries 97 pA at typical and 735 pA at fast_hot in operating points
of review entry G6), so a drained NMOS
line does not turn its mirror off. Every PMOS branch of the stage is fed
through the stage's supply switch, which opens in power-down, and the 1:20
NMOS output has a source switch that opens in power-down, so that
power-down current stays within its budget and CE is held.

The first plan held the lines through power-down behind hold switches and
reconnected them at ``ready``. That failed at fast_hot, where the first packet
after 40 ms of power-down was 98% short.

Bias
----

The weak-inversion beta multiplier on rhigh keeps its 1:8 PMOS pair and its
start-up injector, which power-down gates off. Its core runs at three times
the line unit (about 4.6 nA at typical), with 30 thick-oxide fingers on the
NMOS diode, because the reference copies load bias_n with about 0.9 pF and
the loop's slow pole is set by that load against the core current. The
copies keep their finger counts, so the line currents and their matching are
those of the first core. All mirrors are built from the same unit fingers.

The injector kicks the loop within a few microseconds and stops once a copy
of the loop current has filled the 0.9 pF sense capacitor. The overshoot
this allows charges the drained output-stage lines, which shortens their
settling after release, and its size is bounded by bias_startup at
slow_cold. The power-down pulls and the delay resets are thick-oxide devices,
because a minimum thin-oxide NMOS leaks about 0.1 nA at ff and 60 C, which
stalled ``ready`` and shifted the line currents. A real power-up (VDD ramped
from 0 V with PD low, no initial conditions) reaches the running state at
every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference current
     - bias_startup
     - ``ready`` after release
   * - typical
     - 1.39 nA
     - 123 us
     - 419 us
   * - slow_cold
     - 0.92 nA
     - 168 us
     - 830 us
   * - fast_hot
     - 2.31 nA
     - 93 us
     - 335 us

Logic
-----

The flip-flops' clear is ``ready`` inverted, so power-down (which holds
``ready`` low) and the delay after it both leave the stage in high
impedance. The same signal clears the detectors' hold latches, which
otherwise have no defined state while the detectors sit in precharge: the
operating point in power-down could find a hold latch at its balance point,
drawing 19 nA. The detector phases are described with the detectors above.
The CLK and PD receivers, the clock gating in power-down and the packet
decode are as planned.

Simulation
----------

Every loop deck and the trim command share one set of simulator
options in one include (benches/options.spice: gear, reltol 1e-3 and a charge
tolerance of 1e-16 C, below the charge of the detectors' latch nodes). No bench is to use ``rshunt`` or hold a node with an
initial condition. A loop bench is to start from an operating point in
power-down, which is the state after a sleep of any length, with the bench
electrode's solution held at the set point until PD is released. Each loop
bench prints the CPU seconds of one loop clock from ngspice's rusage.
ngspice retries a failed time step of the kit's OSDI devices from the failed
iterate, so a Newton failure at a regenerating latch can end a run
(doc/failures.rst, Newton failures that end the run). ``make fine-loop`` runs
the loop benches with reltol 1e-4 and 0.1 us steps, which finish more often
at about three times the CPU, and writes doc/records/fine_loop.csv.
