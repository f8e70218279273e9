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
