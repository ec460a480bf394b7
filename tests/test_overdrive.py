"""Trip response against overdrive"""

import csv
import math

import numpy as np
import pytest

from benches import overdrive
from benches.model_blocks import BlockError
from benches.records import RecordError
from elmas.waveform import MeasurementError

# Model parameters of one run at tt
TT = {"delta": 3.5e-6, "v_os_v": 75e-6, "r_on_ohm": 0.409, "tau_s": 668e-9,
      "r_sense_ohm": 6429.0, "r_ladder_ohm": 30717.0, "h_rise": 0.0162, "h_fall": 0.0150,
      "t_cmp_s": 150e-9, "t_fall_s": 58e-9}
FRAME_NS = 15950.0
HOLD_NS = 600.0
FRAME_LENGTH_NS = 6400.0
GUARD_FOLDER = "%s_step_at_2.21125e-05"


def sweep_text(cut, off, frame=FRAME_NS):
    lines = ["VCD info: nothing"]
    for offset in overdrive.OFFSETS:
        values = (cut(offset), off(offset))
        shown = ["none" if value is None else "%.2f" % value for value in values]
        lines.append("response offset_ns=%.1f frame_ns=%.1f cut_ns=%s off_ns=%s"
                     % (offset, frame, *shown))
    lines.append("cases = %d" % len(overdrive.OFFSETS))
    return "\n".join(lines) + "\n"


def cases_of(responses):
    return [(offset, cut, off) for offset, (cut, off) in zip(overdrive.OFFSETS, responses)]


def test_offsets_cover_the_frame():
    print("step offsets over one frame")
    assert len(overdrive.OFFSETS) == 256
    assert overdrive.OFFSETS[:5] == [12.5, 37.5, 62.5, 87.5, 112.5]
    assert overdrive.OFFSETS[-1] == 6387.5
    assert overdrive.offsets(12.5, 400.0, 3) == [12.5, 412.5, 812.5]


def test_level_names():
    assert [overdrive.level_name(value) for value in overdrive.OVERDRIVES] == [
        "48ma", "60ma", "80ma", "200ma"]


def test_read_responses_known_answer():
    print("reading a sweep's responses")
    text = sweep_text(lambda offset: 700 + offset / 50, lambda offset: 990 + offset / 50)
    frame, cases = overdrive.read_responses(text)
    assert frame == FRAME_NS
    assert len(cases) == 256
    assert cases[0] == (12.5, 700.25, 990.25)
    assert cases[-1] == (6387.5, 827.75, 1117.75)


def test_read_responses_keeps_a_missing_response():
    text = sweep_text(lambda offset: None if offset == 37.5 else 700.0, lambda offset: 990.0)
    _, cases = overdrive.read_responses(text)
    assert cases[1] == (37.5, None, 990.0)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("cut_ns=700.00", "cut_ns=7OO", 1), "garbled"),
    (lambda text: text.replace("off_ns=990.00\n", "\n", 1), "garbled"),
    (lambda text: text.replace("cut_ns=700.00", "cut_ns=nan", 1), "not finite"),
    (lambda text: text.replace("cut_ns=700.00", "cut_ns=-3.00", 1), "before the step"),
    (lambda text: "\n".join(line for line in text.splitlines()
                            if "offset_ns=612.5 " not in line), "255 of the 256"),
    (lambda text: text.replace("offset_ns=612.5 ", "offset_ns=587.5 "), "twice"),
    (lambda text: text.replace("cases = 256", "cases = 255"), "other cases"),
    (lambda text: text.replace("cases = 256", ""), "printed no cases"),
    (lambda text: text.replace("frame_ns=15950.0", "frame_ns=9550.0", 1), "different times"),
    (lambda text: "", "0 of the 256"),
])
def test_read_responses_fails_on_bad_sweeps(change, message):
    text = change(sweep_text(lambda offset: 700.0, lambda offset: 990.0))
    with pytest.raises(BlockError, match=message):
        overdrive.read_responses(text)


