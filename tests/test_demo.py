import numpy as np
import pytest

from elmas import demo


def test_events_in_time_order():
    time = np.arange(0.0, 40e-6, 5e-9)
    high = lambda start, stop: np.where((time >= start) & (time < stop), 1.2, 0.0)
    vcore = np.where((time >= 18.7e-6) & (time < 31e-6), 0.3, 1.2)
    wave = {"time": time, "vin": np.full_like(time, 1.2), "vcore": vcore,
            "trip": high(18.65e-6, 28.65e-6), "sw_full": high(38.65e-6, 40e-6),
            "iload": 10e-3 + np.where((time >= 18e-6) & (time < 20e-6), 50e-3, 0.0)}
    found = demo.events(wave)
    times = [at for at, _ in found]
    assert times == sorted(times)
    texts = [text for _, text in found]
    assert texts[0] == "load steps up to 60 mA"
    assert texts[1].startswith("TRIP rises")
    trip_rise = times[1]
    assert trip_rise == pytest.approx(18.65e-6, abs=10e-9)
    assert any(text.startswith("TRIP falls") and at == pytest.approx(28.65e-6, abs=10e-9)
               for at, text in found)
    assert found[-1][1].startswith("SW_FULL rises")


def test_demo_fails_on_a_missing_record(tmp_path):
    assert demo.main(["demo", str(tmp_path / "none.dat")]) == 1
