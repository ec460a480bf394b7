* ELMAS analog core

.subckt elmas_core VIN VSS VCORE IREF VSENSE SW_ON SW_FULL RAMP_HI PHI_AZ PHI_AMP
+ CODE3 CODE2 CODE1 CODE0 TRIP_RAW

* bias currents, 1 uA each
xbias VIN VSS IB_SA IB_CMP IB_GD elmas_bias

* switch, replica and driver
xswitch GATE VIN VCORE VREP VCORE_SENSE elmas_switch
xdriver SW_ON SW_FULL IB_GD VIN VSS GATE VCORE elmas_gate_driver

* sense loop
xsense PHI_AZ PHI_AMP IB_SA VIN VSS VCORE_SENSE VREP VSENSE VREP elmas_sense_amp

* threshold
xreference CODE0 CODE1 CODE2 CODE3 RAMP_HI VIN VSS VSENSE REF IREF elmas_reference
xcomparator VSENSE REF IB_CMP VIN VSS TRIP_RAW elmas_comparator

.ends elmas_core
