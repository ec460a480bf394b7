"""Datasheet plots"""

import pytest

from benches import plots


def test_read_loop_known_answer(tmp_path):
    print("reading saved loop data")
    path = tmp_path / "loop_1ma.csv"
    path.write_text("frequency_hz,gain_db,phase_deg\n1000,40,-90\n10000,20,-95\n")
    frequency, gain, phase = plots.read_loop(path)
    assert frequency == [1000, 10000] and gain == [40, 20] and phase == [-90, -95]


@pytest.mark.parametrize("text", ["frequency_hz,gain_db,phase_deg\n1000,forty,-90\n1,2,3\n",
                                  "frequency,gain\n1000,40\n10000,20\n",
                                  "frequency_hz,gain_db,phase_deg\n1000,40,-90\n"])
def test_read_loop_garbled_fails(tmp_path, text):
    path = tmp_path / "loop.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_loop(path)


def test_read_loop_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no loop data"):
        plots.read_loop(tmp_path / "loop_35ma.csv")
