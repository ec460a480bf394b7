"""Injection ratios of the stability bench"""

import numpy as np
import pytest

from benches.stability import current_ratio, voltage_ratio
from elmas.stability import StabilityError, loop_gain, phase_margin

FREQUENCY = np.logspace(3, 9, 121)


def probe_readings(gm, ro, rl, cl):
    """Node voltages and probe current of a driver (gm from the load side, ro) into rl || cl."""
    s = 2j * np.pi * FREQUENCY
    load = 1 / (1 / rl + s * cl)
    total = 1 / ro + gm + 1 / load
    # Series source of 1 V from the load side to the driver side
    load_side = (1 / ro) / total
    drive_side = load_side - 1
    # Shunt source of 1 A into the driver side, carried to the load through the series source
    probe_current = -(1 / total) / load
    want = gm * (ro * load / (ro + load))
    return load_side, drive_side, probe_current, want


@pytest.mark.parametrize("ro, rl", [(10e3, 20e3), (200e3, 5e3)])
def test_ratios_recover_the_loop(ro, rl):
    print("driver ro %.0f ohm into rl %.0f ohm" % (ro, rl))
    load_side, drive_side, probe_current, want = probe_readings(1e-3, ro, rl, 1e-12)
    gain = loop_gain(voltage_ratio(load_side, drive_side), current_ratio(probe_current))
    assert np.allclose(gain, want, rtol=1e-9)


def test_swapped_probe_sign_is_caught():
    load_side, drive_side, probe_current, want = probe_readings(1e-3, 10e3, 20e3, 1e-12)
    gain = loop_gain(voltage_ratio(load_side, drive_side), current_ratio(-probe_current))
    assert not np.allclose(gain, want, rtol=0.1)


def test_margin_of_a_known_loop():
    # Gain 6.67 with one pole at 23.9 MHz crosses at 157.6 MHz with 81.4 degrees of lag
    load_side, drive_side, probe_current, _ = probe_readings(1e-3, 10e3, 20e3, 1e-12)
    gain = loop_gain(voltage_ratio(load_side, drive_side), current_ratio(probe_current))
    degrees, crossing = phase_margin(FREQUENCY, gain)
    assert degrees == pytest.approx(98.6, abs=0.5)
    assert crossing == pytest.approx(157.6e6, rel=0.02)


def test_missing_reading_fails():
    load_side, drive_side, probe_current, _ = probe_readings(1e-3, 10e3, 20e3, 1e-12)
    probe_current[5] = 0
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = loop_gain(voltage_ratio(load_side, drive_side), current_ratio(probe_current))
    with pytest.raises(StabilityError, match="non-finite"):
        phase_margin(FREQUENCY, gain)


def test_first_stage_gain_from_readings():
    from benches.stability import gain_from_steps
    print("output 60 mV for 60 uV, then the other way round")
    assert gain_from_steps(0.06, 60e-6) == pytest.approx(60.0)
    assert gain_from_steps(-0.06 + 0j, 60e-6) == pytest.approx(60.0)
    assert gain_from_steps(60e-6, 0.06) == pytest.approx(-60.0)
    assert gain_from_steps(0.03, 60e-6) == pytest.approx(60.0 - 6.0206, abs=1e-3)


def test_first_stage_gain_refuses_garbled_readings():
    from benches.stability import BenchError, gain_from_steps
    with pytest.raises(BenchError):
        gain_from_steps(0.06, 0.0)
    with pytest.raises(BenchError):
        gain_from_steps(float("nan"), 1e-6)
