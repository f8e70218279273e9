# Cupril

Cupril is a duty-cycled chronoamperometric potentiostat hard macro for an
implanted glucose sensor, on IHP SG13G2. It holds the reference electrode (RE)
at VREF by pushing one-clock charge packets into the counter electrode (CE),
and the packet count is the digital output, so there is no separate ADC. The
faradaic current over a window of M clocks is

    I_F = (p * I_P - n * I_N) / M

where p and n are the source and sink packets in the window and I_P and I_N
the trimmed packet currents (nominally 30 nA for one 20 us clock).

The input is a digital-based amplifier. Two floating-inverter sign detectors
compare RE with VREF; each one's inverter pair runs from its own reservoir
capacitor, precharged on every clock and floating while it decides. Two
flip-flops sample the decisions, and the output stage turns on its source or
sink mirror for exactly one clock. Between the two detectors' thresholds the
stage stays in high impedance, and the working electrode's double layer
integrates the packets against the faradaic current.

```
 VREF ─┬──────────────┐
       │ cupril_dbamp │ s1,s2  ┌─────────┐ q1,q2 ┌──────────────┐ src,snk ┌─────────────────┐
 RE  ──┴> source and  ├──────> │ 2 x dff ├──────>│ cupril_logic ├────────>│ cupril_outstage ├──> CE
         │ sink        │<──────┤         │       │ receivers,   │         │ I_P, I_N arrays │
         │ detectors   │ pre   └─────────┘       │ phases,      │         │ 4+4 bit trim    │
         └─────────────┘                         │ decode, PD   │         └───────▲─────────┘
                                                 └──────┬───────┘                 │ bias
 CLK, PD, TRIM_P[3:0], TRIM_N[3:0] (VDDL) ──> receivers │ src, snk          ┌───────┴──────┐
                                   cupril_lshift x2 <───┘                   │ cupril_bias  │
                                   ──> DP, DN (VDDL) ──> decimator          └──────────────┘
```

## Results

Every figure below comes from the schematic (SPICE netlists with estimated
wire loads; no block is drawn yet), from the `signoff run signoff/cupril.toml`
inside a clean-clone `.ci/run` of commit a2a2ecb on 2026-12-23, whose cells
and benches are those of this tree. No figure comes from an extracted layout or from
the model, which is not written yet. `signoff/pending` lists every row that is
not met and why.

| Row | Limit | typical | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| function_typical, decimator count against the WE current at +10 nA, code 9 | within 10% | -0.65% (85 packets, 9.96 nA against 10.03 nA) | | | met |
| function_corners, counted over applied current | 0.5 to 2.0 | 0.993 | operating point fails | 0.584 | open |
| decimator_replay, decimator count less the streams' count | 0 | 0 (85 and 85) | operating point fails | 0 (51 and 51) | open |
| CPU of one loop clock (printed) | | 7.37 s | | 6.99 s | |
| RE offset in the loop run (mean over the window) | | 1.5 mV | | 9.8 mV | printed |
| power-down current | 1 nA | 0.27 nA | | 8.0 nA (stretch) | met at typical |
| bias start-up after a supply ramp and PD release | 200 us | 41 us | 109 us | 14 us | met |
| detector no-fire band, source and sink edge | 1.8 to 3.7 mV | -2.63, +2.63 mV | -2.63, +2.13 mV | -2.88, +3.63 mV | met |
| detector band under mismatch, 16 samples | 1.8 mV | 0.13 mV worst | | | open |
| detector decisions over idle, source and sink runs | no error | 0 (also at 0.55 V and 0.7 V) | 0 | 0 | met |
| detector decision margin to the next edge | 1 us | 9.75 us | 8.42 us | 9.76 us | met |
| detector kickback on VREF at the decision | 0.5 mV | 0.12 mV | 0.02 mV | 0.06 mV | met |
| packet current at the nominal code 9, source and sink | | 30.2, 30.1 nA | 18.7, 18.9 nA | 51.4, 50.7 nA | printed |
| largest trim step | 5.5% | 4.83% | 4.87% | 4.69% | met |
| packet charge over CE compliance | 1% | -0.64% | -0.57% | -0.74% | met |
| packet change from cascode kickback | 0.5% | -0.19% | -0.33% | 0.15% | met |
| decimator logic bench, reset test, first valid | 0 | 0, 0, 0 | | | met |
| decimator flow: violations, setup and hold slack (5% derate) | 0, >= 0 | 0, 15.0 us, 0.18 ns | | | met |
| decimator power at 50 kHz (reported apart) | | 258 nW | | | printed |

