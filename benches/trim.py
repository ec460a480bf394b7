"""Trim and threshold bench."""

import os
import sys
import time
from pathlib import Path

from elmas import threshold, trim
from elmas.ngspice import Session, SimulationError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("elmas_switch", "elmas_gate_driver", "elmas_sense_amp", "elmas_reference",
         "elmas_comparator", "elmas_bias")
SAVED = ("trip_raw", "vsense", "iref", "iload", "watch")

# Sequencer frame
CLOCK = 100e-9
FRAME = 64 * CLOCK
EDGE = 1e-9
FIRST_FRAME = 2.7e-6
LAST_FRAME_END = 250e-6
# A 20 ns step stalled one ss_hot sample at the comparator edge in the fine ramp
MAX_STEP = 10e-9

# Trim run at 27 C and 1.2 V, read at the end of the second amplifying phase
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
TRIM_STOP = 15.45e-6
READ_FROM = 9.1e-6
READ_WINDOW = (13.4e-6, 15.4e-6)

# Threshold search
SETTLED = 12.0e-6
COARSE_RATE = 1e3
FINE_RATE = 50.0
COARSE_BELOW = 0.25
COARSE_ABOVE = 0.30
FINE_BELOW = 2.0e-3
FINE_ABOVE = 0.5e-3
FINE_WIDEN = 1.0e-3
ESTIMATE_BELOW = 0.8e-3
FINE_ATTEMPTS = 3
RELEASE_SHARE = 0.85
RELEASE_TIME = 1.5e-6
FINE_SETTLE = 2.0e-6
EDGE_TAIL = 0.2e-6
UNTRIMMED_CODE = 8


class BenchError(RuntimeError):
    """The bench can't run or can't read its result."""


def phase_sources():
    """PWL controls for PHI_AZ and PHI_AMP, zeroing first, then the sequencer's frames."""
    zeroing = [(0, 1), (FIRST_FRAME + 5 * CLOCK, 1), (FIRST_FRAME + 5 * CLOCK + EDGE, 0)]
    amplifying = [(0, 0), (FIRST_FRAME + 6 * CLOCK, 0), (FIRST_FRAME + 6 * CLOCK + EDGE, 1)]
    start = FIRST_FRAME + FRAME
    while start < LAST_FRAME_END:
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


