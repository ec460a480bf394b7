"""Row merge of the switch extraction"""

import pytest

from elmas.merge import MergeError, main, merge

CELL = """* NGSPICE file created from cell.ext
.subckt fingers3 D0 G0 G1 G2 S1 D2 w_n1# sub
X0 S1 G0 D0 w_n1# sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X1 S1 G1 D2 w_n1# sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X2 D2 G2 S1 w_n1# sg13_lv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u
C0 D0 S1 1.5f
C1 G0 sub 0.05f
.ends
.subckt one1 G D sub S w_n2#
X0 S G D w_n2# sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u
C0 S D 1.6f
.ends
.subckt top
Xrow0 VIN G G G VCORE VIN VIN sub fingers3
Xrow1 VIN G G G VCORE VIN VIN sub fingers3
Xreplica G REP sub VIN VIN one1
C0 VCORE VIN 0.5p
C1 G sub -0.01f
.ends
"""
EXT = 'merge "row1/S1" "TAP"\nmerge "TAP" "VCORE"\nmerge "G" "GATE"\n'
PORTS = ["GATE", "VIN", "VCORE", "REP", "TAP"]


def lines(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


def test_rows_merge_into_one_device_each():
    text = lines(merge(CELL, EXT, "top", PORTS))
    print("\n".join(text))
    assert text[0] == ".subckt top GATE VIN VCORE REP TAP"
    assert text[1] == "XMP0 VCORE GATE VIN VIN sg13_lv_pmos w=15u l=0.13u ng=3 ad=2.85p as=3.6p pd=16.14u ps=21.44u"
    assert text[2].startswith("XMP1 VCORE GATE VIN VIN sg13_lv_pmos w=15u l=0.13u ng=3 ")
    assert text[3] == "Xreplica_X0 VIN GATE REP VIN sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u"
    assert "Rtie_TAP TAP VCORE 1m" in text


def test_capacitors_are_summed_on_the_top_nets():
    text = lines(merge(CELL, EXT, "top", PORTS))
    caps = {tuple(line.split()[1:3]): float(line.split()[3]) for line in text if line.startswith("Cw")}
    assert caps[("VCORE", "VIN")] == pytest.approx(0.5e-12 + 2 * 1.5e-15)
    assert caps[("0", "GATE")] == pytest.approx(6 * 0.05e-15 - 0.01e-15)
    assert caps[("REP", "VIN")] == pytest.approx(1.6e-15)
    assert len(caps) == 3


def test_rows_stay_apart_from_each_other():
    text = merge(CELL.replace("Xrow1", "Xrow7"), EXT.replace("row1", "row7"), "top", PORTS)
    assert "XMP0 " in text and "XMP7 " in text and "XMP1 " not in text


def test_a_finger_on_another_net_fails():
    broken = CELL.replace("X1 S1 G1 D2 w_n1#", "X1 S1 G1 G2 w_n1#")
    with pytest.raises(MergeError, match="row 0"):
        merge(broken, EXT, "top", PORTS)


def test_a_finger_of_another_size_fails():
    broken = CELL.replace("as=0.95p ps=5.38u w=5u l=0.13u\nX1", "as=0.95p ps=5.38u w=4u l=0.13u\nX1")
    with pytest.raises(MergeError, match="differ in size"):
        merge(broken, EXT, "top", PORTS)


def test_a_missing_port_fails():
    with pytest.raises(MergeError, match="TAP"):
        merge(CELL, 'merge "G" "GATE"\n', "top", PORTS)


@pytest.mark.parametrize("broken, words", [
    (CELL.replace(".subckt one1", ".subckt two2"), "one1, which is not defined"),
    (CELL.replace("C0 D0 S1 1.5f", "C0 D0 S1 1.5x"), "not a number"),
    (CELL.replace("Xreplica G REP sub VIN VIN one1", "Xreplica G REP sub VIN one1"), "4 nodes for the 5 ports"),
    (CELL.replace("C1 G sub -0.01f", "Q1 G sub VIN qmodel"), "unknown element"),
    (CELL.replace(".ends\n.subckt top", ".subckt top"), "unexpected .subckt"),
    (CELL.replace(".subckt top", ".subckt other"), "no .subckt top"),
])
def test_a_garbled_netlist_fails(broken, words):
    with pytest.raises(MergeError, match=words):
        merge(broken, EXT, "top", PORTS)


def test_an_empty_extraction_fails():
    with pytest.raises(MergeError, match="no transistor"):
        merge(".subckt top\nC0 A B 1f\n.ends\n", EXT, "top", PORTS)


def test_a_missing_file_fails(tmp_path, capsys):
    spice = tmp_path / "cell.spice"
    spice.write_text(CELL)
    assert main([str(spice), str(tmp_path / "none.ext"), str(tmp_path / "out.spice"), "--top", "top", "--ports", " ".join(PORTS)]) == 1
    assert "merge:" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_the_command_writes_the_netlist(tmp_path):
    spice, ext, out = tmp_path / "cell.spice", tmp_path / "top.ext", tmp_path / "out.spice"
    spice.write_text(CELL)
    ext.write_text(EXT)
    assert main([str(spice), str(ext), str(out), "--top", "top", "--ports", " ".join(PORTS)]) == 0
    assert out.read_text().count("\nXMP") == 2
