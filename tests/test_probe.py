"""Loop-break probe insertion"""

import pytest

from elmas.probe import ProbeError, hold_nodes, insert_probe

NETLIST = """* cells
.subckt amp IN OUT VIN VSS
XS6N OUT2 amp FG VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XS6P OUT2 ampb FG VIN sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XCHOLD VIN FG cap_cmim w=26u l=26u m=1
XMPF OUT FG IN VIN sg13_lv_pmos w=10u l=0.4u ng=2 m=1
XCAZA NA VSS cap_cmim w=26u l=26u m=1
.ends
.subckt other A B
XS6N A B A B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


def test_probe_splits_the_drivers_only():
    text = insert_probe(NETLIST, "amp", "FG", ["XS6N", "XS6P"])
    body = text.split(".subckt other")[0]
    assert "XS6N OUT2 amp FG_drive VSS" in body
    assert "XS6P OUT2 ampb FG_drive VIN" in body
    assert "XCHOLD VIN FG cap_cmim" in body
    assert "XMPF OUT FG IN VIN" in body
    assert "vprobe FG FG_drive dc 0 ac {probe_vac}" in body
    assert "iprobe 0 FG_drive dc 0 ac {probe_iac}" in body
    # the other subcircuit keeps its own device of the same name
    assert "XS6N A B A B" in text.split(".subckt other")[1]


def test_probe_of_a_missing_driver_fails():
    with pytest.raises(ProbeError, match="XS5N"):
        insert_probe(NETLIST, "amp", "FG", ["XS6N", "XS5N"])


def test_probe_on_a_node_the_driver_misses_fails():
    with pytest.raises(ProbeError):
        insert_probe(NETLIST, "amp", "NA", ["XS6N"])


def test_probe_of_a_missing_subckt_fails():
    with pytest.raises(ProbeError, match="no subcircuit"):
        insert_probe(NETLIST, "elmas_sense_amp", "FG", ["XS6N"])


def test_hold_adds_sources():
    text = hold_nodes(NETLIST, "amp", ["NA"])
    assert "rhold_NA NA hold_NA 1" in text
    assert "vhold_NA hold_NA 0 {hold_NA}" in text
    with pytest.raises(ProbeError):
        hold_nodes(NETLIST, "amp", ["NB"])
