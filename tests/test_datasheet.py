"""Datasheet characteristics table"""

import pytest

from benches import datasheet


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def full_run(tmp_path, extra=()):
    lines = []
    for name, _, _ in datasheet.ROWS:
        for corner, value in (("tt", 2.0), ("ss_cold", 3.0), ("ff_hot", 1.0)):
            lines.append("%s,%s,%g,u,schematic" % (name, corner, value))
    return values_file(tmp_path, list(extra) + lines)


def test_least_typical_greatest(tmp_path):
    print("reading least, typical and greatest figures")
    table = datasheet.characteristics(datasheet.read_values(full_run(tmp_path)), datasheet.limits())
    first = table[0]
    assert first[1:4] == ["1", "2", "3"]
    assert first[5] == "36 to 44"


def test_sampled_rows_keep_both_bounds(tmp_path):
    path = values_file(tmp_path, ['threshold_trimmed,"tt, 3sigma of 30 samples",39.3,mA,x',
                                  'threshold_trimmed,"tt, 3sigma of 30 samples",41.0,mA,x'])
    found = datasheet.read_values(path)
    assert found["threshold_trimmed"] == [("tt", 39.3), ("tt", 41.0)]


def test_missing_row_fails(tmp_path):
    path = values_file(tmp_path, ["trip_response,tt,1.26,us,schematic"])
    with pytest.raises(datasheet.DatasheetError, match="no figure"):
        datasheet.characteristics(datasheet.read_values(path), datasheet.limits())


def test_garbled_value_fails(tmp_path):
    path = values_file(tmp_path, ["trip_response,tt,fast,us,schematic"])
    with pytest.raises(datasheet.DatasheetError, match="reads"):
        datasheet.read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no values file"):
        datasheet.read_values(tmp_path / "values.csv")


def test_unmeasured_stretch_row_is_written_as_such(tmp_path):
    lines = ["%s,tt,2,u,schematic" % name for name, _, _ in datasheet.ROWS if name != "noise_share"]
    table = datasheet.characteristics(datasheet.read_values(values_file(tmp_path, lines)),
                                      datasheet.limits())
    assert table[-1][-1] == "estimate, not measured in this run"
