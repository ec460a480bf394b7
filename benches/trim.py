"""Trim and threshold bench."""

import os
import sys
import time
from pathlib import Path

from benches.model_blocks import BlockError, environment
from elmas import threshold, trim
from elmas.ngspice import Session, SimulationError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("elmas_switch", "elmas_gate_driver", "elmas_sense_amp", "elmas_reference",
         "elmas_comparator", "elmas_bias")
SAVED = ("trip_raw", "vsense", "iref", "iload", "watch")
SUPPLY_CURRENT = "v.xsupply.vmeter#branch"

# Sequencer frame
CLOCK = 100e-9
FRAME = 64 * CLOCK
EDGE = 1e-9
FIRST_FRAME = 2.7e-6
# Step caps and tolerance of this bench
# reltol of 1e-3 takes about a quarter off the CPU time of 1e-4 and moves a threshold by at most
# 0.003 mA. The trim reading has no comparator edge and runs with a 20 ns cap, which halves its
# time again. The search keeps 10 ns, because with 15 ns or 20 ns one sample in thirty to fifty
# stalled on the package node when the comparator switched.
READING_STEP = 20e-9
SEARCH_STEP = 10e-9
RELTOL = 1e-3

# Trim run at 27 C and 1.2 V, read at the end of the second amplifying phase
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
TRIM_STOP = 15.45e-6
READ_FROM = 9.1e-6
READ_WINDOW = (13.4e-6, 15.4e-6)

# Analog blocks' share of the quiescent current (quiescent bench, tt)
# The bench drives the phases itself, so its VIN current holds no logic current.
ANALOG_QUIESCENT = 37.3e-6

# Tester's meter on VSENSE and IREF during the reading, open afterwards
METER_OHMS = 10e6
OPEN_OHMS = 1e15

# Background core current of the second reading at tt, one frame after the first
BACKGROUND_CURRENT = 3e-3
BACKGROUND_CORNER = "tt"

# Threshold search
# The coarse crossing lands 0.7 mA to 1.3 mA high (comparator delay and the held phase at
# 1 mA/us), and at 0.1 mA/us the fine crossing reads at most 0.09 mA high for the same reasons.
# A fine ramp must start more than one frame's rise (0.64 mA) below the crossing, because a trip
# in its first frame may have been armed before it.
# The coarse ramp starts in the first amplifying phase. It only places the fine ramps, which
# begin after the second zeroing.
SETTLED = 6.0e-6
COARSE_RATE = 1e3
FINE_RATE = 100.0
COARSE_BELOW = 0.15
COARSE_ABOVE = 0.30
FINE_BELOW = 1.8e-3
FINE_ABOVE = 0.5e-3
FINE_WIDEN = 1.0e-3
# An estimate from the trimmed threshold and the tap ratio lands within 0.11 mA above the crossing
ESTIMATE_BELOW = 0.85e-3
FINE_ATTEMPTS = 3
RELEASE_SHARE = 0.85
RELEASE_TIME = 1.0e-6
FINE_SETTLE = 1.0e-6
EDGE_TAIL = 0.2e-6
UNTRIMMED_CODE = 8

# Longest run the search may plan, which bounds a sample's CPU time
RUN_LIMIT = 600e-6


class BenchError(RuntimeError):
    """The bench can't run or can't read its result."""


def coarse_length(code):
    """Time of the coarse ramp of a code, from well below to well above its nominal threshold."""
    return trim.threshold_ma(code) * 1e-3 * (COARSE_BELOW + COARSE_ABOVE) / COARSE_RATE


def fine_length(attempt, below):
    """Time of one fine attempt: release, settling and the ramp from `below` under the estimate."""
    span = below + attempt * FINE_WIDEN
    return RELEASE_TIME + FINE_SETTLE + (span + FINE_ABOVE) / FINE_RATE


