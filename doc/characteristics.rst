.. Written by benches/datasheet.py from CI run of commit fe7ac19 (.ci/run on a clean clone); do not edit.

============================================================ ======== ================== ======= ==== ============= ==================================
Parameter                                                    Min      Typ                Max     Unit Limit         Source                            
============================================================ ======== ================== ======= ==== ============= ==================================
Trip threshold after trim, 3 sigma                           39.18    39.43 / 41.13      41.39   mA   36 to 44      extracted                         
IREF in use against IREF at trim, within the threshold limit -8.12                       6.31    %                  from the row above                
Threshold error at code 8 before trim, 3 sigma               -5.025   -3.868 / 6.749     9.146   %    -15 to 15     extracted                         
Sense amplifier offset after auto-zero, 3 sigma              -0.158   -0.08708 / 0.01874 0.05974 mV   -1 to 1       extracted                         
Residual offset change against 27 C and 1.2 V, 3 sigma       -0.06202                    0.02957 mV   -0.25 to 0.25 extracted                         
Model threshold against the transistors                      -0.1888  -0.04521           0.088   %    -3 to 3       model                             
Trip response, 10 to 200 mA step in a hold window            0.9008   0.96               1.05    us   at most 2     extracted                         
Cut with CLK stopped, 20 to 80 mA step, to 10% of the peak   0.5771   0.5771             0.7287  us   at most 2     extracted                         
Turn-off of 200 mA, 90% to 10%                               26.66    30.26              33.53   ns   20 to 40      extracted                         
VIN peak over the source at the trip                         0.7903   1.016              1.143   %    at most 10    extracted                         
Switch drop at 20 mA                                         5.407    8.117              11.84   mV   at most 50    extracted                         
Sense loop phase margin at 1 mA                              89.33    90.04              90.93   deg  at least 45   extracted                         
Sense loop phase margin at 35 mA                             87.3     88.05              88.76   deg  at least 45   extracted                         
Nulling loop phase margin                                    72.76    75.4               76.75   deg  at least 45   extracted                         
Phase margin, replica saturated in RAMP                      55.68    69.27              75.99   deg  at least 45   extracted                         
First-stage gain                                             61.41    66.19              67.5    dB   at least 60   extracted                         
Comparator delay at 10% overdrive                            125      150.3              188.6   ns   at most 300   schematic                         
Core error 20 us after retry from a latched SCR              0.2045   0.3373             0.5453  %    at most 2     extracted                         
False trips, 0 to 20 mA steps and restart                    0        0 / 0              0            at most 0     extracted                         
VCORE settled before SW_FULL at the retry                    6.408    7.028              7.64    us   at least 0    extracted                         
Bias settling after supply ramps and dips                    0        0.103 / 0          0.303   us   at most 20    schematic                         
Quiescent current, analog blocks and logic                   61.69    61.69              61.69   uA   at most 80    extracted                         
Noise, rms share of the switch drop at 40 mA                                                     %    at most 0.33  estimate, not measured in this run
============================================================ ======== ================== ======= ==== ============= ==================================
