"""Tests of the retry bench's plot script."""

import numpy as np

from benches import retry_plot


def write_record(path, trip_level=1.2, columns=("iload", "isupply", "sw_on", "trip", "fault")):
    time = np.linspace(0, 60e-6, 601)
    values = {
        "iload": np.where(time > 14e-6, 0.12, 0.01),
        "isupply": np.where((time > 4e-6) & (time < 14e-6), 0.01, 0.0),
        "sw_on": np.where((time > 4e-6) & (time < 14e-6), 1.2, 0.0),
        "trip": np.where(time > 14e-6, trip_level, 0.0),
        "fault": np.where(time > 50e-6, 1.2, 0.0),
    }
    lines = ["time " + " ".join(columns)]
    for index, at in enumerate(time):
        lines.append(" ".join(["%.6e" % at] + ["%.6e" % values[name][index] for name in columns]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_plot_of_a_record_is_a_png(tmp_path, capsys):
    record = write_record(tmp_path / "retry.dat")
    picture = tmp_path / "retry.png"
    assert retry_plot.main(["retry_plot", str(record), str(picture), "Retry at tt"]) == 0
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "plot written" in capsys.readouterr().out


def test_plot_fails_without_fault(tmp_path, capsys):
    record = write_record(tmp_path / "retry.dat", columns=("iload", "isupply", "sw_on", "trip"))
    picture = tmp_path / "retry.png"
    assert retry_plot.main(["retry_plot", str(record), str(picture), "Retry at tt"]) == 1
    assert "no column fault" in capsys.readouterr().err
    assert not picture.exists()


def test_plot_fails_on_a_missing_or_garbled_record(tmp_path, capsys):
    picture = tmp_path / "retry.png"
    assert retry_plot.main(["retry_plot", str(tmp_path / "none.dat"), str(picture), "t"]) == 1
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time iload isupply sw_on trip fault\n0 1 2 3 x 5\n1 1 2 3 4 5\n")
    assert retry_plot.main(["retry_plot", str(garbled), str(picture), "t"]) == 1
    assert not picture.exists()


def test_plot_fails_when_trip_never_rises(tmp_path, capsys):
    record = write_record(tmp_path / "retry.dat", trip_level=0.0)
    picture = tmp_path / "retry.png"
    assert retry_plot.main(["retry_plot", str(record), str(picture), "t"]) == 1
    assert "TRIP never rises" in capsys.readouterr().err
    assert not picture.exists()


def test_usage_without_a_title(capsys):
    assert retry_plot.main(["retry_plot", "retry.dat", "retry.png"]) == 2
    assert "usage" in capsys.readouterr().err