def test_slowest_in_either_order():
    print("slowest response, unequal responses in both orders")
    rising = cases_of([(700.0 + 2 * index, 1500.0 - 2 * index) for index in range(256)])
    assert overdrive.slowest(rising, 1) == 1210.0
    assert overdrive.slowest(rising, 2) == 1500.0
    assert overdrive.slow_window(rising, 1) == (6387.5, 6387.5, 6387.5)
    assert overdrive.slow_window(rising, 2) == (12.5, 12.5, 12.5)
    falling = cases_of([(cut, off) for _, off, cut in rising])
    assert overdrive.slowest(falling, 1) == 1500.0
    assert overdrive.slow_window(falling, 1) == (12.5, 12.5, 12.5)
    assert overdrive.slow_window(falling, 2) == (6387.5, 6387.5, 6387.5)


def test_slow_window_takes_the_middle_of_the_longest_run():
    # A lone case at 112.5 ns and a run of five from 5987.5 ns to 6087.5 ns, all within 1 ns
    responses = [(700.0, 990.0)] * 256
    responses[4] = (1300.4, 990.0)
    for index in range(239, 244):
        responses[index] = (1300.0 + 0.1 * (index - 239), 990.0)
    cases = cases_of(responses)
    assert overdrive.slowest(cases, 1) == 1300.4
    assert overdrive.slow_window(cases, 1) == (5987.5, 6037.5, 6087.5)

    # A case 1.5 ns faster breaks the run
    responses[241] = (1298.9, 990.0)
    assert overdrive.slow_window(cases_of(responses), 1) == (5987.5, 6012.5, 6012.5)


def test_slowest_takes_a_missing_response_as_no_trip():
    responses = [(700.0, 990.0)] * 256
    responses[10] = (None, None)
    responses[11] = (None, 995.0)
    cases = cases_of(responses)
    assert overdrive.slowest(cases, 1) is None
    assert overdrive.slow_window(cases, 1) == (262.5, 287.5, 287.5)
    assert overdrive.slowest(cases, 2) is None
    assert overdrive.slow_window(cases, 2) == (262.5, 262.5, 262.5)
    with pytest.raises(BlockError):
        overdrive.slowest([], 1)


def predicted_cut(offset, level):
    """Cut after a step at offset ns into the frame, for the model at TT, in ns."""
    offset_current = TT["v_os_v"] / (1000 * TT["r_on_ohm"])
    replica = lambda core: (core / 1000 + offset_current) / (1 + TT["delta"])
    v_ref = 10e-6 * TT["r_ladder_ohm"] * 36 / 43
    trip = v_ref * (1 + TT["h_rise"]) / TT["r_sense_ohm"]
    settle = 1e9 * TT["tau_s"] * math.log((replica(level) - replica(10e-3))
                                          / (replica(level) - trip))
    delay = TT["t_cmp_s"] * 1e9

    # A step in the hold waits for it to end, and a crossing that would fall in the next hold
    # waits for all of it
    if offset < HOLD_NS:
        return HOLD_NS - offset + settle + delay
    if offset + settle < FRAME_LENGTH_NS:
        return settle + delay
    return settle + HOLD_NS + delay


def test_predicted_cut_known_answer():
    # 628 ns of settling at 60 mA and 1081 ns at 48 mA, each with 150 ns of comparator delay
    assert predicted_cut(1000.0, 60e-3) == pytest.approx(777.8, abs=0.5)
    assert predicted_cut(1000.0, 48e-3) == pytest.approx(1230.9, abs=0.5)
    assert predicted_cut(100.0, 60e-3) == pytest.approx(1277.8, abs=0.5)
    assert predicted_cut(6000.0, 60e-3) == pytest.approx(1377.8, abs=0.5)


def test_model_sweep_in_icarus(tmp_path):
    print("stepping the sequencer and the model to 60 mA in Icarus at 16 offsets")
    sweep = (12.5, 400.0, 16)
    frame, cases = overdrive.model_sweep(tmp_path, TT, 60e-3, sweep)
    assert frame == FRAME_NS
    assert [case[0] for case in cases] == overdrive.offsets(*sweep)

    # Cut at the predicted time, in the hold, in the open loop and in the next hold
    for offset, cut, _ in cases:
        assert cut == pytest.approx(predicted_cut(offset, 60e-3), abs=2), offset
    assert overdrive.slowest(cases, 1) == pytest.approx(1377.5, abs=2)
    assert overdrive.slow_window(cases, 1) == (6012.5, 6012.5, 6012.5)

    # The synchronised OFF comes at the third rising edge after the cut
    for offset, cut, off in cases:
        edges = (offset + off) / 100.0
        assert 200 < off - cut <= 300 and abs(edges - round(edges)) < 0.01, offset


