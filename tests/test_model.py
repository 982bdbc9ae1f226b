import math

import numpy as np
import pytest
from scipy import signal

from rinprim.channel import chain, model
from rinprim.channel.model import reference

CHARGE = 1.602176634e-19
CF, CPZ, CFS = 3.75e-15, 45e-15, 4e-15

# Ideal preamplifier, shaper at the sizes of the channel
CHAIN = dict(cf=CF, cpz=CPZ, cfs=CFS, rf=1e15, rfs=150e-9 / CFS, copies=12, ci1=25e-15, co1=5e-15, gm1=1e-2,
             go1=1e-9, ci2=5e-15, co2=25e-15, gm2=5e-6, go2=5e-9)


@pytest.fixture(scope="module")
def typical():
    return reference(CHAIN)


def shaper_by_hand(values):
    """OUT per coulomb with an ideal preamplifier: Q Cpz/Cf flows into the shaper input, whose closed loop is
    (gm - G - s Cfs) / (a2 s^2 + a1 s + a0) with the input node holding Cpz."""
    ci, co, cfs, gm, go = values["ci2"] + values["cpz"], values["co2"], values["cfs"], values["gm2"], values["go2"]
    conductance = 1 / values["rfs"]
    a2 = ci * co + cfs * (ci + co)
    a1 = cfs * gm + conductance * (ci + co) + go * (ci + cfs)
    a0 = conductance * (gm + go)
    scale = values["cpz"] / values["cf"]
    times = np.linspace(0, 3e-6, 300001)
    _, response = signal.impulse(([-cfs * scale, (gm - conductance) * scale], [a2, a1, a0]), T=times)
    best = int(np.argmax(response))
    return response[best] * CHARGE * 1e6, times[best] * 1e9


# HAND CALCULATIONS
def test_shaper_matches_hand_calculation(typical):
    gain, peaking = shaper_by_hand(CHAIN)
    assert typical.gain == pytest.approx(gain, rel=0.02)
    assert typical.peaking == pytest.approx(peaking, rel=0.02)


def test_fast_shaper_gives_the_charge_gain_of_the_capacitors():
    """With both amplifiers fast and a long CR, OUT carries Q Cpz / (Cf Cfs)."""
    result = reference(dict(CHAIN, gm2=1e-2, rfs=10e-6 / CFS))
    assert result.gain == pytest.approx(CHARGE * CPZ / (CF * CFS) * 1e6, rel=0.02)


def test_agrees_with_the_network_of_the_sizing_script(typical):
    network = chain.Network(ci1=CHAIN["ci1"], co1=CHAIN["co1"], cf=CF, rf=CHAIN["rf"], gm1=CHAIN["gm1"],
                            go1=CHAIN["go1"], cpz=CPZ, copies=CHAIN["copies"], ci2=CHAIN["ci2"], co2=CHAIN["co2"],
                            cfs=CFS, gm2=CHAIN["gm2"], go2=CHAIN["go2"])
    peak, time = chain.linear_peak(network, 1 / CHAIN["rfs"], 2e-6)
    assert typical.gain == pytest.approx(peak * CHARGE * 1e6, rel=1e-4)
    assert typical.peaking == pytest.approx(time * 1e9, rel=1e-3)


# LINEARITY AND SENSE
def test_output_is_a_positive_pulse(typical):
    assert typical.gain > 0
    assert 10 < typical.peaking < 1000


def test_charge_only_scales_the_peak(typical):
    result = reference(CHAIN, electrons=1000)
    assert result.electrons == 1000
    assert result.gain == pytest.approx(typical.gain, rel=1e-6)


# POLE-ZERO NETWORK
def test_matched_network_cancels_the_feedback_pole(typical):
    assert reference(dict(CHAIN, rf=1e9)).gain == pytest.approx(typical.gain, rel=0.01)


def test_mismatch_changes_the_gain(typical):
    wide = reference(dict(CHAIN, rf=1e9, cpz=2 * CPZ))
    assert wide.gain > 1.3 * typical.gain
    fewer = reference(dict(CHAIN, rf=1e9, copies=6))
    assert fewer.gain < typical.gain


# PEAK SEARCH
def bumps(first, second):
    return lambda time: first * math.exp(-((time - 1) / 0.2) ** 2) + second * math.exp(-((time - 3) / 0.2) ** 2)


@pytest.mark.parametrize("first, second, when", [(1.0, 2.0, 3.0), (2.0, 1.0, 1.0)])
def test_peak_takes_the_greater_bump(first, second, when):
    time, value = model.peak(bumps(first, second), 10.0)
    assert time == pytest.approx(when, abs=1e-6)
    assert value == pytest.approx(max(first, second), rel=1e-9)


@pytest.mark.parametrize("function", [lambda time: -time, lambda time: 0.0, lambda time: time,
                                      lambda time: math.nan, lambda time: math.inf])
def test_peak_without_a_finite_inner_maximum_fails(function):
    with pytest.raises(ArithmeticError):
        model.peak(function, 1.0)


@pytest.mark.parametrize("numerator, denominator", [([1.0, 0.0], [1.0, 1.0]), ([1.0], [1.0, -1.0])])
def test_improper_or_unstable_chain_fails(numerator, denominator):
    with pytest.raises(ArithmeticError):
        model.waveform(np.array(numerator), np.array(denominator))


# BAD INPUTS
@pytest.mark.parametrize("key", model.KEYS)
def test_missing_key_fails(key):
    constants = {name: value for name, value in CHAIN.items() if name != key}
    with pytest.raises(ValueError, match=key):
        reference(constants)


@pytest.mark.parametrize("key", model.POSITIVE)
@pytest.mark.parametrize("value", [0, -1e-15, math.nan, math.inf, "1e-15", None])
def test_bad_value_fails(key, value):
    with pytest.raises(ValueError, match=key):
        reference(dict(CHAIN, **{key: value}))


@pytest.mark.parametrize("copies", [2.5, 12.0, True, 0])
def test_copies_must_be_a_positive_integer(copies):
    with pytest.raises(ValueError, match="copies"):
        reference(dict(CHAIN, copies=copies))


@pytest.mark.parametrize("electrons", [0, -100, math.nan, "100"])
def test_bad_charge_fails(electrons):
    with pytest.raises(ValueError, match="electrons"):
        reference(CHAIN, electrons=electrons)
