"""Nulling loop bench helpers"""

import pytest

from benches.amp_stability import BenchError, deck, ports
from elmas.probe import ProbeError, switches_on

NETLIST = """* extracted
.subckt elmas_sense_amp PHI_AZ PHI_AMP IB VIN VSS VCORE VREP SENSE VREP_SENSE
X0 O1 az NA VSS sg13_lv_nmos w=0.5u l=0.13u
X1 NA azb O1 VIN sg13_lv_pmos w=0.5u l=0.13u
X2 VREF az NB VSS sg13_lv_nmos w=0.5u l=0.13u
X3 NA amp O1 VSS sg13_lv_nmos w=0.5u l=0.13u
X4 FB NA TAILN VSS sg13_lv_nmos w=2u l=2u
C0 NA VSS cap_cmim w=26u l=26u
.ends
.subckt elmas_bias VIN VSS IB_SA IB_CMP IB_GD
.ends
"""


def test_switches_are_found_by_connection():
    print("both halves of the transmission gate on NA, not the pair's gate or the other switch")
    assert switches_on(NETLIST, "elmas_sense_amp", "NA", ("az", "azb")) == ["X0", "X1"]
    assert switches_on(NETLIST, "elmas_sense_amp", "NB", ("az", "azb")) == ["X2"]


def test_missing_switch_fails():
    with pytest.raises(ProbeError):
        switches_on(NETLIST, "elmas_sense_amp", "NA", ("phi",))
    with pytest.raises(ProbeError):
        switches_on(NETLIST, "elmas_other", "NA", ("az",))


def test_node_is_spelled_as_the_netlist_does():
    from elmas.probe import spelled
    lower = NETLIST.replace(" NA ", " na ").replace(" NB ", " nb ")
    assert spelled(lower, "elmas_sense_amp", "NA") == "na"
    assert spelled(NETLIST, "elmas_sense_amp", "na") == "NA"
    with pytest.raises(ProbeError):
        spelled(NETLIST, "elmas_sense_amp", "FG")


def test_deck_follows_the_port_order():
    sense = ports(NETLIST, "elmas_sense_amp")
    bias = ports(NETLIST, "elmas_bias")
    text = deck("header.spice", "", sense, bias)
    assert "xsense VIN 0 IB_SA VIN 0 VIN VIN SENSE VIN elmas_sense_amp" in text
    assert "xbias VIN 0 IB_SA 0 0 elmas_bias" in text
    with pytest.raises(BenchError):
        deck("header.spice", "", sense + ["EXTRA"], bias)