def deck(header, cells):
    zeroing, amplifying = phase_sources()
    return "\n".join([
        "* ELMAS trim bench",
        header,
        cells,
        ".include %s" % (ROOT / "spice" / "elmas_core.spice"),
        ".include %s" % (ROOT / "benches" / "lib" / "core_load.spice"),
        ".include %s" % (ROOT / "benches" / "lib" / "supply.spice"),
        "",
        "* supply ramped up from zero at the start of each run, with on-chip decoupling, and",
        "* reference current",
        "vsource LEVEL 0 {vdd}",
        "bsource SOURCE 0 v = v(LEVEL) * min(1, time / 100n)",
        "rsource SOURCE VIN 20m",
        "cvin VIN 0 100p",
        "iref 0 IREF 10u",
        "",
        "* load that follows ILOAD, a level and a ramp from START",
        "vbase BASE 0 40m",
        "vrate RATE 0 0",
        "vstart START 0 0",
        "bload ILOAD 0 v = v(BASE) + v(RATE) * max(0, time - v(START))",
        "xload VCORE 0 ILOAD core_load",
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
    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.session.command("stop when v(watch) > %g" % (vdd / 2))

    def set_code(self, code):
        for name, bit in zip(("vcode3", "vcode2", "vcode1", "vcode0"), code_bits(code)):
            self.session.command("alter %s dc=%d" % (name, bit))

    def set_load(self, base, rate=0.0, start=0.0):
        self.session.command("alter vbase dc=%.9g" % base)
        self.session.command("alter vrate dc=%.9g" % rate)
        self.session.command("alter vstart dc=%.9g" % start)

    def waveforms(self):
        return {name: self.session.vector(name) for name in ("time",) + SAVED}

    def trim_reading(self):
        self.session.command("option temp=%g" % TRIM_TEMP)
        self.session.command("alter vsource dc=%g" % TRIM_VDD)
        self.set_code(trim.TRIM_CODE)
        self.set_load(trim.TRIM_CURRENT)
        # Start from zero, because the operating point fails for some mismatch samples at ff_cold
        self.session.run("tran 10n %g 0 %g uic" % (TRIM_STOP, MAX_STEP))

        wave = self.waveforms()
        v_sense = threshold.window_average(wave["time"], wave["vsense"], *READ_WINDOW)
        v_iref = threshold.window_average(wave["time"], wave["iref"], *READ_WINDOW)
        tripped = threshold.exceeds(wave["time"], wave["trip_raw"], TRIM_VDD / 2, READ_FROM)
        return v_sense, v_iref, tripped

    def advance(self, arm, limit, first=False):
        """Run or resume until TRIP_RAW rises after arm, or until limit."""
        self.session.command("alter varm dc=%.9g" % arm)
        self.session.command("alter vhalt dc=%.9g" % limit)
        if first:
            self.session.run("tran 10n %g 0 %g uic" % (LAST_FRAME_END, MAX_STEP))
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
        self.set_load(low, COARSE_RATE, SETTLED)
        wave = self.advance(SETTLED, SETTLED + (high - low) / COARSE_RATE, first=True)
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

    def thresholds(self, temp, code):
        self.session.command("option temp=%g" % temp)
        self.session.command("alter vsource dc=%g" % self.vdd)
        coarse, now = self.coarse(code)
        trimmed, now = self.fine(code, now, coarse, FINE_BELOW)
        if code == UNTRIMMED_CODE:
            print("trimmed code is the default code, so its threshold is used for both")
            return trimmed, trimmed

        # Both thresholds scale with the tap, so the trimmed one places the default code's ramp
        estimate = trimmed * trim.threshold_ma(UNTRIMMED_CODE) / trim.threshold_ma(code)
        print("code %d: expected near %.3f mA" % (UNTRIMMED_CODE, estimate * 1e3))
        untrimmed, now = self.fine(UNTRIMMED_CODE, now, estimate, ESTIMATE_BELOW)
        return trimmed, untrimmed


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("run this bench through signoff (%s not set)" % ", ".join(missing))
    return {name: os.environ[name] for name in names}


def main():
    cpu = time.process_time()
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    cells = cells_text(env["SIGNOFF_NETLIST"])

    # Load the kit's compact models, then the deck
    session = Session(os.path.join(env["SIGNOFF_DIR"], "ngspice.log"))
    session.load_osdi(os.environ.get("PDK_ROOT", "/opt/pdk"))
    session.load(deck(header, cells))
    session.command("save %s" % " ".join(SAVED))
    bench = Bench(session, vdd)

    # Trim at 27 C and 1.2 V
    print("trim reading at %g C and %g V, code %d, %.0f mA"
          % (TRIM_TEMP, TRIM_VDD, trim.TRIM_CODE, trim.TRIM_CURRENT * 1e3))
    v_sense, v_iref, tripped = bench.trim_reading()
    print("V(VSENSE) %.5f V, V(IREF) %.5f V, TRIP_RAW %s"
          % (v_sense, v_iref, "rose" if tripped else "stayed low"))
    code = trim.trim_code(v_sense, v_iref, tripped)
    print("trim_code = %d" % code)

    # Threshold at the corner, trimmed and at the default code
    print("threshold search at %g C and %g V" % (temp, vdd))
    trimmed, untrimmed = bench.thresholds(temp, code)
    print("threshold_ma = %.4f" % (trimmed * 1e3))
    print("untrimmed_ma = %.4f" % (untrimmed * 1e3))
    print("untrimmed_error_pct = %.4f" % threshold.untrimmed_error_pct(untrimmed * 1e3))
    print("bench used %.1f s of CPU" % (time.process_time() - cpu))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, trim.TrimError, threshold.ThresholdError) as error:
        print("trim bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
