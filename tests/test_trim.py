"""Trim procedure"""

import math

import pytest

from elmas import trim

UNIT_OHM = 714.3


def reading(code, sense_scale=1.0, sheet_scale=1.0, hysteresis=trim.RISING_HYSTERESIS):
    """V(VSENSE) and V(IREF) of a chip whose rising trip point at 40 mA needs `code`."""
    v_iref = trim.REFERENCE_CURRENT * trim.LADDER_UNITS * UNIT_OHM * sheet_scale
    tap = v_iref * (trim.TAP_BASE_UNITS + code) / trim.LADDER_UNITS
    return tap * (1 + hysteresis) * sense_scale, v_iref


def test_nominal_chip_gets_code_8():
    print("checking the nominal chip")
    assert trim.trim_code(*reading(8), tripped=False) == 8
    assert trim.threshold_ma(8) == pytest.approx(40.0)


def test_one_step_each_way():
    # A replica that reads one step high must raise the tap, one that reads low must lower it
    step = 1 / (trim.TAP_BASE_UNITS + 8)
    v_sense, v_iref = reading(8)
    assert trim.trim_code(v_sense * (1 + step), v_iref, False) == 9
    assert trim.trim_code(v_sense * (1 - step), v_iref, False) == 7


def test_factor_of_two_fails():
    v_sense, v_iref = reading(8)
    with pytest.raises(trim.TrimError, match="codes 0 to 15"):
        trim.trim_code(2 * v_sense, v_iref, False)
    with pytest.raises(trim.TrimError, match="codes 0 to 15"):
        trim.trim_code(v_sense / 2, v_iref, False)


@pytest.mark.parametrize("sheet_scale", [234 / 260, 286 / 260])
def test_sheet_resistance_cancels(sheet_scale):
    print("checking rppd at %.0f ohm/sq" % (260 * sheet_scale))
    for code in (0, 5, 8, 15):
        assert trim.trim_code(*reading(code, sheet_scale=sheet_scale), tripped=False) == code


def test_high_rppd_and_high_replica_still_trims():
    # rppd 10% high and a replica reading 12% high: V(VSENSE) sits above 0.3 V, code near 12
    v_sense, v_iref = reading(8, sense_scale=1.12, sheet_scale=1.10)
    assert v_sense > 0.3
    code = trim.trim_code(v_sense, v_iref, False)
    assert code == round(8 + (36 * 1.12 - 36))


def test_hysteresis_is_removed():
    v_sense, v_iref = reading(8, hysteresis=0.0)
    exact = trim.ideal_code(v_sense, v_iref)
    assert exact == pytest.approx(8 - 36 * trim.RISING_HYSTERESIS / (1 + trim.RISING_HYSTERESIS))


def test_trip_during_reading_fails():
    with pytest.raises(trim.TrimError, match="TRIP rose"):
        trim.trim_code(*reading(8), tripped=True)


@pytest.mark.parametrize("v_sense, v_iref", [
    (None, 0.307), (0.26, None), ("0.2x6", 0.307), (0.26, float("nan")),
    (0.26, 0.0), (0.26, 1.2), (0.0, 0.307), (1.1, 0.307),
])
def test_missing_or_garbled_reading_fails(v_sense, v_iref):
    with pytest.raises(trim.TrimError):
        trim.trim_code(v_sense, v_iref, False)


@pytest.mark.parametrize("flag", [None, "yes", 0.5])
def test_garbled_trip_flag_fails(flag):
    with pytest.raises(trim.TrimError):
        trim.trim_code(*reading(8), tripped=flag)


def test_threshold_table():
    assert trim.threshold_ma(0) == pytest.approx(31.11, abs=0.01)
    assert trim.threshold_ma(15) == pytest.approx(47.78, abs=0.01)
    with pytest.raises(trim.TrimError):
        trim.threshold_ma(16)
    assert all(math.isfinite(trim.threshold_ma(c)) for c in trim.CODES)


def test_switch_current_is_the_vin_current_less_quiescent_and_replica():
    vin_current = 40e-3 * (1 + 1 / trim.REPLICA_RATIO) + trim.GUARD_QUIESCENT
    assert trim.switch_current(vin_current) == pytest.approx(40e-3, rel=1e-9)
    doubled = 80e-3 + trim.GUARD_QUIESCENT / (1 + 1 / trim.REPLICA_RATIO)
    assert trim.switch_current(2 * vin_current) == pytest.approx(doubled, rel=1e-9)


@pytest.mark.parametrize("vin_current", [None, "4O mA", float("nan"), float("inf")])
def test_garbled_vin_current_fails(vin_current):
    with pytest.raises(trim.TrimError):
        trim.switch_current(vin_current)


@pytest.mark.parametrize("background_ma", [0.0, 3.0])
def test_background_core_current_is_corrected(background_ma):
    print("checking %.0f mA of background core current" % background_ma)

    # The tester forces 40 mA, the core adds its own current, and V(VSENSE) follows the sum
    switch_amps = 40e-3 + background_ma * 1e-3
    v_sense, v_iref = reading(8)
    v_sense *= switch_amps / 40e-3
    vin_current = switch_amps * (1 + 1 / trim.REPLICA_RATIO) + trim.GUARD_QUIESCENT
    measured = trim.switch_current(vin_current)
    assert trim.ideal_code(v_sense, v_iref, switch_amps=measured) == pytest.approx(
        trim.ideal_code(*reading(8)), abs=1e-6)
    assert trim.trim_code(v_sense, v_iref, False, switch_amps=measured) == 8


def test_uncorrected_background_trims_high():
    # 3 mA read as part of 40 mA puts the code near 8 + 36 x 7.5%, three steps high
    v_sense, v_iref = reading(8)
    assert trim.trim_code(v_sense * 43 / 40, v_iref, False) == 11


def test_correction_scales_down_not_up():
    # A ratio inverted in the arithmetic would move the code by twice the error
    v_sense, v_iref = reading(8)
    exact = trim.ideal_code(v_sense * 43 / 40, v_iref, switch_amps=43e-3)
    assert exact == pytest.approx(trim.ideal_code(v_sense, v_iref), abs=1e-6)
    assert trim.ideal_code(v_sense, v_iref, switch_amps=36e-3) > trim.ideal_code(v_sense, v_iref)


@pytest.mark.parametrize("switch_amps", [20e-3, 80e-3, 0.0, -40e-3, None, "40m", float("nan")])
def test_switch_current_off_by_a_factor_of_two_or_garbled_fails(switch_amps):
    with pytest.raises(trim.TrimError):
        trim.trim_code(*reading(8), tripped=False, switch_amps=switch_amps)
