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
VDDL. Long NMOS keepers were tried and leaked 8 nA at fast_hot.

Flip-flop lost its state under trapezoidal integration
------------------------------------------------------

At fast_hot the flip-flop lost a stored one at the rising edge when the
transient used ngspice's default trapezoidal integration with a 0.1 us step,
and kept it with a 2 ns step or with gear integration. The slave's keeper
fights the master through both pass gates for a few picoseconds at the edge,
and trapezoidal ringing on those stiff nodes flipped the master. Every bench
runs with gear integration and reltol = 1e-4, and the keepers were made weak
(0.15/2 um PMOS) so that the master wins that fight by a wide margin.
