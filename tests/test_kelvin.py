"""Kelvin error from the extracted switch's node voltages"""

import pytest

from elmas.kelvin import KelvinError, kelvin, main, read_raw

NETLIST = """* cells
.subckt elmas_switch GATE VIN VCORE VREP VCORE_SENSE
X0 VCORE__label4xt1 GATE VIN__label3xt2 VIN sg13_lv_pmos w=5u l=0.13u
X1 VREP GATE VIN__label3xt5 VIN sg13_lv_pmos w=5u l=0.13u
X2 VCORE__label4xt9 VIN__label3xt3 VREP VIN sg13_lv_pmos w=5u l=0.13u
X3 VCORE__label4xt9 VIN__label3xt3 VCORE__label4xt1 VIN sg13_lv_pmos w=5u l=0.13u
R0 VCORE__label4xt9 VCORE 0.1
Rtie4 VCORE_SENSE VCORE 1m
.ends elmas_switch
"""


def raw(points):
    names = list(points[0])
    lines = ["Title: kelvin", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: %d" % (len(names) + 1), "No. Points: %d" % len(points), "Variables:",
             "\t0\ttime\ttime"]
    lines += ["\t%d\t%s\tvoltage" % (n + 1, name) for n, name in enumerate(names)]
    lines.append("Values:")
    for index, point in enumerate(points):
        lines.append(" %d\t%g" % (index, 1e-6 * index))
        lines += ["\t%.12g" % point[name] for name in names]
    return "\n".join(lines) + "\n"


POINT = {"v(vin)": 1.32, "v(vrep)": 1.3061, "v(vcore)": 1.3040, "v(xswitch.vcore__label4xt9)": 1.3060,
         "v(xswitch.vcore__label4xt1)": 1.3050, "v(xswitch.vin__label3xt3)": 1.3190}


def test_the_error_is_vrep_less_the_sense_strip():
    error = kelvin(NETLIST, read_raw(raw([POINT])))
    assert error == pytest.approx(0.1e-3, abs=1e-9)


def test_the_sign_follows_the_strip():
    point = dict(POINT, **{"v(xswitch.vcore__label4xt9)": 1.3063})
    assert kelvin(NETLIST, read_raw(raw([point]))) == pytest.approx(-0.2e-3, abs=1e-9)


def test_the_points_are_averaged():
    later = dict(POINT, **{"v(vrep)": 1.3065})
    assert kelvin(NETLIST, read_raw(raw([POINT, later]))) == pytest.approx(0.3e-3, abs=1e-9)


def test_a_missing_sense_strip_fails():
    with pytest.raises(KelvinError, match="0 dummies"):
        kelvin(NETLIST.replace("X2 VCORE__label4xt9 VIN__label3xt3 VREP", "X2 VCORE__label4xt9 VIN__label3xt3 VIN"),
               read_raw(raw([POINT])))


def test_two_sense_strips_fail():
    with pytest.raises(KelvinError, match="2 dummies"):
        kelvin(NETLIST.replace("X3 VCORE__label4xt9 VIN__label3xt3 VCORE__label4xt1", "X3 VCORE__label4xt9 VIN__label3xt3 VREP"),
               read_raw(raw([POINT])))


def test_a_missing_voltage_fails():
    point = {key: value for key, value in POINT.items() if "xt9" not in key}
    with pytest.raises(KelvinError, match="xt9"):
        kelvin(NETLIST, read_raw(raw([point])))


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("Values:", "Numbers:"),
    lambda text: text.rsplit("\n", 3)[0],
    lambda text: text.replace("1.3061", "1.30x1"),
])
def test_a_garbled_raw_file_fails(garble):
    with pytest.raises(KelvinError):
        read_raw(garble(raw([POINT])))


def test_a_netlist_without_the_switch_fails():
    with pytest.raises(KelvinError, match="no .subckt"):
        kelvin(NETLIST.replace("elmas_switch", "other"), read_raw(raw([POINT])))


def test_the_command_prints_both_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "kelvin.raw").write_text(raw([POINT]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    out = capsys.readouterr().out
    assert "kelvin_signed_mv = 0.1" in out and "kelvin_error_mv = 0.1" in out


def test_the_command_fails_and_prints_no_figure_without_waveforms(tmp_path, monkeypatch, capsys):
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 1
    assert "kelvin_error_mv" not in capsys.readouterr().out
