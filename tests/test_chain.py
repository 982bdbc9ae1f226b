import math

import numpy as np
import pytest
from scipy import integrate, signal

from rinprim.channel import chain

CF, CPZ, CFS = 4e-15, 48e-15, 4e-15


def network(gm1=1e-3, gm2=1e-3, **changes):
    """A chain with fast amplifiers, so the preamplifier is an ideal integrator and OUT follows the charge on Cfs."""
    values = dict(ci1=20e-15, co1=5e-15, cf=CF, rf=1e15, gm1=gm1, go1=1e-9, cpz=CPZ, copies=12, ci2=2e-15,
                  co2=20e-15, cfs=CFS, gm2=gm2, go2=1e-9)
    values.update(changes)
    return chain.Network(**values)


# PEAK FACTOR
def test_equal_constants_peak_at_two_over_e_squared():
    factor, time = chain.peak_factor(100e-9, 100e-9, 100e-9)
    assert factor == pytest.approx(2 / math.e ** 2, rel=1e-6)
    assert factor == pytest.approx(0.2707, abs=5e-5)
    assert time == pytest.approx(200e-9, rel=1e-4)


@pytest.mark.parametrize("tau_cr, tau1, tau2", [(200e-9, 60e-9, 100e-9), (60e-9, 200e-9, 100e-9),
                                                (170e-9, 40e-9, 40.5e-9), (50e-9, 300e-9, 80e-9)])
def test_unequal_constants_match_a_numerical_step(tau_cr, tau1, tau2):
    numerator = [tau_cr, 0]
    denominator = np.polymul(np.polymul([tau_cr, 1], [tau1, 1]), [tau2, 1])
    times = np.linspace(0, 12 * max(tau_cr, tau1, tau2), 100001)
    _, response = signal.step((numerator, denominator), T=times)
    factor, time = chain.peak_factor(tau_cr, tau1, tau2)
    assert factor == pytest.approx(response.max(), rel=1e-5)
    assert time == pytest.approx(times[np.argmax(response)], rel=1e-3)


def test_peak_factor_refuses_a_zero_constant():
    with pytest.raises(ValueError, match="tau1"):
        chain.peak_factor(100e-9, 0, 100e-9)


def test_response_refuses_an_uneven_grid():
    with pytest.raises(ValueError, match="uniform grid"):
        chain.grid_response(*chain.cr_rc2(1e-7, 1e-7, 1e-7), [0, 1e-9, 3e-9])


# LINEAR NETWORK
def test_linear_peak_is_the_charge_on_cfs():
    """Ideal amplifiers and a long CR: 1 C into IN leaves Cpz/(Cf Cfs) volts on OUT."""
    peak, _ = chain.linear_peak(network(), CFS / 1e-3, 1e-7)
    assert peak == pytest.approx(CPZ / (CF * CFS), rel=0.01)


def test_linear_decay_is_the_cr_constant():
    times = np.linspace(0, 1e-6, 1001)
    response = chain.linear_response(network(), CFS / 170e-9, times)
    assert response[500] / response[200] == pytest.approx(math.exp(-0.3e-6 / 170e-9), rel=0.005)


def test_time_constants_hold_the_cr_constant():
    constants = [1 / abs(pole.real) for pole in chain.time_constants(network(), CFS / 170e-9)]
    assert any(abs(value - 170e-9) < 1e-9 for value in constants)


# NOISE
def test_parallel_noise_by_hand():
    """Ideal amplifiers: W = tau/(1 + s tau), the integral of |W|^2 is tau/4, and the peak is 1."""
    tau, density = 100e-9, 2 * chain.Q * 10e-12
    chain_network = network(gm1=1e-2, gm2=1e-2)
    frequency = np.logspace(-1, 11, 20000)
    peak, _ = chain.linear_peak(chain_network, CFS / tau, 1e-7)
    got = chain.network_enc(chain_network, CFS / tau, frequency, [(chain.IN, None, np.full_like(frequency, density))],
                            peak)
    assert got == pytest.approx(math.sqrt(density * tau / 4) / chain.Q, rel=0.01)


def test_series_noise_by_hand():
    """A slow preamplifier (tau1) and an ideal shaper: the drain noise of the input device acts as a voltage
    noise Sid/gm1^2 on the input capacitance, and the integral of (2 pi f)^2 |W|^2 with
    W = tau/((1 + s tau)(1 + s tau1)) is tau / (4 tau1 (tau + tau1))."""
    tau, density, gm1 = 100e-9, 1e-25, 1e-5
    chain_network = network(gm1=gm1, gm2=1e-2, co1=30e-15)
    constants = sorted(1 / abs(pole.real) for pole in chain.time_constants(chain_network, CFS / tau))
    tau1 = [value for value in constants if 1e-9 < value < 90e-9][0]
    frequency = np.logspace(0, 11, 20000)
    peak, _ = chain.linear_peak(chain_network, CFS / tau, 1e-6)
    got = chain.network_enc(chain_network, CFS / tau, frequency,
                            [(chain.PRE, None, np.full_like(frequency, density))], peak)

    times = np.linspace(0, 2e-6, 200001)
    shape = tau / (tau - tau1) * (np.exp(-times / tau) - np.exp(-times / tau1))
    total = 20e-15 + CF
    hand = math.sqrt(density / gm1 ** 2 * total ** 2 * tau / (4 * tau1 * (tau + tau1))) / shape.max() / chain.Q
    assert got == pytest.approx(hand, rel=0.1)


