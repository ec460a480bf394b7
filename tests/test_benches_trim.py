"""Trim bench stimulus"""

import numpy as np
import pytest

from benches import trim as bench


def pwl(text):
    words = text.split()
    times = np.array([float(word.rstrip("n")) * 1e-9 for word in words[0::2]])
    levels = np.array([float(word) for word in words[1::2]])
    assert np.all(np.diff(times) > 0)
    return times, levels


def level(points, instant):
    return np.interp(instant, *points)


def test_phases_follow_the_frame():
    print("checking the zeroing and amplifying phases")
    zeroing, amplifying = (pwl(text) for text in bench.phase_sources(200e-6))

    # Initial zeroing up to the first amplifying phase
    assert level(zeroing, 1e-6) == 1 and level(amplifying, 1e-6) == 0
    assert level(amplifying, 3.25e-6) == 0 and level(amplifying, 3.35e-6) == 1

    # Every later frame: PHI_AMP low at clock 0, PHI_AZ high for clocks 1 to 4, gap at clock 5
    for frame in range(1, 20):
        start = bench.FIRST_FRAME + frame * bench.FRAME
        clocks = start + (np.arange(64) + 0.5) * bench.CLOCK
        az = level(zeroing, clocks)
        amp = level(amplifying, clocks)
        assert list(az[:7]) == [0, 1, 1, 1, 1, 0, 0]
        assert list(amp[:7]) == [0, 0, 0, 0, 0, 0, 1]
        assert np.all(amp[6:] == 1) and np.all(az[6:] == 0)
        assert not np.any((az > 0) & (amp > 0))


def test_phases_cover_the_longest_run():
    run_end = bench.search_length(estimated_codes=2)
    zeroing, amplifying = (pwl(text) for text in bench.phase_sources(run_end))
    assert zeroing[0][-1] > run_end - bench.FRAME
    assert amplifying[0][-1] > run_end - bench.FRAME


@pytest.mark.parametrize("code, bits", [(8, [1, 0, 0, 0]), (15, [1, 1, 1, 1]),
                                        (1, [0, 0, 0, 1]), (6, [0, 1, 1, 0])])
def test_code_bits_are_msb_first(code, bits):
    assert bench.code_bits(code) == bits


def test_missing_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt elmas_reference A B\n.ends\n")
    with pytest.raises(bench.BenchError, match="elmas_switch"):
        bench.cells_text(netlist)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BlockError, match="signoff"):
        bench.environment()


def test_search_length_counts_every_ramp():
    print("checking the search's time budget")
    # Code 15 ramps from 40.6 mA to 62.1 mA at 1 mA/us; fine attempts from 1.8, 2.8 and 3.8 mA
    # below and, for each more code, from 0.85, 1.85 and 2.85 mA below, all at 100 mA/s up to
    # 0.5 mA above, each after 2 us of release and settling
    coarse = 47.778e-3 * 0.45 / 1e3
    fine = sum(2e-6 + (below + 0.5e-3) / 100 + 0.2e-6 for below in (1.8e-3, 2.8e-3, 3.8e-3))
    estimate = sum(2e-6 + (below + 0.5e-3) / 100 + 0.2e-6
                   for below in (0.85e-3, 1.85e-3, 2.85e-3))
    expected = 6e-6 + coarse + 0.2e-6 + fine + estimate
    assert bench.search_length() == pytest.approx(expected, rel=1e-3)
    assert bench.search_length(estimated_codes=2) == pytest.approx(expected + estimate, rel=1e-3)


def test_search_that_cannot_fit_fails_before_running():
    with pytest.raises(bench.BenchError, match="threshold search needs"):
        bench.search_length(limit=200e-6)
    with pytest.raises(bench.BenchError, match="threshold search needs"):
        bench.search_length(estimated_codes=7)


def test_ramp_past_the_run_end_fails():
    bench.check_fits(249e-6, 250e-6, "fine attempt 3")
    with pytest.raises(bench.BenchError, match="fine attempt 3 would end at 259.00 us"):
        bench.check_fits(259e-6, 250e-6, "fine attempt 3")
