"""Noise bench helpers"""

import math

import pytest

from benches.noise import BenchError, contributions, noise_deck, threshold_share_pct

PREFIX = "onoise_total_"


def test_sources_of_a_device_add_in_power():
    print("two devices, three sources each way round")
    totals = {PREFIX + "n.x1.xm1.nsg13_lv_nmos ": 9.0,
              PREFIX + "n.x1.xm1.nsg13_lv_nmos_idid": 3e-6,
              PREFIX + "n.x1.xm1.nsg13_lv_nmos_flicker": 4e-6,
              PREFIX + "n.x1.xr1.nr1_body thermal noise": 1e-6,
              "onoise_total": 5.1e-6}
    summary = contributions(totals)
    assert [name for name, _ in summary] == ["n.x1.xm1", "n.x1.xr1"]
    assert summary[0][1] == pytest.approx(5e-6)
    assert summary[1][1] == pytest.approx(1e-6)


def test_negative_or_nan_noise_fails():
    with pytest.raises(BenchError):
        contributions({PREFIX + "n.x1.xm1.nsg13_lv_nmos_idid": float("nan")})
    with pytest.raises(BenchError):
        contributions({PREFIX + "n.x1.xm1.nsg13_lv_nmos_idid": -1e-6})


def test_share_of_the_switch_drop():
    assert threshold_share_pct(40e-6, 10e-3) == pytest.approx(0.4)
    assert threshold_share_pct(10e-6, 40e-3) == pytest.approx(0.025)
    with pytest.raises(BenchError):
        threshold_share_pct(40e-6, 0.0)
    with pytest.raises(BenchError):
        threshold_share_pct(math.nan, 10e-3)


def test_noise_deck_turns_klu_off_and_feeds_the_supply():
    deck = noise_deck("* title\nvsource SOURCE 0 {vdd}\n.end\n")
    lines = deck.splitlines()
    assert lines[0] == "* title"
    assert lines[1] == ".option sparse"
    assert "vsource SOURCE 0 {vdd} ac 1" in lines
    with pytest.raises(BenchError):
        noise_deck("* title\nvdd VIN 0 1.2\n.end\n")