One loop run of 7.2 ms (95 us of power-down and 355 clocks) took about 45
minutes of CPU at the typical corner and 43 minutes at fast_hot in that
sign-off run, about 7.4 s a clock, with 0.1 us steps and reltol 1e-4; with
1 us steps a clock cost 0.6 to 0.9 s in hand runs of the same deck, but the
transient stops. The decimator replay
feeds the packet streams 5 us after their recorded edges, so that a packet
edge never shares a replay step with its clock edge; the row
decimator_replay compares the decimator's count with the streams' count at
every corner. Each loop bench prints cpu_per_clock_s, the transient's CPU
time from ngspice's rusage over the clocks run with PD low.

The offset, ripple, wake, step, power, trim and range benches stop with
'timestep too small' a few hundred nanoseconds after a falling CLK edge, where
the detectors decide, and give no figure yet (doc/failures.rst). In the offset
run five mismatch samples reached their last clock and gave offsets from -0.2
to 11.4 mV.

## Blocks

| Cell | What it holds |
|---|---|
| `cells/cupril_dbamp.spice` | source and sink detectors: floating inverter pairs on 30 fF MIM reservoirs, latches driven by the pre-amplifier outputs, hold latches |
| `cells/cupril_dff.spice` | static master-slave flip-flop with clear |
| `cells/cupril_logic.spice` | CLK, PD and trim receivers on VDD, clock gating in power-down, detector phases, packet decode |
| `cells/cupril_lshift.spice` | current-limited level shifter from VDD to VDDL with no static current |
| `cells/cupril_outstage.spice` | source and sink paths: PMOS ratio-trim stage, switched 1:20 mirror, cascode packet switch, held gate lines |
| `cells/cupril_bias.spice` | beta multiplier on rhigh, start-up, power-down pulls, reference and cascode branches, ready signal |
| `cells/cupril.spice` | the top, instances only |
| `rtl/decimator.sv` | up/down counter over windows of M clocks, blanking of 96 clocks after PD release, valid flag |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 0.55 to 0.7 V | analog core and logic |
| VDDL | supply | 1.08 to 1.32 V | level-shifter outputs |
| VSS | ground | 0 V | |
| CLK | in | VDDL | 50 kHz; detectors precharge while it is high |
| PD | in | VDDL | high: power-down, CE held, bias off |
| TRIM_P[3:0], TRIM_N[3:0] | in | VDDL | packet current codes, static; 9 is nominal |
| VREF | in | 0.3 V | set point |
| RE | in | near VREF | sense only |
| CE | out | 0.2 to 0.35 V | packet output, high impedance between packets and in power-down |
| WE | through | | carried across the macro, biased by the system |
| DP, DN | out | VDDL | one-clock source and sink packet pulses |

## Using the macro

Bias WE and feed VREF, then release PD with CLK running. The decimator blanks
the first 96 clocks after the release and then reports p - n over each window
of M = 256 << m_sel clocks, with a one-clock valid pulse. Multiply the count
by the trimmed packet current and divide by M to get the faradaic current.
Trim each code at 37 C with `cupril/trim.py`, which calibrates the loop at
+15 nA and -15 nA and searches the code that puts each packet current nearest
30 nA.

## Running it

You need the machine's EDA tools: ngspice 45 with the IHP SG13G2 models under
`$PDK_ROOT`, Icarus Verilog, Yosys, OpenROAD with the stock flow scripts in
`$FLOW_HOME`, and `signoff`, the sign-off command that this project needs.
Python 3.11 runs the measurement code; `make test` and `make loop` install
its pinned packages from `requirements.txt`.

    make loop     # the macro in its loop at the typical corner (about 45 CPU minutes): count, counted current and RE
    make test     # unit tests, then the decimator's logic bench

`make signoff` runs `signoff run` on every configuration in `signoff/`, which is
what `.ci/run` does after the tests. Only a last line of SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failure is listed in `signoff/pending`,
which CI prints.
