"""One-point trim of the ELMAS trip threshold."""

import math

# Ladder of 43 equal rppd units from IREF to VSS; code k taps (28 + k) units
LADDER_UNITS = 43
TAP_BASE_UNITS = 28
CODES = range(16)

# Sense resistor of 9 units and the 1000:1 replica set the threshold
SENSE_UNITS = 9
REPLICA_RATIO = 1000
REFERENCE_CURRENT = 10e-6

# Trim condition
TRIM_CURRENT = 40e-3
TRIM_CODE = 15

# Rising trip point of the comparator above REF at 27 C and 1.2 V, as a share of REF
# (4.0 mV at 0.25 V on the comparator bench at tt, schematic)
RISING_HYSTERESIS = 0.016

# Wide limits that only catch an open or shorted pin
IREF_PIN_RANGE = (0.1, 0.6)
VSENSE_PIN_RANGE = (0.05, 0.8)

# Guard's quiescent current, taken off the VIN current to give the switch current
# (31.7 uA on the quiescent bench at tt, schematic)
GUARD_QUIESCENT = 32e-6

# Switch currents that a forced load near the trim current can give; anything else is a
# misread supply current
SWITCH_CURRENT_RANGE = (30e-3, 50e-3)


class TrimError(ValueError):
    """The measurement can't give a valid code."""


def threshold_ma(code):
    """Nominal trip current of a code, in mA."""
    _check_code(code)
    units = TAP_BASE_UNITS + code
    return REPLICA_RATIO * REFERENCE_CURRENT * units / SENSE_UNITS * 1e3


def _check_code(code):
    if code not in CODES:
        raise TrimError("code %r is not one of 0 to 15" % (code,))


def _voltage(name, value, limits):
    try:
        volts = float(value)
    except (TypeError, ValueError):
        raise TrimError("%s reading %r is not a number" % (name, value)) from None
    if not math.isfinite(volts):
        raise TrimError("%s reading is %r" % (name, volts))
    low, high = limits
    if not low <= volts <= high:
        raise TrimError("%s reads %.4f V, outside %.2f V to %.2f V: check the pin for an open or short"
                        % (name, volts, low, high))
    return volts


def switch_current(vin_current, quiescent=GUARD_QUIESCENT):
    """Switch current from the VIN current of a forced-current reading.

    The guard's quiescent current comes off first, and the replica's share of what is left
    (one part in 1001) flows in the sense resistor, not in the switch.
    """
    try:
        amps = float(vin_current)
    except (TypeError, ValueError):
        raise TrimError("VIN current reading %r is not a number" % (vin_current,)) from None
    if not math.isfinite(amps):
        raise TrimError("VIN current reading is %r" % amps)
    return (amps - quiescent) / (1 + 1 / REPLICA_RATIO)


def _switch_current(amps):
    try:
        amps = float(amps)
    except (TypeError, ValueError):
        raise TrimError("switch current %r is not a number" % (amps,)) from None
    low, high = SWITCH_CURRENT_RANGE
    if not (math.isfinite(amps) and low <= amps <= high):
        raise TrimError("switch current %.4g mA is outside %.0f mA to %.0f mA: check the forced "
                        "load and the supply current reading" % (amps * 1e3, low * 1e3, high * 1e3))
    return amps


def ideal_code(v_sense, v_iref, hysteresis=RISING_HYSTERESIS, switch_amps=TRIM_CURRENT):
    """Code, not yet rounded, that puts the rising trip point at the trim current.

    The wanted tap voltage is V(VSENSE) less the rising hysteresis, scaled from the measured
    switch current to the trim current, and the ladder top V(IREF) gives it in units, so no
    absolute resistance enters.
    """
    v_sense = _voltage("V(VSENSE)", v_sense, VSENSE_PIN_RANGE)
    v_iref = _voltage("V(IREF)", v_iref, IREF_PIN_RANGE)
    scale = TRIM_CURRENT / _switch_current(switch_amps)
    wanted_units = LADDER_UNITS * v_sense * scale / (v_iref * (1 + hysteresis))
    return wanted_units - TAP_BASE_UNITS


def trim_code(v_sense, v_iref, tripped, hysteresis=RISING_HYSTERESIS, switch_amps=TRIM_CURRENT):
    """Code from one forced-current reading at code 15.

    switch_amps is the switch current during the reading (see switch_current). Fails if TRIP
    rose during the reading, if a pin or current reading is implausible, or if the code falls
    outside 0 to 15, which is the same as a corrected ratio V(VSENSE) / V(IREF) outside the
    range the ladder can match.
    """
    if tripped is None or tripped not in (True, False, 0, 1):
        raise TrimError("TRIP reading %r is not a flag" % (tripped,))
    if tripped:
        raise TrimError("TRIP rose at %.0f mA with code %d: the untrimmed threshold is more than "
                        "%.0f%% low" % (TRIM_CURRENT * 1e3, TRIM_CODE,
                                        100 * (1 - TRIM_CURRENT * 1e3 / threshold_ma(TRIM_CODE))))
    exact = ideal_code(v_sense, v_iref, hysteresis, switch_amps)
    code = int(math.floor(exact + 0.5))
    if code not in CODES:
        low = (TAP_BASE_UNITS - 0.5) * (1 + hysteresis) / LADDER_UNITS
        high = (TAP_BASE_UNITS + 15.5) * (1 + hysteresis) / LADDER_UNITS
        raise TrimError("V(VSENSE) / V(IREF) scaled to %.0f mA = %.4f asks for code %.2f; the "
                        "ladder covers "
                        "%.4f to %.4f (codes 0 to 15)"
                        % (TRIM_CURRENT * 1e3,
                           float(v_sense) * TRIM_CURRENT / float(switch_amps) / float(v_iref),
                           exact, low, high))
    return code
