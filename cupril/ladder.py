"""RC ladder for a constant-phase element, after Valsa and Vlach.

The element has Z = 1 / (Q (j w)^alpha). It is replaced by a parallel
connection of series R_k C_k branches whose time constants fall by a fixed
ratio ab per branch, with R_k = R_1 a^(k-1) and C_k = C_1 b^(k-1), so that
alpha = log(a) / log(ab) ("RC models of a constant phase element",
Int. J. Circuit Theory Appl., 2013, Section 2). A parallel capacitor closes
the high-frequency end. No parallel resistor closes the low end, because a
double layer conducts no DC of its own; the Randles cell adds its own
charge-transfer path.
"""

import math
from dataclasses import dataclass

import numpy as np


@dataclass
class Ladder:
    resistors: list
    capacitors: list
    end_capacitor: float

    def impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        s = 1j * omega
        admittance = s * self.end_capacitor
        for resistor, capacitor in zip(self.resistors, self.capacitors):
            admittance = admittance + s * capacitor / (1 + s * resistor * capacitor)
        return 1 / admittance


def cpe_impedance(q, alpha, frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (q * (1j * omega) ** alpha)


def fit(q, alpha, f_low=0.1, f_high=1e6, branches_per_decade=2, margin_decades=1.0):
    """Return the ladder for Q (F s^(alpha-1)) and alpha over f_low..f_high (Hz)."""
    if not (q > 0 and 0 < alpha < 1 and 0 < f_low < f_high):
        raise ValueError(f"bad constant-phase element: q={q} alpha={alpha} band={f_low}..{f_high}")

    # Place time constants a margin beyond each band edge
    decades = math.log10(f_high / f_low) + 2 * margin_decades
    count = int(math.ceil(decades * branches_per_decade))
    ab = 10 ** (-decades / count)
    a = ab ** alpha
    b = ab ** (1 - alpha)
    tau_1 = 1 / (2 * np.pi * f_low * 10 ** (-margin_decades))

    # Scale R_1 so that the ladder's admittance matches the element in the band
    frequency = np.logspace(math.log10(f_low), math.log10(f_high), 200)
    unit = Ladder([a ** k for k in range(count)],
                  [tau_1 * b ** k for k in range(count)],
                  end_capacitor=tau_1 * b ** count / (1 - b))
    ratio = np.abs(cpe_impedance(q, alpha, frequency)) / np.abs(unit.impedance(frequency))
    r_1 = float(np.exp(np.mean(np.log(ratio))))
    return Ladder([r_1 * a ** k for k in range(count)],
                  [tau_1 / r_1 * b ** k for k in range(count)],
                  end_capacitor=tau_1 / r_1 * b ** count / (1 - b))


def subcircuit(name, ladder):
    """Ladder subcircuit; every capacitor starts at the parameter start (V)."""
    lines = [f".subckt {name} plus minus start=0"]
    for k, (resistor, capacitor) in enumerate(zip(ladder.resistors, ladder.capacitors)):
        lines.append(f"r{k} plus n{k} {resistor:.6g}")
        lines.append(f"c{k} n{k} minus {capacitor:.6g} ic={{start}}")
    lines.append(f"cend plus minus {ladder.end_capacitor:.6g} ic={{start}}")
    lines.append(f".ends {name}")
    return "\n".join(lines)