def search_length(estimated_codes=1, limit=RUN_LIMIT):
    """Run length that the longest search needs, every fine attempt included.

    The search takes the trimmed code from a coarse and a fine ramp, then each of
    estimated_codes more codes from a fine ramp alone. Fails before any simulation if that is
    longer than limit.
    """
    coarse = max(coarse_length(code) for code in trim.CODES) + EDGE_TAIL
    fine = sum(fine_length(attempt, FINE_BELOW) + EDGE_TAIL for attempt in range(FINE_ATTEMPTS))
    estimate = estimated_codes * sum(fine_length(attempt, ESTIMATE_BELOW) + EDGE_TAIL
                                     for attempt in range(FINE_ATTEMPTS))
    length = SETTLED + coarse + fine + estimate
    if length > limit:
        raise BenchError("the threshold search needs %.1f us (coarse %.1f us, fine %.1f us, "
                         "%d more codes %.1f us), more than the %.1f us a run may take; shorten "
                         "the ramps or take fewer fine attempts"
                         % (length * 1e6, coarse * 1e6, fine * 1e6, estimated_codes,
                            estimate * 1e6, limit * 1e6))
    return length


def check_fits(end, run_end, what):
    """Fail before a ramp that would end after the run and its phase sources."""
    if end > run_end:
        raise BenchError("%s would end at %.2f us, after the run's end at %.2f us"
                         % (what, end * 1e6, run_end * 1e6))


def phase_sources(run_end):
    """PWL controls for PHI_AZ and PHI_AMP, zeroing first, then the sequencer's frames."""
    zeroing = [(0, 1), (FIRST_FRAME + 5 * CLOCK, 1), (FIRST_FRAME + 5 * CLOCK + EDGE, 0)]
    amplifying = [(0, 0), (FIRST_FRAME + 6 * CLOCK, 0), (FIRST_FRAME + 6 * CLOCK + EDGE, 1)]
    start = FIRST_FRAME + FRAME
    while start < run_end:
        amplifying += [(start, 1), (start + EDGE, 0),
                       (start + 6 * CLOCK, 0), (start + 6 * CLOCK + EDGE, 1)]
        zeroing += [(start + CLOCK, 0), (start + CLOCK + EDGE, 1),
                    (start + 5 * CLOCK, 1), (start + 5 * CLOCK + EDGE, 0)]
        start += FRAME
    text = lambda points: " ".join("%.3fn %g" % (t * 1e9, v) for t, v in points)
    return text(zeroing), text(amplifying)


def code_bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def cells_text(path):
    text = Path(path).read_text()
    defined = {line.split()[1].lower() for line in text.splitlines()
               if line.lower().startswith(".subckt") and len(line.split()) > 1}
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise BenchError("the bench netlist lacks %s; list every block of elmas_core in the "
                         "bench's cell key" % ", ".join(missing))
    return text


def deck(header, cells, run_end):
    zeroing, amplifying = phase_sources(run_end)
    return "\n".join([
        "* ELMAS trim bench",
        header,
        cells,
        ".include %s" % (ROOT / "spice" / "elmas_core.spice"),
        ".include %s" % (ROOT / "benches" / "lib" / "core_load.spice"),
        ".include %s" % (ROOT / "benches" / "lib" / "supply.spice"),
        ".include %s" % (ROOT / "benches" / "lib" / "bench_supply.spice"),
        "",
        "* supply with its package, ramped up from zero at the start of each run, and the",
        "* reference current",
        "xsupply VIN 0 bench_supply",
        "iref 0 IREF 10u",
        "",
        "* tester's meters",
        "rmetersense VSENSE 0 %g" % METER_OHMS,
        "rmeteriref IREF 0 %g" % METER_OHMS,
        "",
        "* load that follows ILOAD, a level and a ramp from START, and the core's own current",
        "* from BACKGROUND_START on",
        "vbase BASE 0 40m",
        "vrate RATE 0 0",
        "vstart START 0 0",
        "bload ILOAD 0 v = v(BASE) + v(RATE) * max(0, time - v(START))",
        "xload VCORE 0 ILOAD core_load",
        "vbackground BACKGROUND 0 0",
        "vbackgroundstart BACKGROUND_START 0 1",
        "bbackground VCORE 0 i = v(BACKGROUND) * u(time - v(BACKGROUND_START))"
        " * tanh(v(VCORE) / 0.1)",
        "",
        "* switch on, code and phases from the bench",
        "vone ONE 0 1",
        "vzero ZERO 0 0",
        "xswon SW_ON VIN 0 ONE bench_logic",
        "xswfull SW_FULL VIN 0 ONE bench_logic",
        "xramphi RAMP_HI VIN 0 ZERO bench_logic",
        "vcode3 C3 0 1",
        "vcode2 C2 0 1",
        "vcode1 C1 0 1",
        "vcode0 C0 0 1",
        "xcode3 CODE3 VIN 0 C3 bench_logic",
        "xcode2 CODE2 VIN 0 C2 bench_logic",
        "xcode1 CODE1 VIN 0 C1 bench_logic",
        "xcode0 CODE0 VIN 0 C0 bench_logic",
        "vaz AZ 0 pwl(%s)" % zeroing,
        "vamp AMP 0 pwl(%s)" % amplifying,
        "xphiaz PHI_AZ VIN 0 AZ bench_logic",
        "xphiamp PHI_AMP VIN 0 AMP bench_logic",
        "",
        "xcore VIN 0 VCORE IREF VSENSE SW_ON SW_FULL RAMP_HI PHI_AZ PHI_AMP",
        "+ CODE3 CODE2 CODE1 CODE0 TRIP_RAW elmas_core",
        "",
        "* synchroniser input, and a watch that halts the run on a trip or at the limit",
        "ctrip TRIP_RAW 0 5f",
        "varm ARM 0 1",
        "vhalt HALT 0 1",
        "bwatch WATCH 0 v = v(TRIP_RAW) * u(time - v(ARM)) + 2 * u(time - v(HALT))",
        ".end",
    ])


