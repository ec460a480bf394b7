"""Model records"""

import pytest

from benches import records


def write(folder, corner, rows, header="corner,process,vdd,temp,code,threshold_ma,settled_ma"):
    path = folder / corner / "spec" / records.BENCH / corner
    path.mkdir(parents=True)
    (path / "record.csv").write_text(header + "\n" + "\n".join(rows) + "\n")


def test_record_known_answer(tmp_path):
    print("reading a record")
    write(tmp_path, "ss_27", ["ss_27,ss,1.08,27,%d,%.3f,%.3f" % (code, 30 + code, 29 + code)
                              for code in range(16)])
    condition, thresholds = records.read_record(tmp_path, "ss_27")
    assert condition == ("ss", 1.08, 27.0)
    assert thresholds[0] == 30 and thresholds[15] == 45


def test_record_missing_fails(tmp_path):
    (tmp_path / "ff_0.log").write_text("model record failed: offset block: Timestep too small\n")
    with pytest.raises(records.RecordError, match="Timestep too small"):
        records.read_record(tmp_path, "ff_0")


def test_record_garbled_fails(tmp_path):
    write(tmp_path, "ss_0", ["ss_0,ss,1.08,0,%d,forty,40" % code for code in range(16)])
    with pytest.raises(records.RecordError, match="garbled"):
        records.read_record(tmp_path, "ss_0")


def test_record_missing_code_fails(tmp_path):
    write(tmp_path, "ss_0", ["ss_0,ss,1.08,0,%d,40,40" % code for code in range(15)])
    with pytest.raises(records.RecordError, match="not 0 to 15"):
        records.read_record(tmp_path, "ss_0")


def test_record_without_process_fails(tmp_path):
    write(tmp_path, "ss_0", ["ss_0,,1.08,0,%d,40,40" % code for code in range(16)])
    with pytest.raises(records.RecordError, match="no process"):
        records.read_record(tmp_path, "ss_0")


def test_commit_known_answer_and_missing(tmp_path):
    (tmp_path / "commit.txt").write_text("bf4f3e8\n")
    assert records.read_commit(tmp_path) == "bf4f3e8"
    (tmp_path / "commit.txt").write_text("")
    with pytest.raises(records.RecordError, match="no commit"):
        records.read_commit(tmp_path)
