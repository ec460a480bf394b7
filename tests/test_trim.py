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
