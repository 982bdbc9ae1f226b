import math
import numbers
from typing import NamedTuple

import numpy as np
import sympy
from lcapy import Circuit, s
from scipy import signal

from . import chain

ELEMENTARY_CHARGE = 1.602176634e-19
POSITIVE = ("cf", "cpz", "cfs", "rf", "rfs", "ci1", "co1", "gm1", "go1", "ci2", "co2", "gm2", "go2")
KEYS = POSITIVE + ("copies",)

TIME_UNIT = 1e-9                # the polynomials are taken in s times this, so their coefficients stay near one
GRID_POINTS = 4000
WINDOW = 20                     # times the slowest pole that sets the shape
GOLDEN_STEPS = 60
DIGITS = 12

# Small-signal chain. Iin is the charge impulse into IN, G1 and G2 are the input transistors (inverting), and
# the pole-zero network joins the preamplifier output to the shaper input.
NETLIST = """
Iin in 0 s 1
C1 in 0 {ci1}
Cf in pre {cf}
Rf in pre {rf}
G1 0 pre in 0 {gm1}
R1 pre 0 {r1}
C2 pre 0 {co1}
Cpz pre x {cpz}
Rpz pre x {rpz}
C3 x 0 {ci2}
Cfs x out {cfs}
Rfs x out {rfs}
G2 0 out x 0 {gm2}
R2 out 0 {r2}
C4 out 0 {co2}
"""


class Reference(NamedTuple):
    gain: float                 # uV per electron
    peaking: float              # ns from the injection
    electrons: float


def check(constants):
    values = {}
    for key in KEYS:
        if key not in constants:
            raise ValueError(f"{key} is missing")
        value = constants[key]
        if key == "copies":
            if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
                raise ValueError(f"copies must be a positive integer, not {value!r}")
            values[key] = int(value)
            continue
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{key} must be a finite number, not {value!r}")
        if value <= 0:
            raise ValueError(f"{key} must be positive, not {value!r}")
        values[key] = float(value)
    return values


def exact(value):
    return sympy.Rational(f"{value:.{DIGITS}g}")


def transfer(values):
    """OUT(s) per coulomb of input charge from lcapy's nodal analysis, as polynomials in s times TIME_UNIT."""
    numbers_ = {key: exact(value) for key, value in values.items() if key != "copies"}
    numbers_.update(rpz=exact(values["rf"] / values["copies"]), r1=exact(1 / values["go1"]),
                    r2=exact(1 / values["go2"]))
    circuit = Circuit(NETLIST.format(**numbers_))
    laplace = circuit.out.V(s).sympy
    variable = s.sympy
    unit = sympy.Symbol("p")
    scaled = sympy.together(laplace.subs(variable, unit / exact(TIME_UNIT)))
    numerator, denominator = sympy.fraction(scaled)
    numerator = [float(value) for value in sympy.Poly(numerator, unit).all_coeffs()]
    denominator = [float(value) for value in sympy.Poly(denominator, unit).all_coeffs()]
    return np.array(numerator) / TIME_UNIT, np.array(denominator)


def waveform(numerator, denominator):
    """Impulse response in time units of TIME_UNIT, by partial fractions, and the slowest shaping pole."""
    if len(numerator) >= len(denominator):
        raise ArithmeticError("the chain has an impulse at the injection")
    residues, poles, _ = signal.residue(numerator, denominator)
    if np.any(poles.real >= 0):
        raise ArithmeticError(f"the chain has a pole in the right half-plane: {poles[poles.real >= 0]}")

    def evaluate(time):
        value = np.sum(residues * np.exp(poles * time))
        if not np.isfinite(value) or abs(value.imag) > 1e-6 * max(abs(value.real), 1e-300):
            raise ArithmeticError(f"OUT is not real at {time:g}")
        return float(value.real)

    return evaluate, poles


def peak(function, span, points=GRID_POINTS, steps=GOLDEN_STEPS):
    """Time and value of the greatest positive output in (0, span]."""
    grid = [span * index / points for index in range(1, points + 1)]
    samples = [function(time) for time in grid]
    if not all(math.isfinite(sample) for sample in samples):
        raise ArithmeticError("OUT is not finite on the grid")
    best = max(range(points), key=samples.__getitem__)
    if samples[best] <= 0:
        raise ArithmeticError("OUT has no positive peak")
    if best == points - 1:
        raise ArithmeticError(f"OUT still rises at the end of the {span:g} window")

    time = chain.golden(function, grid[best - 1] if best else 0.0, grid[best + 1], steps)
    value = function(time)
    if samples[best] > value:
        time, value = grid[best], samples[best]
    return time, value


def reference(constants, electrons=100):
    """Gain per electron and peaking time of the linear chain."""
    values = check(constants)
    if isinstance(electrons, bool) or not isinstance(electrons, numbers.Real) or not 0 < electrons < math.inf:
        raise ValueError(f"electrons must be a positive number, not {electrons!r}")
    function, poles = waveform(*transfer(values))

    # The feedback pole Rf Cf can reach seconds, so the window follows the poles that shape the pulse.
    shaping = values["rfs"] * values["cfs"] / TIME_UNIT
    rates = np.abs(poles.real)
    span = WINDOW * max([1 / rate for rate in rates if 1 / rate <= 10 * shaping] + [shaping])
    time, value = peak(function, span)
    charge = electrons * ELEMENTARY_CHARGE
    return Reference(gain=value * charge / electrons * 1e6, peaking=time * TIME_UNIT * 1e9, electrons=electrons)