def test_model_sweep_below_the_threshold_is_never_cut(tmp_path):
    print("stepping the model to 30 mA, below its 40.6 mA threshold")
    _, cases = overdrive.model_sweep(tmp_path, TT, 30e-3, (1000.0, 1000.0, 2))
    assert cases == [(1000.0, None, None), (2000.0, None, None)]
    assert overdrive.slowest(cases, 1) is None


def test_model_sweep_fails_on_a_broken_testbench(tmp_path, monkeypatch):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text((overdrive.TESTBENCH).read_text().replace("cases++;", "cases++"))
    monkeypatch.setattr(overdrive, "TESTBENCH", broken)
    with pytest.raises(BlockError, match="iverilog"):
        overdrive.model_sweep(tmp_path / "run", TT, 60e-3, (1000.0, 1000.0, 1))


def wave(step=22.1e-6, frame=15.95e-6, cut=23.5e-6, off=23.53e-6, full=True):
    time = np.arange(0, 26e-6, 1e-9)
    ramp = lambda start, width: np.clip((time - start) / width, 0, 1)
    isupply = 10e-3 + 50e-3 * ramp(step, 300e-9)
    isupply = np.where(time < cut, isupply, 60e-3 * (1 - ramp(cut, (off - cut) * 60 / 55)))
    return {
        "time": time,
        "vin": np.full(time.size, 1.2),
        "iload": 10e-3 + 50e-3 * ramp(step - 5e-9, 10e-9),
        "isupply": isupply,
        "phi_amp": 1.2 * (1 - ramp(frame, 2e-9)) + 1.2 * ramp(frame + 600e-9, 2e-9),
        "sw_on": 1.2 * (1 - ramp(cut, 2e-9)),
        "sw_full": np.full(time.size, 1.2 if full else 0.0) * (1 - ramp(cut, 2e-9)),
    }


def test_guard_response_known_answer():
    print("response of a whole-guard waveform")
    found = overdrive.guard_response(wave())
    assert found["step_us"] == pytest.approx(22.1, abs=1e-3)
    assert found["offset_ns"] == pytest.approx(6149, abs=1)
    assert found["level_ma"] == pytest.approx(60, rel=1e-3)
    assert found["on_ma"] == pytest.approx(60, rel=1e-3)
    assert found["cut_us"] == pytest.approx(1.401, abs=2e-3)
    assert found["response_us"] == pytest.approx(1.43, abs=2e-3)
    assert found["turnoff_ns"] == pytest.approx(30, abs=2)

    # A later cut gives a longer response, and a slower turn-off a longer one again
    assert overdrive.guard_response(wave(cut=24.6e-6, off=24.63e-6))["response_us"] == \
        pytest.approx(2.53, abs=2e-3)
    slow = overdrive.guard_response(wave(off=23.56e-6))
    assert slow["response_us"] == pytest.approx(1.46, abs=2e-3)
    assert slow["turnoff_ns"] == pytest.approx(60, abs=2)


def test_guard_response_fails_without_events():
    with pytest.raises(MeasurementError, match="not in ON"):
        overdrive.guard_response(wave(full=False))
    with pytest.raises(MeasurementError, match="PHI_AMP"):
        overdrive.guard_response(wave(frame=23e-6))
    with pytest.raises(MeasurementError, match="no trip"):
        overdrive.guard_response(wave(cut=30e-6, off=30.03e-6))
    flat = wave()
    flat["iload"] = np.full(flat["time"].size, 10e-3)
    with pytest.raises(MeasurementError, match="load step"):
        overdrive.guard_response(flat)
    early = wave()
    early["isupply"][(early["time"] > 22.5e-6) & (early["time"] < 22.6e-6)] = 1e-3
    with pytest.raises(MeasurementError, match="before SW_ON fell"):
        overdrive.guard_response(early)