class Bench:
    def __init__(self, session, vdd, run_end):
        self.session = session
        self.vdd = vdd
        self.run_end = run_end
        self.session.command("option reltol=%g" % RELTOL)
        self.session.command("stop when v(watch) > %g" % (vdd / 2))

    def set_code(self, code):
        for name, bit in zip(("vcode3", "vcode2", "vcode1", "vcode0"), code_bits(code)):
            self.session.command("alter %s dc=%d" % (name, bit))

    def set_load(self, base, rate=0.0, start=0.0):
        self.session.command("alter vbase dc=%.9g" % base)
        self.session.command("alter vrate dc=%.9g" % rate)
        self.session.command("alter vstart dc=%.9g" % start)

    def waveforms(self):
        wave = {name: self.session.vector(name) for name in ("time",) + SAVED}
        wave["isupply"] = self.session.vector(SUPPLY_CURRENT)
        return wave

    def set_meters(self, ohms):
        for name in ("rmetersense", "rmeteriref"):
            self.session.command("alter %s = %g" % (name, ohms))

    def trim_readings(self, background=False):
        """Readings at the trim condition, and one frame later with background core current."""
        self.session.command("option temp=%g" % TRIM_TEMP)
        self.session.command("alter v.xsupply.vlevel dc=%g" % TRIM_VDD)
        self.set_code(trim.TRIM_CODE)
        self.set_load(trim.TRIM_CURRENT)
        self.set_meters(METER_OHMS)
        windows = [READ_WINDOW]
        if background:
            self.session.command("alter vbackground dc=%g" % BACKGROUND_CURRENT)
            self.session.command("alter vbackgroundstart dc=%g" % READ_WINDOW[1])
            windows.append(tuple(edge + FRAME for edge in READ_WINDOW))

        # Start from zero, because the operating point fails for some mismatch samples at ff_cold
        stop = TRIM_STOP + (len(windows) - 1) * FRAME
        self.session.run("tran %g %g 0 %g uic" % (READING_STEP, stop, READING_STEP))
        wave = self.waveforms()
        self.set_meters(OPEN_OHMS)
        self.session.command("alter vbackground dc=0")

        # Each reading counts a trip from its own frame up to its window's end
        readings = []
        for index, window in enumerate(windows):
            upto = wave["time"] <= window[1]
            readings.append({
                "v_sense": threshold.window_average(wave["time"], wave["vsense"], *window),
                "v_iref": threshold.window_average(wave["time"], wave["iref"], *window),
                "vin_current": threshold.window_average(wave["time"], wave["isupply"], *window),
                "tripped": threshold.exceeds(wave["time"][upto], wave["trip_raw"][upto],
                                             TRIM_VDD / 2, READ_FROM + index * FRAME),
            })
        return readings

    def advance(self, arm, limit, first=False):
        """Run or resume until TRIP_RAW rises after arm, or until limit."""
        self.session.command("alter varm dc=%.9g" % arm)
        self.session.command("alter vhalt dc=%.9g" % limit)
        if first:
            self.session.run("tran %g %g 0 %g uic" % (SEARCH_STEP, self.run_end, SEARCH_STEP))
        else:
            self.session.run("resume")
        wave = self.waveforms()

        # Run on briefly after a trip so that the whole edge is stored
        if wave["time"][-1] < limit:
            self.session.command("alter varm dc=1")
            self.session.command("alter vhalt dc=%.9g" % (wave["time"][-1] + EDGE_TAIL))
            self.session.run("resume")
            wave = self.waveforms()
        return wave

    def crossing(self, wave, arm):
        return threshold.threshold_at_crossing(wave["time"], wave["trip_raw"], wave["iload"],
                                               self.vdd / 2, arm)

    def coarse(self, code):
        """Coarse ramp from well below the nominal threshold of a code, from the start of a run."""
        nominal = trim.threshold_ma(code) * 1e-3
        low = nominal * (1 - COARSE_BELOW)
        high = nominal * (1 + COARSE_ABOVE)
        self.set_code(code)
        end = SETTLED + (high - low) / COARSE_RATE
        check_fits(end + EDGE_TAIL, self.run_end, "code %d, coarse ramp" % code)
        self.set_load(low, COARSE_RATE, SETTLED)
        wave = self.advance(SETTLED, end, first=True)
        try:
            coarse, when = self.crossing(wave, SETTLED)
        except threshold.ThresholdError as error:
            raise BenchError("code %d, coarse ramp %.1f mA to %.1f mA: %s"
                             % (code, low * 1e3, high * 1e3, error)) from None
        print("code %d: coarse crossing at %.3f mA, %.2f us" % (code, coarse * 1e3, when * 1e6))
        return coarse, wave["time"][-1]

    def fine(self, code, now, estimate, below):
        """Fine ramp from below an estimate of the crossing; returns the threshold and the end time."""
        self.set_code(code)
        for attempt in range(FINE_ATTEMPTS):
            span = below + attempt * FINE_WIDEN

            check_fits(now + fine_length(attempt, below) + EDGE_TAIL, self.run_end,
                       "code %d, fine attempt %d from %.3f mA"
                       % (code, attempt + 1, (estimate - span) * 1e3))

            # Release the comparator below its falling trip point
            self.set_load(estimate * RELEASE_SHARE)
            now = self.advance(1.0, now + RELEASE_TIME)["time"][-1]

            # Ramp from below the estimate
            start = now + FINE_SETTLE
            base = estimate - span
            self.set_load(base, FINE_RATE, start)
            wave = self.advance(start, start + (span + FINE_ABOVE) / FINE_RATE)
            now = wave["time"][-1]
            try:
                fine, when = self.crossing(wave, start)
            except threshold.ThresholdError as error:
                if wave["trip_raw"][-1] < self.vdd / 2:
                    raise BenchError("code %d, fine ramp from %.3f mA: %s"
                                     % (code, base * 1e3, error)) from None
                print("code %d: TRIP_RAW high before the fine ramp from %.3f mA" % (code, base * 1e3))
                continue

            # A trip within the first frame may have been armed before the ramp
            if when - start >= FRAME:
                print("code %d: fine crossing at %.3f mA, %.2f us" % (code, fine * 1e3, when * 1e6))
                return fine, now
            print("code %d: fine ramp from %.3f mA tripped in its first frame" % (code, base * 1e3))
        raise BenchError("code %d: no fine ramp started below the threshold, the lowest from %.3f mA"
                         % (code, base * 1e3))

    def thresholds(self, temp, code, others):
        """Threshold of the trimmed code, then of each other code, in one run."""
        self.session.command("option temp=%g" % temp)
        self.session.command("alter v.xsupply.vlevel dc=%g" % self.vdd)
        coarse, now = self.coarse(code)
        trimmed, now = self.fine(code, now, coarse, FINE_BELOW)
        found = {code: trimmed}
        for other in others:
            if other in found:
                print("code %d is already measured" % other)
                continue

            # Every threshold scales with its tap, so the trimmed one places the ramp
            estimate = trimmed * trim.threshold_ma(other) / trim.threshold_ma(code)
            print("code %d: expected near %.3f mA" % (other, estimate * 1e3))
            found[other], now = self.fine(other, now, estimate, ESTIMATE_BELOW)
        return found


