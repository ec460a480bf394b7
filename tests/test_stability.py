"""Loop gain and phase margin"""

import numpy as np
import pytest

from elmas.stability import StabilityError, loop_gain, phase_margin

FREQUENCY = np.logspace(1, 9, 801)


def two_pole(dc_gain, first_pole, second_pole):
    s = 1j * FREQUENCY
    return dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


def expected_margin(dc_gain, first_pole, second_pole):
    # Solve |T| = 1 on the dense grid and read the exact phase there
    gain = two_pole(dc_gain, first_pole, second_pole)
    fine = np.logspace(1, 9, 200001)
    s = 1j * fine
    exact = dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))
    crossing = fine[np.argmin(np.abs(np.abs(exact) - 1))]
    return 180 + np.degrees(np.angle(dc_gain / ((1 + 1j * crossing / first_pole) * (1 + 1j * crossing / second_pole)))), crossing


@pytest.mark.parametrize("second_pole", [1e6, 3e6, 1e7])
def test_two_pole_margin(second_pole):
    print("two-pole loop, second pole at %.0e Hz" % second_pole)
    margin, crossing = phase_margin(FREQUENCY, two_pole(1e4, 100, second_pole))
    want_margin, want_crossing = expected_margin(1e4, 100, second_pole)
    assert margin == pytest.approx(want_margin, abs=0.5)
    assert crossing == pytest.approx(want_crossing, rel=0.02)


def test_margin_orders():
    # A closer second pole must give less margin, in either order of evaluation
    wide = phase_margin(FREQUENCY, two_pole(1e4, 100, 1e7))[0]
    close = phase_margin(FREQUENCY, two_pole(1e4, 100, 1e6))[0]
    assert close < wide
    assert phase_margin(FREQUENCY, two_pole(1e4, 100, 1e6))[0] == close


def test_single_pole_gives_ninety_degrees():
    margin, crossing = phase_margin(FREQUENCY, 1e3 / (1 + 1j * FREQUENCY / 1e3))
    assert margin == pytest.approx(90, abs=0.2)
    assert crossing == pytest.approx(1e6, rel=0.01)


def test_middlebrook_recovers_the_loop():
    # A driver of gm and output resistance ro loads a network of rl and cl
    gm, ro, rl, cl = 1e-3, 10e3, 20e3, 1e-12
    s = 2j * np.pi * FREQUENCY
    load = 1 / (1 / rl + s * cl)
    # Voltage injection: the driver node also carries the load current through ro
    tv = gm * ro + ro / load
    # Current injection: the current splits as the conductances, and the driver's gm returns
    # the load voltage as current into the driver side
    ti = (1 / ro + gm) * load
    want = gm * (ro * load / (ro + load))
    assert np.allclose(loop_gain(tv, ti), want)


def test_positive_feedback_fails():
    # A loop of -10 at low frequency is positive feedback, never a margin of +10
    with pytest.raises(StabilityError, match="positive feedback"):
        phase_margin(FREQUENCY, -two_pole(10, 1e3, 1e8))


@pytest.mark.parametrize("gain", [
    np.full(FREQUENCY.shape, 0.5, dtype=complex),
    np.full(FREQUENCY.shape, 50.0, dtype=complex),
])
def test_no_crossing_fails(gain):
    with pytest.raises(StabilityError):
        phase_margin(FREQUENCY, gain)


def test_garbled_input_fails():
    gain = two_pole(1e4, 100, 1e6)
    gain[10] = np.nan
    with pytest.raises(StabilityError):
        phase_margin(FREQUENCY, gain)
    with pytest.raises(StabilityError):
        phase_margin(FREQUENCY[::-1], two_pole(1e4, 100, 1e6))
    with pytest.raises(StabilityError):
        phase_margin(FREQUENCY[:10], gain)
