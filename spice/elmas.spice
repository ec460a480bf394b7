* ELMAS latch-up guard

* The sequencer runs in Icarus through d_cosim. The deck that includes this file defines
* the model elmas_sequencer_vvp with the path of the compiled sequencer.

.subckt elmas VIN VSS VCORE IREF CLK RST_N TRIM3 TRIM2 TRIM1 TRIM0 VSENSE TRIP FAULT

* input pin loads
xcclk CLK VSS cparasitic C=10f
xcrst RST_N VSS cparasitic C=10f
xctrim3 TRIM3 VSS cparasitic C=10f
xctrim2 TRIM2 VSS cparasitic C=10f
xctrim1 TRIM1 VSS cparasitic C=10f
xctrim0 TRIM0 VSS cparasitic C=10f

* analog core
xcore VIN VSS VCORE IREF VSENSE SW_ON SW_FULL RAMP_HI PHI_AZ PHI_AMP
+ CODE3 CODE2 CODE1 CODE0 TRIP_RAW elmas_core
xctripraw TRIP_RAW VSS cparasitic C=10f

* logic inputs
* Both thresholds sit at half the supply: a gap between them passes x to Icarus,
* which takes 0 to x and x to 1 as two rising edges.
aadc [CLK RST_N TRIP_RAW TRIM3 TRIM2 TRIM1 TRIM0]
+ [clk_d rst_n_d trip_raw_d trim3_d trim2_d trim1_d trim0_d] elmas_adc
.model elmas_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* sequencer
asequencer [clk_d rst_n_d trip_raw_d trim3_d trim2_d trim1_d trim0_d]
+ [sw_on_d sw_full_d ramp_hi_d phi_az_d phi_amp_d trip_d fault_d code3_d code2_d code1_d code0_d]
+ elmas_sequencer_vvp

* logic outputs, into the leaves' own input inverters
adac [sw_on_d sw_full_d ramp_hi_d phi_az_d phi_amp_d trip_d fault_d code3_d code2_d code1_d code0_d]
+ [SW_ON SW_FULL RAMP_HI PHI_AZ PHI_AMP TRIP FAULT CODE3 CODE2 CODE1 CODE0] elmas_dac
.model elmas_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1p t_rise=2n t_fall=2n

.ends elmas
