"""Headroom record helpers"""

import numpy as np
import pytest

from benches import headroom
from elmas.ngspice import SimulationError


class FakeSession:
    def __init__(self, values):
        self.values = values

    def vector(self, name):
        if name not in self.values:
            raise SimulationError("no vector %s" % name)
        return np.array([self.values[name]])


def readings(vds, vdss):
    values = {}
    for device, model in headroom.DEVICES:
        name = headroom.instance(device, model)
        sign = -1.0 if "pmos" in model else 1.0
        values["@%s[vds]" % name] = sign * vds.get(device, 0.5)
        values["@%s[vdss]" % name] = sign * vdss.get(device, 0.1)
    return values


def test_margin_is_vds_less_vdss_for_both_types():
    print("NMOS pair 0.3 V over 0.2 V, PMOS folding source 0.25 V over 0.15 V")
    margins = headroom.headroom(FakeSession(readings({"M1A1": 0.3, "M3A": 0.25},
                                                     {"M1A1": 0.2, "M3A": 0.15})))
    assert margins["M1A1"] == pytest.approx(100.0)
    assert margins["M3A"] == pytest.approx(100.0)
    assert margins["M1B1"] == pytest.approx(400.0)


def test_triode_device_gives_a_negative_margin():
    margins = headroom.headroom(FakeSession(readings({"M8B": 0.1}, {"M8B": 0.13})))
    assert margins["M8B"] == pytest.approx(-30.0)


def test_missing_device_fails():
    values = readings({}, {})
    del values["@%s[vdss]" % headroom.instance("M7B", "lv_nmos")]
    with pytest.raises(SimulationError):
        headroom.headroom(FakeSession(values))


def test_signal_path_is_thin_oxide():
    print("every signal-path device is an sg13_lv MOS")
    assert all(model in ("lv_nmos", "lv_pmos") for _, model in headroom.DEVICES)
    assert "M8A" not in dict(headroom.DEVICES)


def test_header_takes_the_corner_sections(tmp_path):
    corner = {"name": "ss_cold", "process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs",
              "cap": "wcs", "hbt": "wcs"}
    text = open(headroom.header(corner, str(tmp_path))).read()
    assert "cornerMOSlv.lib mos_ss" in text
    assert "cornerMOShv" not in text
    assert "cornerRES.lib res_wcs" in text
    assert ".temp -40" in text and ".param vdd=1.08" in text
    typical = open(headroom.header({"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27},
                                   str(tmp_path))).read()
    assert "cornerRES.lib res_typ" in typical