def trimmed_code(reading):
    """Code from one reading, with the switch current taken from the VIN current."""
    switch_amps = trim.switch_current(reading["vin_current"], quiescent=ANALOG_QUIESCENT)
    print("V(VSENSE) %.5f V, V(IREF) %.5f V, switch current %.4f mA, TRIP_RAW %s"
          % (reading["v_sense"], reading["v_iref"], switch_amps * 1e3,
             "rose" if reading["tripped"] else "stayed low"))
    exact = trim.ideal_code(reading["v_sense"], reading["v_iref"], switch_amps=switch_amps)
    code = trim.trim_code(reading["v_sense"], reading["v_iref"], reading["tripped"],
                          switch_amps=switch_amps)
    return code, exact


def measure(session, text, env, run_end, background, trimmed_only):
    """Trim reading and threshold search of one sample; returns its figures as (name, text)."""
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    session.load(text)
    session.command("save %s %s" % (" ".join(SAVED), SUPPLY_CURRENT))
    bench = Bench(session, vdd, run_end)
    figures = []

    # Trim at 27 C and 1.2 V through 10 Mohm meters
    print("trim reading at %g C and %g V, code %d, %.0f mA forced, %.0f Mohm meters"
          % (TRIM_TEMP, TRIM_VDD, trim.TRIM_CODE, trim.TRIM_CURRENT * 1e3, METER_OHMS / 1e6))
    readings = bench.trim_readings(background)
    code, exact = trimmed_code(readings[0])
    figures.append(("trim_code", "%d" % code))

    # Same trim with the core's own current on top of the forced load
    if background:
        print("trim reading with %.0f mA of background core current"
              % (BACKGROUND_CURRENT * 1e3))
        background_code, background_exact = trimmed_code(readings[1])
        figures.append(("background_code", "%d" % background_code))
        figures.append(("background_shift_pct", "%.4f"
                        % (100 * (background_exact - exact) / (trim.TAP_BASE_UNITS + exact))))

    # Threshold at the corner, trimmed, at the default code and at the background trim's code
    print("threshold search at %g C and %g V" % (temp, vdd))
    others = [] if trimmed_only else [UNTRIMMED_CODE] + ([background_code] if background else [])
    found = bench.thresholds(temp, code, others)
    figures.append(("threshold_ma", "%.4f" % (found[code] * 1e3)))
    if trimmed_only:
        return figures
    figures.append(("untrimmed_ma", "%.4f" % (found[UNTRIMMED_CODE] * 1e3)))
    figures.append(("untrimmed_error_pct", "%.4f"
                    % threshold.untrimmed_error_pct(found[UNTRIMMED_CODE] * 1e3)))
    if background:
        figures.append(("threshold_background_ma", "%.4f" % (found[background_code] * 1e3)))
    return figures


def main(argv):
    cpu = time.process_time()
    env = environment()

    # The model bench needs only the trimmed code's threshold
    trimmed_only = argv[1:] == ["--trimmed-only"]
    if argv[1:] and not trimmed_only:
        raise BenchError("unknown arguments %s; the only option is --trimmed-only" % argv[1:])
    background = env["SIGNOFF_CORNER"] == BACKGROUND_CORNER and not trimmed_only
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    cells = cells_text(env["SIGNOFF_NETLIST"])

    # Size the run from the longest search before anything is simulated
    run_end = search_length(estimated_codes=0 if trimmed_only else 2 if background else 1)
    print("threshold search planned within %.1f us" % (run_end * 1e6))

    # Load the kit's compact models, then measure
    session = Session(os.path.join(env["SIGNOFF_DIR"], "ngspice.log"))
    session.load_osdi(os.environ.get("PDK_ROOT", "/opt/pdk"))
    figures = measure(session, deck(header, cells, run_end), env, run_end, background,
                      trimmed_only)
    for name, value in figures:
        print("%s = %s" % (name, value))
    print("bench used %.1f s of CPU" % (time.process_time() - cpu))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, BlockError, SimulationError, trim.TrimError,
            threshold.ThresholdError) as error:
        print("trim bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
