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

Figures come from a local `signoff run signoff/cupril.toml` of this tree on
2026-12-23, on the schematics (SPICE netlists with estimated wire loads),
unless a row says otherwise. The sign detectors and the output stage are also
drawn (`layout/`), and `signoff/dbamp.toml` and `signoff/outstage.toml`
simulate their extracted netlists on one row each; the loop benches still
simulate the schematics. No figure comes from the model, which is not written
yet. `signoff/pending` lists every row that is not met and why, and
doc/failures.rst gives the attempts behind each.

| Row | Limit | typical | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| function_typical, count against the WE current at +10 nA, code 9 | within 10% | -0.65% (CI run of a2a2ecb, first-cut cells); the loop now stops at 1.75 ms | | | open |
| function_corners, counted over applied current | 0.5 to 2.0 | loop stops at 1.75 ms | loop stops at 6.39 ms | loop stops at 1.01 ms | open |
| re_ripple, rms at +1 nA | 5 mV | run stops at 1.81 ms | 1.80 mV | 1.47 mV | open |
| loop_chatter, sink packets per clock at +1 nA | 1% | run stops | 0% | 0% | open |
| loop_stability, clocks to settle after a 20 mV step | 48 | run stops | 18 | 49 | open |
| re_offset, wake_settle, power_active, range, gain_trimmed | | runs stop with 'timestep too small' | | | open |
| CPU of one loop clock (ripple bench, printed) | | | 1.11 s | 1.01 s | printed |
| `ready` after PD release (ripple bench) | | | clock 63 | clock 25 | printed |
| power-down current | 1 nA | 0.19 nA | | 5.6 nA (stretch) | met at typical |
| bias reference current | 0.5 to 4 nA | | 0.94 nA (lowest) | 2.24 nA (highest) | met |
| bias start-up after a supply ramp and PD release | 200 us | 237 us | 331 us | 196.5 us | open |
| detector no-fire band, source and sink edge | 1.8 to 3.7 mV | -2.63, +2.63 mV | -2.63, +2.13 mV | -2.88, +3.63 mV | met |
| detector band under mismatch, 16 samples | 1.8 mV | 0.13 mV worst | | | open |
| detector decisions over idle, source and sink runs | no error | 0 (also at 0.55 V and 0.7 V) | 0 | 0 | met |
| detector decisions, extracted layout (dbamp.toml) | no error | 0 | 14 | 12 | open |
| detector decision margin, kickback | 1 us, 0.5 mV | 9.76 us, 0.12 mV | 8.42 us, 0.02 mV | 9.76 us, 0.06 mV | met |
| largest trim step | 5.5% | 5.37% | 5.29% | 5.43% | met |
| trim span, code 0 and code 15 over mid-code | 0.73, 1.37 | | 0.712, 1.413 (worst) | | met |
| codes left beyond the one nearest 30 nA at 37 C | 2 | 7 | 2 | 2 | met |
| packet charge over CE compliance | 1% | -0.72% | -0.75% | -0.84% | met |
| packet charge over CE compliance, extracted layout (outstage.toml) | 1% | -0.74% | -0.93% | -0.85% | met |
| packet change from the drain kick | 0.5% | 0.34% | -2.10% | -0.22% | open |
| packet sigma over mean, 16 samples, source and sink | 0.03 | 0.024, 0.042 | | | open on the sink path |
| first ten packets after a drained power-down | 2% | 0.65% | 0.013% | 0.87% | met |
| decimator logic bench, reset test, first valid | 0 | 0, 0, 0 | | | met |
| decimator flow: violations, setup and hold slack (5% derate) | 0, >= 0 | 0, 15.0 us, 0.18 ns | | | met |
| decimator power at 50 kHz (reported apart) | | 258 nW | | | printed |

The whole-macro transients stop with 'timestep too small' while the
detectors' latches regenerate, and at the first sink packets where the output
stage's kick-cancelling devices switch. The bench drivers place simulator
breakpoints through the first 2 us after each falling CLK edge, which let 28
of 48 offset samples and two of three ripple and step runs finish. A loop
clock costs about 1 s of CPU, so a local sign-off run spent about 190 CPU
minutes in transients, and a clean-clone `.ci/run` of this tree took 29
minutes on 8 cores. Each loop bench
prints cpu_per_clock_s, the transient's CPU time from ngspice's rusage over
the clocks run with PD low, and ready_clock, the first clock after the bias's
`ready` rises; every settled window must start after it.

## Blocks

| Cell | What it holds |
|---|---|
| `cells/cupril_dbamp.spice` | source and sink detectors: floating inverter pairs on 30 fF MIM reservoirs, latches driven by the pre-amplifier outputs, hold latches |
| `cells/cupril_dff.spice` | static master-slave flip-flop with clear |
| `cells/cupril_logic.spice` | CLK and PD receivers on VDD, clock gating in power-down, detector phases, packet decode |
| `cells/cupril_lshift.spice` | current-limited level shifter from VDD to VDDL with no static current |
| `cells/cupril_outstage.spice` | source path: PMOS 1:20 mirror with the trim branches built in; sink path: PMOS ratio trim and thick-oxide 1:10 mirror; cascodes switched at their gates, replica cascode bias, kick-cancelling overlap devices |
| `cells/cupril_bias.spice` | beta multiplier on rhigh, start-up injector with its sense node, power-down pulls, reference branches, delayed ready through a Schmitt trigger |
| `layout/cupril_dbamp.py`, `layout/cupril_outstage.py` | KLayout scripts that draw the two cells from their schematics' device lists with `layout/sg13g2.py` (`make layout`) |
| `cells/cupril.spice` | the top, instances only |
| `rtl/decimator.sv` | up/down counter over windows of M clocks, blanking of 96 clocks after PD release, valid flag |

## Layout

The sign detector pair (89 x 52 um) and the output stage (about 685 x 525 um)
are drawn by `make layout`, DRC-clean on the kit's deck and matched by LVS.
The images are rendered by `doc/layout_image.py` from those GDS files.

![Sign detector pair](doc/cupril_dbamp.png)

![Output stage](doc/cupril_outstage.png)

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

    make loop     # the macro in its loop at the typical corner (about 6 CPU minutes): count, counted current and RE
    make test     # unit tests, then the decimator's logic bench

`make signoff` runs `signoff run` on every configuration in `signoff/`, which is
what `.ci/run` does after the tests. Only a last line of SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failure is listed in `signoff/pending`,
which CI prints.
