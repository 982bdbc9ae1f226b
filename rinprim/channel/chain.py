import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

Q = 1.602176634e-19
K = 1.380649e-23
ZERO_C = 273.15

GRID = 4001
REFINE = 40
GOLDEN = (math.sqrt(5) - 1) / 2


def thermal_voltage(temp_c):
    return K * (temp_c + ZERO_C) / Q


# LINEAR CHAIN
def grid_response(matrix, start, output, times):
    """output . x(t) for x' = matrix x from start, on a uniform grid from 0, by one exact propagator."""
    times = np.asarray(times, dtype=float)
    if len(times) < 3 or times[0] != 0 or not np.allclose(np.diff(times), times[1], rtol=1e-9, atol=0):
        raise ValueError("the response needs a uniform grid from 0")
    propagator = expm(matrix * times[1])
    state = np.array(start, dtype=float)
    values = np.empty(len(times))
    for index in range(len(times)):
        values[index] = output @ state
        state = propagator @ state
    return values


def greatest(matrix, start, output, span, points=GRID):
    """Greatest value of output . x(t) in [0, span] and its time, on a grid refined by golden section."""
    def response(time):
        return float(output @ expm(matrix * time) @ start)

    times = np.linspace(0, span, points)
    values = grid_response(matrix, start, output, times)
    best = int(np.argmax(values))
    if values[best] <= 0 or best == points - 1:
        raise ArithmeticError("the response has no positive peak inside the window")
    time = golden(response, times[max(best - 1, 0)], times[best + 1], REFINE)
    return response(time), float(time)


def golden(function, low, high, steps):
    """Abscissa of the maximum of a unimodal function in [low, high], by a fixed count of golden-section steps."""
    a, b = high - GOLDEN * (high - low), low + GOLDEN * (high - low)
    fa, fb = function(a), function(b)
    for _ in range(steps):
        if fa > fb:
            high, b, fb = b, a, fa
            a = high - GOLDEN * (high - low)
            fa = function(a)
        else:
            low, a, fa = a, b, fb
            b = low + GOLDEN * (high - low)
            fb = function(b)
    return (low + high) / 2


def cr_rc2(tau_cr, tau1, tau2):
    """State matrix, start and output of the step response of s tau_cr / ((1+s tau_cr)(1+s tau1)(1+s tau2))."""
    for name, value in (("tau_cr", tau_cr), ("tau1", tau1), ("tau2", tau2)):
        if not value > 0 or not math.isfinite(value):
            raise ValueError(f"{name} must be positive, not {value}")
    matrix = np.array([[-1 / tau_cr, 0, 0], [1 / tau1, -1 / tau1, 0], [0, 1 / tau2, -1 / tau2]])
    return matrix, np.array([1.0, 0.0, 0.0]), np.array([0.0, 0.0, 1.0])


def peak_factor(tau_cr, tau1, tau2):
    """Peak of the CR-RC2 step response and its time, from the three constants."""
    return greatest(*cr_rc2(tau_cr, tau1, tau2), 12 * max(tau_cr, tau1, tau2))


def integrate(frequency, density):
    return float(np.trapezoid(density, frequency))


# NETWORK
IN, PRE, NODE, OUT = range(4)


@dataclass
class Network:
    """Small-signal preamplifier and shaper: IN, the preamplifier output, the shaper input and OUT.

    Each constant is a scalar or an array over lanes. co1 and ci2 leave out Cpz, which joins the preamplifier
    output to the shaper input, and Mf and its copies in Mpz are the conductances 1/rf and copies/rf."""
    ci1: object
    co1: object
    cf: object
    rf: object
    gm1: object
    go1: object
    cpz: object
    copies: object
    ci2: object
    co2: object
    cfs: object
    gm2: object
    go2: object

    def lanes(self):
        return np.broadcast(*[np.asarray(value) for value in vars(self).values()]).shape

    def _stamp(self, branches, transconductances=()):
        """Nodal matrix of two-terminal branches (node, node or None for ground, value) and
        transconductances (row, column, value)."""
        shape = self.lanes()
        matrix = np.zeros(shape + (4, 4))
        for a, b, value in branches:
            value = np.broadcast_to(value, shape)
            matrix[..., a, a] += value
            if b is not None:
                matrix[..., b, b] += value
                matrix[..., a, b] -= value
                matrix[..., b, a] -= value
        for row, column, value in transconductances:
            matrix[..., row, column] += np.broadcast_to(value, shape)
        return matrix

    def capacitance(self):
        return self._stamp([(IN, None, self.ci1), (IN, PRE, self.cf), (PRE, None, self.co1), (PRE, NODE, self.cpz),
                            (NODE, None, self.ci2), (NODE, OUT, self.cfs), (OUT, None, self.co2)])

    def conductance(self, feedback=0.0):
        """Conductance matrix, MRfs as the conductance feedback (zero for the nonlinear pulse)."""
        rf = np.asarray(self.rf)
        return self._stamp([(IN, PRE, 1 / rf), (PRE, None, self.go1), (PRE, NODE, np.asarray(self.copies) / rf),
                            (NODE, OUT, feedback), (OUT, None, self.go2)],
                           [(PRE, IN, self.gm1), (OUT, NODE, self.gm2)])

    def injected(self, charge):
        """Node voltages just after a charge lands on IN."""
        start = np.zeros(self.lanes() + (4,))
        start[..., IN] = charge
        return np.linalg.solve(self.capacitance(), start[..., None])[..., 0]


def linear(network, feedback):
    """State matrix of the linear chain with MRfs as a conductance (one lane)."""
    return -np.linalg.solve(network.capacitance(), network.conductance(feedback))