def test_guard_main_fails_on_a_missing_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert overdrive.main(["overdrive", "guard"]) == 1
    assert "overdrive.dat" in capsys.readouterr().err


def slow_tail(offset):
    return 700.0 + (600 if offset > 5900 else 0)


def write_model(folder, corner, cut=slow_tail, overdrives=overdrive.OVERDRIVES):
    run = folder / ("model_%s" % corner) / "spec" / overdrive.MODEL_BENCH / corner
    run.mkdir(parents=True)
    with open(run / "responses.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["overdrive", "frame_ns", "offset_ns", "cut_ns", "off_ns"])
        for level in overdrives:
            for offset in overdrive.OFFSETS:
                value = cut(offset, level)
                writer.writerow([level, FRAME_NS, offset, "" if value is None else value,
                                 "" if value is None else value + 250])
    with open(run / "model.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerows([["name", "value"], ["process", "tt"], ["vdd", "1.2"], ["temp", "27"],
                          ["settled_ma", 40.56], ["tau_ns", 586], ["t_cmp_ns", 150.3],
                          ["t_fall_ns", 57.7]])
    return run


def by_level(offset, level):
    return slow_tail(offset) * 2.28 / level


def test_step_time_is_the_middle_of_the_slowest_window(tmp_path):
    print("step time of the whole-guard deck")
    write_model(tmp_path, "tt", by_level)
    # The slow run is 5912.5 ns to 6387.5 ns, and its middle 6162.5 ns
    assert overdrive.step_time(tmp_path, "tt") == pytest.approx(22112.5e-9, abs=1e-12)


def test_step_time_fails_without_a_cut(tmp_path):
    write_model(tmp_path, "tt", lambda offset, level: None)
    with pytest.raises(RecordError, match="never cut"):
        overdrive.step_time(tmp_path, "tt")


def test_read_model_fails_on_missing_or_garbled_records(tmp_path):
    with pytest.raises(RecordError, match="no model record"):
        overdrive.read_model(tmp_path, "tt")
    run = write_model(tmp_path, "tt", by_level)
    rows = (run / "responses.csv").read_text().splitlines()
    (run / "responses.csv").write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(RecordError, match="lacks steps at 5 times"):
        overdrive.read_model(tmp_path, "tt")
    (run / "responses.csv").write_text("\n".join(rows[:5] + ["1.5,15950,x,1,2"]) + "\n")
    with pytest.raises(RecordError, match="garbled"):
        overdrive.read_model(tmp_path, "tt")
    (run / "responses.csv").write_text("\n".join(rows[:1 + 2 * 256]) + "\n")
    with pytest.raises(RecordError, match="overdrives"):
        overdrive.read_model(tmp_path, "tt")
    (run / "responses.csv").write_text("\n".join(rows) + "\n")
    model = (run / "model.csv").read_text()
    (run / "model.csv").write_text("name,value\nprocess,tt\n")
    with pytest.raises(RecordError, match="garbled"):
        overdrive.read_model(tmp_path, "tt")
    (run / "model.csv").write_text(model.replace("process,tt", "process,"))
    with pytest.raises(RecordError, match="names no process"):
        overdrive.read_model(tmp_path, "tt")


def write_guard(folder, corner, offset_ns, response_us=1.43):
    run = folder / ("guard_%s" % corner) / "spec" / overdrive.GUARD_BENCH / (GUARD_FOLDER % corner)
    run.mkdir(parents=True)
    with open(run / "response.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerows([["name", "value"], ["step_us", 22.1], ["offset_ns", offset_ns],
                          ["level_ma", 60.0], ["on_ma", 60.2], ["cut_us", response_us - 0.03],
                          ["response_us", response_us], ["turnoff_ns", 30.0]])
    return run