# LARGE SIGNAL
def lanes(chain_network, count):
    return chain.Network(**{key: np.full(count, value) for key, value in vars(chain_network).items()})


def test_small_pulse_matches_the_linear_network():
    """A second calculation: RK4 of the four nodes against the exact propagator at 10 e-."""
    conductance = CFS / 150e-9
    chain_network = network(gm1=8e-6, gm2=5e-6, co1=5e-15)
    times, trace = chain.pulse(lanes(chain_network, 1), lambda out, node: conductance * (out - node), [10], 1.2e-6,
                               0.1e-9)
    linear = chain.linear_response(chain_network, conductance, times) * 10 * chain.Q
    assert np.max(np.abs(trace[:, 0] - linear)) < 0.002 * linear.max()


def test_weak_inversion_slew_time_by_hand():
    """With OUT on its source, MRfs carries Ib exp(v/(n Ut))(1 - exp(-v/Ut)), so the time from v0 down to v1 is
    the integral of Cfs dv over that current."""
    bias, slope, ut = 0.5e-9, 1.3, chain.thermal_voltage(27)

    def current(out, node=0.0):
        return bias * np.exp(out / (slope * ut)) * (1 - np.exp(-(out - node) / ut))

    times, trace = chain.pulse(lanes(network(cpz=12e-15), 1), current, [3000], 0.5e-6, 0.02e-9)
    height, when = chain.peak(times, trace)
    v0, v1 = 0.07, 0.02
    assert height[0] > v0
    after = times > when[0]
    start = times[after][np.argmax(trace[after, 0] < v0)]
    stop = times[after][np.argmax(trace[after, 0] < v1)]
    hand, _ = integrate.quad(lambda v: CFS / current(v), v1, v0)
    assert stop - start == pytest.approx(hand, rel=0.03)


def test_added_capacitance_matches_a_larger_cfs():
    """A second calculation of the rank-one update: a constant capacitance added by across is a larger Cfs."""
    conductance = CFS / 150e-9
    chain_network = network(gm1=8e-6, gm2=5e-6, co1=5e-15)

    def feedback(out, node):
        return conductance * (out - node)

    _, added = chain.pulse(lanes(chain_network, 2), feedback, [100, 1000], 1.2e-6, 0.5e-9,
                           lambda out, node: np.full(out.shape, 3e-15))
    _, larger = chain.pulse(lanes(network(gm1=8e-6, gm2=5e-6, co1=5e-15, cfs=CFS + 3e-15), 2), feedback,
                            [100, 1000], 1.2e-6, 0.5e-9)
    assert np.max(np.abs(added - larger)) < 1e-9 * np.max(np.abs(larger))
    _, plain = chain.pulse(lanes(chain_network, 2), feedback, [100, 1000], 1.2e-6, 0.5e-9)
    assert np.max(np.abs(plain - larger)) > 0.05 * np.max(np.abs(larger))


def test_divergent_pulse_fails():
    with pytest.raises(ArithmeticError, match="diverged"):
        chain.pulse(lanes(network(), 1), lambda out, node: 1e3 * (out - node), [1000], 20e-9, 1e-9)


# PEAK AND SETTLING OF TRACES
def test_peak_refines_between_samples():
    times = np.linspace(0, 10, 11)
    trace = (-(times - 4.3) ** 2)[:, None]
    height, when = chain.peak(times, trace)
    assert when[0] == pytest.approx(4.3, abs=1e-9)
    assert height[0] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_settle_reports_each_lane(order):
    times = np.linspace(0, 10e-6, 1001)
    slow, fast = np.exp(-times / 1e-6), np.exp(-times / 0.2e-6)
    trace = np.stack([(slow, fast)[order[0]], (slow, fast)[order[1]]], axis=1)
    deviation, last = chain.settle(times, trace, 0.02, 1.5e-6, 5e-6)
    expected = {0: (math.exp(-1.5), 1e-6 * math.log(50)), 1: (math.exp(-7.5), 0.2e-6 * math.log(50))}
    for lane, which in enumerate(order):
        assert deviation[lane] == pytest.approx(expected[which][0], rel=0.01)
        assert last[lane] == pytest.approx(expected[which][1], abs=0.011e-6)