def linear_response(network, feedback, times):
    """OUT per coulomb into IN on a uniform grid from 0, with MRfs as a conductance (one lane)."""
    output = np.zeros(4)
    output[OUT] = 1.0
    return grid_response(linear(network, feedback), network.injected(1.0), output, times)


def linear_peak(network, feedback, span):
    """Peak of OUT per coulomb into IN and its time, with MRfs as a conductance (one lane)."""
    output = np.zeros(4)
    output[OUT] = 1.0
    return greatest(linear(network, feedback), network.injected(1.0), output, span)


def time_constants(network, feedback):
    """Poles of the chain as time constants, slowest first, complex pairs as 1/|Re|."""
    poles = np.linalg.eigvals(linear(network, feedback))
    return sorted(poles, key=lambda pole: abs(pole.real))


def noise_transfer(network, feedback, frequency):
    """Transimpedance from a current into each node to OUT, per frequency (one lane)."""
    omega = 2j * math.pi * np.asarray(frequency)[:, None, None]
    admittance = omega * network.capacitance() + network.conductance(feedback)
    unit = np.zeros((len(frequency), 4, 1))
    unit[:, OUT, 0] = 1.0
    # reciprocity fails with the transconductances, so solve the transposed system for the row of OUT
    return np.linalg.solve(np.transpose(admittance, (0, 2, 1)), unit)[..., 0]


def network_enc(network, feedback, frequency, sources, gain):
    """ENC in electrons from current noise sources, each (node a, node b or None, density per frequency in A^2/Hz),
    over the OUT peak per coulomb."""
    transfer = noise_transfer(network, feedback, frequency)
    total = np.zeros(len(frequency))
    for a, b, density in sources:
        into = transfer[:, a] - (transfer[:, b] if b is not None else 0)
        total += np.asarray(density) * np.abs(into) ** 2
    return math.sqrt(integrate(frequency, total)) / gain / Q


# LARGE-SIGNAL PULSE
def pulse(network, feedback, electrons, end, step, across=None):
    """OUT excursion of a charge into IN in every lane, from a fixed-step RK4 of the four nodes.

    feedback(out, node) gives the MRfs current from OUT into the shaper input for the excursions of both, and
    across(out, node), if given, the capacitance that MRfs adds between them over the network's own cfs."""
    capacitance = network.capacitance()
    inverse = np.linalg.inv(capacitance)
    conductance = network.conductance()
    state = network.injected(np.asarray(electrons, dtype=float) * Q)
    count = int(round(end / step))
    link = np.zeros(4)
    link[NODE], link[OUT] = 1.0, -1.0
    spread = np.einsum("lij,j->li", inverse, link)
    weight = spread[:, NODE] - spread[:, OUT]
    if across is not None:
        rest = across(np.zeros(len(state)), np.zeros(len(state)))
        charge = np.zeros_like(state)
        charge[:, IN] = np.asarray(electrons, dtype=float) * Q
        state = np.linalg.solve(capacitance + rest[:, None, None] * np.outer(link, link), charge[..., None])[..., 0]

    def slope(voltages):
        current = np.einsum("lij,lj->li", conductance, voltages)
        mrfs = feedback(voltages[:, OUT], voltages[:, NODE])
        current[:, NODE] -= mrfs
        current[:, OUT] += mrfs
        change = -np.einsum("lij,lj->li", inverse, current)
        if across is not None:
            # the added capacitance is a rank-one change of the capacitance matrix, so its inverse is
            # updated by Sherman-Morrison instead of solving every lane at every stage
            extra = across(voltages[:, OUT], voltages[:, NODE])
            change -= (extra * (change[:, NODE] - change[:, OUT]) / (1 + extra * weight))[:, None] * spread
        return change

    times = np.arange(count + 1) * step
    trace = np.zeros((count + 1, state.shape[0]))
    trace[0] = state[:, OUT]
    with np.errstate(over="ignore", invalid="ignore"):
        for index in range(count):
            k1 = slope(state)
            k2 = slope(state + step / 2 * k1)
            k3 = slope(state + step / 2 * k2)
            k4 = slope(state + step * k3)
            state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            trace[index + 1] = state[:, OUT]
    if not np.all(np.isfinite(trace)):
        raise ArithmeticError("the pulse integration diverged; shorten the step")
    return times, trace


def peak(times, trace):
    """Peak height and time of each lane, refined by a parabola through the three samples around an inner maximum."""
    best = np.argmax(trace, axis=0)
    index = np.clip(best, 1, len(times) - 2)
    before, at, after = (np.take_along_axis(trace, (index + shift)[None], axis=0)[0] for shift in (-1, 0, 1))
    curvature = before - 2 * at + after
    inner = (best == index) & (curvature < 0)
    offset = np.where(inner, 0.5 * (before - after) / np.where(inner, curvature, -1), 0.0)
    edge = np.take_along_axis(trace, best[None], axis=0)[0]
    height = np.where(inner, at - 0.25 * (before - after) * offset, edge)
    return height, np.where(inner, times[index] + offset * (times[1] - times[0]), times[best])


def settle(times, trace, share, start, stop):
    """Largest distance from baseline between start and stop as a share of the peak, and the last time outside share."""
    height, _ = peak(times, trace)
    window = (times >= start) & (times <= stop)
    deviation = np.max(np.abs(trace[window]), axis=0) / height
    outside = np.abs(trace) > share * height
    last = np.array([times[np.nonzero(column)[0][-1]] if column.any() else 0.0
                     for column in outside.reshape(len(times), -1).T]).reshape(np.shape(height))
    return deviation, last
