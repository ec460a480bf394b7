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


def iref_found(*values):
    return {"threshold_trimmed": [("tt", value) for value in values]}


def test_iref_allowance_from_the_threshold_spread():
    print("deriving the IREF allowance from a known threshold spread")
    for order in ((39.18, 41.39), (41.39, 39.18)):
        row = datasheet.iref_allowance(iref_found(*order), datasheet.limits())
        assert float(row[1]) == pytest.approx(-8.12, abs=0.01)
        assert float(row[3]) == pytest.approx(6.31, abs=0.01)


def test_iref_allowance_of_an_exact_threshold_is_ten_percent():
    row = datasheet.iref_allowance(iref_found(40.0), datasheet.limits())
    assert (float(row[1]), float(row[3])) == pytest.approx((-10.0, 10.0))


def test_iref_allowance_fails_without_a_threshold():
    with pytest.raises(datasheet.DatasheetError, match="no figure"):
        datasheet.iref_allowance({}, datasheet.limits())


def test_iref_allowance_fails_outside_the_limit():
    with pytest.raises(datasheet.DatasheetError, match="no allowance"):
        datasheet.iref_allowance(iref_found(35.0, 41.0), datasheet.limits())
