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

Figures come from a local `signoff run signoff/cupril.toml` on 2026-12-24 of
commit 9d75f6c, whose bias resistor was 0.4% longer than now, on the
schematics (SPICE netlists with estimated wire loads), unless a row says
otherwise. The clean-clone CI run of the final tree stopped more runs with
'timestep too small' (the typical ripple, step, wake and power runs, the
fast_hot start-up run and one source mismatch sample); signoff/pending gives
its figures. Rows marked "fine" come from `make fine-loop`
(doc/records/fine_loop.csv), which runs the loop benches with reltol 1e-4 and
0.1 us steps outside CI. The sign detectors and the output stage are also
drawn (`layout/`). `signoff/outstage.toml` simulates the extracted output
stage, and `signoff/dbamp.toml` the extracted detector pair, both in the
detector bench and in the loop with the other blocks schematic; the other
loop benches still simulate the schematics. No figure comes from the model, which is not written
yet. `signoff/pending` lists every row that is not met and why, and
doc/failures.rst gives the attempts behind each.

| Row | Limit | typical | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| function_typical, count against the WE current at +10 nA, code 9 | within 10% | run stops at 4.73 ms; +1.37% (fine) | | | open |
| function_corners, counted over applied current, code 9 | 0.5 to 2.0 | 1.014 (fine) | run stops (fine: at 5.71 ms) | 0.624 (fine) | open |
| decimator_replay, decimator count against the streams | 0 | 0 (fine) | | 0 (fine) | open |
| re_ripple, rms at +1 nA | 5 mV | 0.79 mV | 0.63 mV (fine) | 1.67 mV (CI) | open |
| loop_chatter, sink packets per clock at +1 nA | 1% | 0% | 0% (fine) | 0% | open |
| loop_stability, clocks to settle after a 20 mV step | 48 | 7 | 12 (fine) | 90 (CI) | open |
| wake_settle, RE 96 clocks after release at +1 nA | 5 mV | run stops | 1.68 mV (fine) | 8.39 mV (CI) | open |
| re_offset, 16 samples each corner | | -0.07 to 3.76 mV (5 runs finish) | -126 to -61 mV (11) | 0.89 to 13.9 mV (13) | open |
| power_active | 40 nW | 15.0 nW | 12.0 nW (fine) | | met at typical |
| range, gain_trimmed | | calibration runs stop | | | open |
| CPU of one loop clock (ripple bench, printed) | | 3.30 s | | 3.04 s | printed, machine shared |
| `ready` after PD release (startup bench) | | 419 us | 830 us | 335 us | printed |
| power-down current (clean-clone CI run) | 1 nA | 0.215 nA | | 6.18 nA (stretch) | met at typical |
| bias reference current | 0.5 to 4 nA | | 0.92 nA (lowest) | 2.31 nA (highest) | met |
| bias start-up after a supply ramp and PD release | 200 us | | 167.8 us (slowest) | 93.8 us | met |
| detector no-fire band, source and sink edge, extracted pair driven by the macro's phase logic (dbamp.toml, clean-clone CI run) | 1.8 to 3.7 mV | -2.13, +2.63 mV | -2.38, +2.13 mV | -2.38, +3.13 mV | met |
| detector no-fire band, schematic with the drawn cell's wire loads (clean-clone CI run) | 1.8 to 3.7 mV | -2.38, +2.88 mV | -2.63, +2.38 mV | -2.88, +3.38 mV | met |
| detector band under mismatch, narrower side, 16 samples (clean-clone CI run) | 1.8 mV | -0.88 mV worst, 7 under 1.8 mV | | | open |
| detector decisions over idle, source and sink runs (clean-clone CI run) | no error | 0 (also at 0.55 V and 0.7 V) | 0 | 0 | met |
| detector decisions, extracted layout (dbamp.toml, clean-clone CI run) | no error | 0 | 0 | 0 | met |
| lag of `pre_b` behind `pre`, extracted layout (dbamp.toml, clean-clone CI run) | 2.5 ns at fast_hot | 5.73 ns | 32.5 ns | 1.79 ns | met |
| RE offset at +10 nA with the drawn pair in the loop, no mismatch (dbamp.toml, clean-clone CI run; 300 clocks from `make drawn-loop`) | 20 mV | -1.84 mV | -92.0 mV over clocks 83 to 114, -2.60 mV over 300 clocks | -0.92 mV | open at slow_cold (wake) |
| detector decision margin, kickback (clean-clone CI run) | 1 us, 0.5 mV | 9.43 us, 0.08 mV | 8.31 us | 9.21 us, 0.04 mV | met |
| largest trim step | 5.5% | | | 5.44% (largest) | met |
| trim span, code 0 and code 15 over mid-code | 0.73, 1.37 | | 0.713, 1.413 (worst) | | met |
| codes left beyond the one nearest 30 nA at 37 C | 2 | 7 | 2 | 2 | met on the schematic (separate runs of the outstage bench after the last bias change); on the drawn stage the source packet at code 0 is above 30 nA at fast_hot and 37 C, so the trim cannot reach its target there |
| packet charge over CE compliance | 1% | | | -0.93% (worst) | met |
| packet charge over CE compliance, extracted layout (outstage.toml, clean-clone CI run) | 1% | +23.8% | -17.6% | | open: the runs land in two states with the faster bias |
| packet change from the drain kick | 0.5% | | -2.28% | 0.45% | open at slow_cold |
| packet sigma over mean, 16 samples, source and sink | 0.03 | 0.019, 0.036 | | | open on the sink path |
| first ten packets after a drained power-down | 2% | 0.63% | -0.15% | 0.69% | met |
| decimator logic bench, reset test, first valid | 0 | 0, 0, 0 | | | met |
| decimator flow: violations, setup and hold slack (5% derate) | 0, >= 0 | 0, 15.0 us, 0.18 ns | | | met |
| decimator power at 50 kHz (reported apart) | | 258 nW | | | printed |