def test_read_guard_known_answer_and_failures(tmp_path):
    run = write_guard(tmp_path, "tt", 6160.0)
    assert overdrive.read_guard(tmp_path, "tt")["response_us"] == 1.43
    with pytest.raises(RecordError, match="no whole-guard figures"):
        overdrive.read_guard(tmp_path, "ff_hot")
    (run / "response.csv").write_text("name,value\noffset_ns,6160\n")
    with pytest.raises(RecordError, match="lack level_ma"):
        overdrive.read_guard(tmp_path, "tt")
    (run / "response.csv").write_text("name,value\noffset_ns,x\n")
    with pytest.raises(RecordError, match="garbled"):
        overdrive.read_guard(tmp_path, "tt")
    (run.parent / "tt_step_at_2e-05").mkdir()
    with pytest.raises(RecordError, match="2 whole-guard runs"):
        overdrive.read_guard(tmp_path, "tt")


@pytest.fixture
def record_files(tmp_path, monkeypatch):
    monkeypatch.setattr(overdrive, "RECORD", tmp_path / "record.rst")
    monkeypatch.setattr(overdrive, "PLOT", tmp_path / "record.png")
    (tmp_path / "commit.txt").write_text("abc1234\n")
    return tmp_path


def test_misses_known_answer(record_files):
    write_model(record_files, "tt", by_level)
    write_model(record_files, "ff_hot", lambda offset, level: None if level == 1.2 else 900.0)
    models = {corner: overdrive.read_model(record_files, corner) for corner in ("tt", "ff_hot")}
    found = overdrive.misses(models, {"tt": {"response_us": 1.99}, "ff_hot": {"response_us": 2.01}})
    assert found == ["tt, model, 1.2 times: 2.47 us for steps 5912.5 ns to 6387.5 ns after "
                     "PHI_AMP falls",
                     "ff_hot, model, 1.2 times: 256 of 256 steps were never cut",
                     "ff_hot, whole guard, 1.5 times: 2.01 us"]


def test_record_writes_tables_and_misses(record_files):
    print("writing the record from two corners")
    write_model(record_files, "tt", by_level)
    write_model(record_files, "ff_hot",
                lambda offset, level: None if level == 1.2 else slow_tail(offset) * 0.7)
    write_guard(record_files, "tt", 6160.0)
    write_guard(record_files, "ff_hot", 6161.0, response_us=2.2)
    assert overdrive.record_main(record_files, ["tt", "ff_hot"], ["tt", "ff_hot"]) == 0
    text = overdrive.RECORD.read_text()
    assert "commit abc1234" in text and "make overdrive" in text
    lines = text.splitlines()
    cut_row = next(line for line in lines if line.startswith("1.2 (48 mA)"))
    assert cut_row.split()[3:] == ["2.47", "(over)", "no", "trip"]
    assert any(line.split()[:2] == ["1.5", "(60"] and line.split()[3:] == ["1.98", "0.91"]
               for line in lines)
    guard_rows = [line.split() for line in lines if line.startswith(("tt ", "ff_hot "))]
    assert ["tt", "6162.5", "6160.0", "60.2", "1.98", "1.40", "1.43", "30", "met"] in guard_rows
    assert guard_rows[-1][-3:] == ["2.20", "30", "missed"]
    assert "ff_hot, whole guard, 1.5 times: 2.20 us" in text
    assert overdrive.PLOT.stat().st_size > 1000


def test_record_fails_on_a_misplaced_step_or_a_missing_run(record_files):
    write_model(record_files, "tt", by_level)
    write_guard(record_files, "tt", 6120.0)
    assert overdrive.record_main(record_files, ["tt", "ff_hot"], ["tt", "ff_hot"]) == 1
    text = overdrive.RECORD.read_text()
    assert "ff_hot: no model record" in text
    assert "landed 6120.0 ns" in text
    assert "ff_hot: a whole-guard run needs the model record" in text


def test_record_fails_without_any_model_or_commit(record_files):
    assert overdrive.record_main(record_files, ["tt"], []) == 1
    assert not overdrive.RECORD.exists()
    write_model(record_files, "tt", by_level)
    (record_files / "commit.txt").unlink()
    assert overdrive.main(["overdrive", "record", str(record_files), "tt", ""]) == 1