The whole-macro transients stop with 'timestep too small' where a latch
regenerates. ngspice retries a failed step of the kit's OSDI devices from the
failed iterate, and PSP has no voltage limiting, so one Newton failure ends
the run (doc/failures.rst, Newton failures that end the run). The shared
options carry a charge tolerance of 1e-16 C, below the charge of the
detectors' latch nodes. A loop clock costs about 1 s of CPU on a quiet
machine with these options, and about three times that with the fine-step
settings. Each loop bench prints cpu_per_clock_s, the transient's CPU time
from ngspice's rusage over the clocks run with PD low, and ready_clock, the
first clock after the bias's `ready` rises; every settled window starts after
it.

## Blocks

| Cell | What it holds |
|---|---|
| `cells/cupril_dbamp.spice` | source and sink detectors: floating inverter pairs on 60 fF MIM reservoirs, latches driven by the pre-amplifier outputs, hold latches cleared until ready, 2 pF input filters, and the drawn cell's wire loads (`make wire-loads`) |
| `cells/cupril_dff.spice` | static master-slave flip-flop with clear |
| `cells/cupril_logic.spice` | CLK and PD receivers on VDD, clock gating in power-down, detector phases (`pre` first, `pre_b` from it), packet decode |
| `cells/cupril_lshift.spice` | current-limited level shifter from VDD to VDDL with no static current |
| `cells/cupril_outstage.spice` | source path: PMOS 1:20 mirror with the trim branches built in; sink path: PMOS ratio trim and thick-oxide 1:10 mirror; cascodes switched at their gates, replica cascode bias, kick-cancelling overlap devices |
| `cells/cupril_bias.spice` | beta multiplier on rhigh, start-up injector with its sense node, thick-oxide power-down pulls, reference branches, ready after a current-tracking and a threshold delay |
| `layout/cupril_dbamp.py`, `layout/cupril_outstage.py` | KLayout scripts that draw the two cells from their schematics' device lists with `layout/sg13g2.py` (`make layout`) |
| `cells/cupril.spice` | the top, instances only |
| `rtl/decimator.sv` | up/down counter over windows of M clocks, blanking of 96 clocks after PD release, valid flag |

## Layout

The sign detector pair (about 107 x 88 um) and the output stage (about
685 x 525 um) are drawn by `make layout`, DRC-clean on the kit's deck and
matched by LVS. Each detector is a reference half and its mirror image, so
that its two inverter outputs and latch nodes see the same wiring; the sink
detector is the lower one. The two outer columns are the 2 pF input filters
on VREF (left) and RE (right).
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
The 96 blanked clocks are shown to cover the wake at +1 nA only, and
recovery at larger currents is not recorded yet. Trim each code at 37 C with `cupril/trim.py`, which calibrates the loop at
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
which CI prints. Two records run longer than CI allows, and their results
are committed: `make fine-loop` (doc/records/fine_loop.csv) and `make
drawn-loop`, the loop with the drawn detector pair at slow_cold over 300
clocks (doc/records/drawn_loop.csv, about 30 CPU minutes).
