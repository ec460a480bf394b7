v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA with an NMOS folded-cascode first stage, an auxiliary nulling pair and a PMOS follower} -400 -280 0 0 0.3 0.3 {}
T {PHI_AZ: inputs shorted to VIN, first-stage output nulled onto C_az against a dummy of the second-stage input} -400 -240 0 0 0.3 0.3 {}
T {PHI_AMP low: second-stage input held on C_h2 and follower gate held on C_hold, so zeroing never moves the follower} -400 -200 0 0 0.3 0.3 {}
T {Ratioed devices are repeated fingers of one unit, because narrow-width effects spoil plain W ratios in this PDK} -400 -160 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=PHI_AZ}
C {ipin.sym} -400 40 0 0 {name=p2 lab=PHI_AMP}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IB}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VIN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VCORE}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VREP}
C {opin.sym} -400 280 0 0 {name=p8 lab=SENSE}
C {ipin.sym} -400 320 0 0 {name=p9 lab=VREP_SENSE}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=azb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PHI_AZ}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input inverter, PHI_AZ} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=PHI_AZ}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=azb}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VIN}
T {input inverter, PHI_AZ} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=az}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=azb}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {true phase for the switches} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=azb}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=az}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VIN}
T {true phase for the switches} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=ampb}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=PHI_AMP}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {input inverter, PHI_AMP} 1740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=PHI_AMP}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=ampb}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=VIN}
T {input inverter, PHI_AMP} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l25 lab=amp}
C {lab_pin.sym} 400 200 0 0 {name=l26 lab=ampb}
C {lab_pin.sym} 440 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 440 200 0 1 {name=l28 lab=VSS}
T {true phase for the switches} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l29 lab=VIN}
C {lab_pin.sym} 820 200 0 0 {name=l30 lab=ampb}
C {lab_pin.sym} 860 230 0 1 {name=l31 lab=amp}
C {lab_pin.sym} 860 200 0 1 {name=l32 lab=VIN}
T {true phase for the switches} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l1004 lab=IB}
C {lab_pin.sym} 1240 200 0 0 {name=l1005 lab=IB}
C {lab_pin.sym} 1280 230 0 1 {name=l1006 lab=VSS}
C {lab_pin.sym} 1280 200 0 1 {name=l1007 lab=VSS}
T {bias unit, 1 uA from the bias cell; every sink below is a repeat of it} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 200 0 0 {name=RP w=0.5u l=430u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 170 0 0 {name=l1092 lab=VIN}
C {lab_pin.sym} 1680 230 0 0 {name=l1093 lab=PR}
T {1.8 times the bias cell's resistor; 0.2 V to 0.25 V over the folding sources} 1740 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNT l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1008 lab=TAIL}
C {lab_pin.sym} -20 400 0 0 {name=l1009 lab=IB}
C {lab_pin.sym} 20 430 0 1 {name=l1010 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l1011 lab=VSS}
T {main tail, 8 units for 8 uA; no cascode, the thick-oxide pair leaves 0.26 V at ss_cold} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MPN l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l1096 lab=VIN}
C {lab_pin.sym} 400 400 0 0 {name=l1097 lab=VBP}
C {lab_pin.sym} 440 430 0 1 {name=l1098 lab=VCN}
C {lab_pin.sym} 440 400 0 1 {name=l1099 lab=VIN}
T {1 uA into the NMOS cascode reference} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MNTN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l1012 lab=TAILN}
C {lab_pin.sym} 820 400 0 0 {name=l1013 lab=IB}
C {lab_pin.sym} 860 430 0 1 {name=l1014 lab=VSS}
C {lab_pin.sym} 860 400 0 1 {name=l1015 lab=VSS}
T {nulling tail, one unit} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=MN6 l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=l1016 lab=OUT2}
C {lab_pin.sym} 1240 400 0 0 {name=l1017 lab=IB}
C {lab_pin.sym} 1280 430 0 1 {name=l1018 lab=VSS}
C {lab_pin.sym} 1280 400 0 1 {name=l1019 lab=VSS}
T {second-stage sink, 5 uA; uncascoded to keep the low swing} 1320 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MN5D l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l1020 lab=VREF}
C {lab_pin.sym} 1660 400 0 0 {name=l1021 lab=IB}
C {lab_pin.sym} 1700 430 0 1 {name=l1022 lab=VSS}
C {lab_pin.sym} 1700 400 0 1 {name=l1023 lab=VSS}
T {dummy sink, one fifth of the second stage, drain at the second stage's level} 1740 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MCN l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l1100 lab=VCN}
C {lab_pin.sym} -20 600 0 0 {name=l1101 lab=VCN}
C {lab_pin.sym} 20 630 0 1 {name=l1102 lab=NR}
C {lab_pin.sym} 20 600 0 1 {name=l1103 lab=VSS}
T {cascode reference at the output cascodes' density, so SA and SB sit at NR} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MNPB l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l1024 lab=VBP}
C {lab_pin.sym} 400 600 0 0 {name=l1025 lab=IB}
C {lab_pin.sym} 440 630 0 1 {name=l1026 lab=VSS}
C {lab_pin.sym} 440 600 0 1 {name=l1027 lab=VSS}
T {2 uA into the folding-source diode} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 600 0 0 {name=RN w=0.5u l=340u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 570 0 0 {name=l1104 lab=NR}
C {lab_pin.sym} 840 630 0 0 {name=l1105 lab=VSS}
T {0.2 V over the mirror; tracks the bias cell's resistor} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=MNPC l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l1028 lab=VBPC}
C {lab_pin.sym} 1240 600 0 0 {name=l1029 lab=IB}
C {lab_pin.sym} 1280 630 0 1 {name=l1030 lab=VSS}
C {lab_pin.sym} 1280 600 0 1 {name=l1031 lab=VSS}
T {1 uA into the PMOS cascode reference} 1320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPB l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l81 lab=VIN}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=VBP}
C {lab_pin.sym} 20 830 0 1 {name=l83 lab=VBP}
C {lab_pin.sym} 20 800 0 1 {name=l84 lab=VIN}
T {folding-source diode, 2 fingers of the folding unit} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=MPC l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 1 {name=l1032 lab=PR}
C {lab_pin.sym} 400 800 0 0 {name=l1033 lab=VBPC}
C {lab_pin.sym} 440 830 0 1 {name=l1034 lab=VBPC}
C {lab_pin.sym} 440 800 0 1 {name=l1035 lab=VIN}
T {cascode reference at the cascodes' density, so FA sits at PR} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=SZA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l89 lab=VIN}
C {lab_pin.sym} 820 800 0 0 {name=l90 lab=azb}
C {lab_pin.sym} 860 830 0 1 {name=l91 lab=GA}
C {lab_pin.sym} 860 800 0 1 {name=l92 lab=VIN}
T {input short to VIN while zeroing} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 800 0 0 {name=SZB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 770 0 1 {name=l93 lab=VIN}
C {lab_pin.sym} 1240 800 0 0 {name=l94 lab=azb}
C {lab_pin.sym} 1280 830 0 1 {name=l95 lab=GB}
C {lab_pin.sym} 1280 800 0 1 {name=l96 lab=VIN}
T {input short to VIN while zeroing} 1320 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 800 0 0 {name=SIAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l97 lab=VREP_SENSE}
C {lab_pin.sym} 1660 800 0 0 {name=l98 lab=amp}
C {lab_pin.sym} 1700 830 0 1 {name=l99 lab=GA}
C {lab_pin.sym} 1700 800 0 1 {name=l100 lab=VSS}
T {input link, transmission gate, passes a low VREP in RAMP} 1740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=SIAP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l101 lab=GA}
C {lab_pin.sym} -20 1000 0 0 {name=l102 lab=ampb}
C {lab_pin.sym} 20 1030 0 1 {name=l103 lab=VREP_SENSE}
C {lab_pin.sym} 20 1000 0 1 {name=l104 lab=VIN}
T {input link} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=SIBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 1 {name=l105 lab=VCORE}
C {lab_pin.sym} 400 1000 0 0 {name=l106 lab=amp}
C {lab_pin.sym} 440 1030 0 1 {name=l107 lab=GB}
C {lab_pin.sym} 440 1000 0 1 {name=l108 lab=VSS}
T {input link, passes VCORE near 0 V at restart} 480 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1000 0 0 {name=SIBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l109 lab=GB}
C {lab_pin.sym} 820 1000 0 0 {name=l110 lab=ampb}
C {lab_pin.sym} 860 1030 0 1 {name=l111 lab=VCORE}
C {lab_pin.sym} 860 1000 0 1 {name=l112 lab=VIN}
T {input link} 900 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1000 0 0 {name=M1A l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 970 0 1 {name=l1036 lab=FA}
C {lab_pin.sym} 1240 1000 0 0 {name=l1037 lab=GA}
C {lab_pin.sym} 1280 1030 0 1 {name=l1038 lab=TAIL}
C {lab_pin.sym} 1280 1000 0 1 {name=l1039 lab=VSS}
T {main pair, thick oxide: its 0.7 V Vgs at VIN leaves the pair 0.25 V over saturation at ff_hot} 1320 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1000 0 0 {name=M1B l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=l1040 lab=FB}
C {lab_pin.sym} 1660 1000 0 0 {name=l1041 lab=GB}
C {lab_pin.sym} 1700 1030 0 1 {name=l1042 lab=TAIL}
C {lab_pin.sym} 1700 1000 0 1 {name=l1043 lab=VSS}
T {main pair, VCORE side} 1740 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M2A l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l1044 lab=FB}
C {lab_pin.sym} -20 1200 0 0 {name=l1045 lab=NA}
C {lab_pin.sym} 20 1230 0 1 {name=l1046 lab=TAILN}
C {lab_pin.sym} 20 1200 0 1 {name=l1047 lab=VSS}
T {nulling pair, 0.5 uA each, wide so the nulling tail keeps 60 mV at ss_cold} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1200 0 0 {name=M2B l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 1 {name=l1048 lab=FA}
C {lab_pin.sym} 400 1200 0 0 {name=l1049 lab=NB}
C {lab_pin.sym} 440 1230 0 1 {name=l1050 lab=TAILN}
C {lab_pin.sym} 440 1200 0 1 {name=l1051 lab=VSS}
T {nulling pair, crossed drains give negative feedback from O1} 480 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1200 0 0 {name=M3A l=2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l129 lab=VIN}
C {lab_pin.sym} 820 1200 0 0 {name=l130 lab=VBP}
C {lab_pin.sym} 860 1230 0 1 {name=l131 lab=FA}
C {lab_pin.sym} 860 1200 0 1 {name=l132 lab=VIN}
T {folding source, 6 uA, wide for 0.15 V saturation} 900 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1200 0 0 {name=M3B l=2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 1 {name=l133 lab=VIN}
C {lab_pin.sym} 1240 1200 0 0 {name=l134 lab=VBP}
C {lab_pin.sym} 1280 1230 0 1 {name=l135 lab=FB}
C {lab_pin.sym} 1280 1200 0 1 {name=l136 lab=VIN}
T {folding source} 1320 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1200 0 0 {name=M4A l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l1052 lab=FA}
C {lab_pin.sym} 1660 1200 0 0 {name=l1053 lab=VBPC}
C {lab_pin.sym} 1700 1230 0 1 {name=l1054 lab=CA}
C {lab_pin.sym} 1700 1200 0 1 {name=l1055 lab=VIN}
T {folded cascode, 1.5 uA} 1740 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M4B l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l1056 lab=FB}
C {lab_pin.sym} -20 1400 0 0 {name=l1057 lab=VBPC}
C {lab_pin.sym} 20 1430 0 1 {name=l1058 lab=O1}
C {lab_pin.sym} 20 1400 0 1 {name=l1059 lab=VIN}
T {folded cascode, output side} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1400 0 0 {name=M8A l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1370 0 1 {name=l1060 lab=CA}
C {lab_pin.sym} 400 1400 0 0 {name=l1061 lab=VCN}
C {lab_pin.sym} 440 1430 0 1 {name=l1062 lab=SA}
C {lab_pin.sym} 440 1400 0 1 {name=l1063 lab=VSS}
T {mirror cascode, gate from the low-voltage cascode reference} 480 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1400 0 0 {name=M8B l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1370 0 1 {name=l1064 lab=O1}
C {lab_pin.sym} 820 1400 0 0 {name=l1065 lab=VCN}
C {lab_pin.sym} 860 1430 0 1 {name=l1066 lab=SB}
C {lab_pin.sym} 860 1400 0 1 {name=l1067 lab=VSS}
T {output cascode} 900 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1400 0 0 {name=M7A l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1370 0 1 {name=l1068 lab=SA}
C {lab_pin.sym} 1240 1400 0 0 {name=l1069 lab=CA}
C {lab_pin.sym} 1280 1430 0 1 {name=l1070 lab=VSS}
C {lab_pin.sym} 1280 1400 0 1 {name=l1071 lab=VSS}
T {mirror, thick oxide: its Vgs leaves room for the cascode above SA at ff_hot} 1320 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1400 0 0 {name=M7B l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 1 {name=l1072 lab=SB}
C {lab_pin.sym} 1660 1400 0 0 {name=l1073 lab=CA}
C {lab_pin.sym} 1700 1430 0 1 {name=l1074 lab=VSS}
C {lab_pin.sym} 1700 1400 0 1 {name=l1075 lab=VSS}
T {mirror, output side} 1740 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=SNAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l161 lab=O1}
C {lab_pin.sym} -20 1600 0 0 {name=l162 lab=az}
C {lab_pin.sym} 20 1630 0 1 {name=l163 lab=NA}
C {lab_pin.sym} 20 1600 0 1 {name=l164 lab=VSS}
T {nulling switch, O1 onto C_az} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1600 0 0 {name=SNAP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1570 0 1 {name=l165 lab=NA}
C {lab_pin.sym} 400 1600 0 0 {name=l166 lab=azb}
C {lab_pin.sym} 440 1630 0 1 {name=l167 lab=O1}
C {lab_pin.sym} 440 1600 0 1 {name=l168 lab=VIN}
T {nulling switch} 480 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=SNBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l169 lab=VREF}
C {lab_pin.sym} 820 1600 0 0 {name=l170 lab=az}
C {lab_pin.sym} 860 1630 0 1 {name=l171 lab=NB}
C {lab_pin.sym} 860 1600 0 1 {name=l172 lab=VSS}
T {nulling switch, same as its twin so injection cancels} 900 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1600 0 0 {name=SNBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l173 lab=NB}
C {lab_pin.sym} 1240 1600 0 0 {name=l174 lab=azb}
C {lab_pin.sym} 1280 1630 0 1 {name=l175 lab=VREF}
C {lab_pin.sym} 1280 1600 0 1 {name=l176 lab=VIN}
T {nulling switch} 1320 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1600 0 0 {name=CAZA model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1570 0 0 {name=l177 lab=NA}
C {lab_pin.sym} 1680 1630 0 0 {name=l178 lab=VSS}
T {C_az, 1 pF: injection of 0.2 fC moves it 0.2 mV, a tenth of that at the input} 1740 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CAZB model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l179 lab=NB}
C {lab_pin.sym} 0 1830 0 0 {name=l180 lab=VSS}
T {C_az twin} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1800 0 0 {name=M5D l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1770 0 1 {name=l1076 lab=VIN}
C {lab_pin.sym} 400 1800 0 0 {name=l1077 lab=VREF}
C {lab_pin.sym} 440 1830 0 1 {name=l1078 lab=VREF}
C {lab_pin.sym} 440 1800 0 1 {name=l1079 lab=VIN}
T {dummy of one second-stage finger at its current density and drain voltage} 480 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1800 0 0 {name=S5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1770 0 1 {name=l185 lab=O1}
C {lab_pin.sym} 820 1800 0 0 {name=l186 lab=amp}
C {lab_pin.sym} 860 1830 0 1 {name=l187 lab=X2}
C {lab_pin.sym} 860 1800 0 1 {name=l188 lab=VSS}
T {stage link, open while zeroing} 900 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1800 0 0 {name=S5P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1770 0 1 {name=l189 lab=X2}
C {lab_pin.sym} 1240 1800 0 0 {name=l190 lab=ampb}
C {lab_pin.sym} 1280 1830 0 1 {name=l191 lab=O1}
C {lab_pin.sym} 1280 1800 0 1 {name=l192 lab=VIN}
T {stage link} 1320 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1800 0 0 {name=CH2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1770 0 0 {name=l193 lab=X2}
C {lab_pin.sym} 1680 1830 0 0 {name=l194 lab=VIN}
T {C_h2, 0.5 pF hold of the second-stage input, X2 on the top plate away from the substrate} 1740 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M5 l=1u w=3u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l1080 lab=VIN}
C {lab_pin.sym} -20 2000 0 0 {name=l1081 lab=X2}
C {lab_pin.sym} 20 2030 0 1 {name=l1082 lab=OUT2}
C {lab_pin.sym} 20 2000 0 1 {name=l1083 lab=VIN}
T {second stage, 5 uA; strong inversion keeps X2 0.5 V below VIN at ff_hot} 60 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2000 0 0 {name=RZ w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1970 0 0 {name=l1088 lab=X2}
C {lab_pin.sym} 420 2030 0 0 {name=l1089 lab=XZ}
T {40 kohm, a few times 1/gm of the second stage, puts a left-half-plane zero near the saturated-replica crossover} 480 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2000 0 0 {name=CC model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1970 0 0 {name=l201 lab=XZ}
C {lab_pin.sym} 840 2030 0 0 {name=l202 lab=OUT2}
T {Miller cap, 1.35 pF; more slows the loop enough to false-trip at the end of RAMP} 900 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2000 0 0 {name=S6N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1970 0 1 {name=l203 lab=OUT2}
C {lab_pin.sym} 1240 2000 0 0 {name=l204 lab=amp}
C {lab_pin.sym} 1280 2030 0 1 {name=l205 lab=FG}
C {lab_pin.sym} 1280 2000 0 1 {name=l206 lab=VSS}
T {output link, wide to keep its pole out of the loop} 1320 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2000 0 0 {name=S6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1970 0 1 {name=l207 lab=FG}
C {lab_pin.sym} 1660 2000 0 0 {name=l208 lab=ampb}
C {lab_pin.sym} 1700 2030 0 1 {name=l209 lab=OUT2}
C {lab_pin.sym} 1700 2000 0 1 {name=l210 lab=VIN}
T {output link} 1740 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CHOLD model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l211 lab=FG}
C {lab_pin.sym} 0 2230 0 0 {name=l212 lab=VIN}
T {C_hold, 1 pF to VIN, so supply steps reach gate and source alike; FG on the top plate} 60 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2200 0 0 {name=MPF l=0.4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2170 0 1 {name=l1084 lab=VREP}
C {lab_pin.sym} 400 2200 0 0 {name=l1085 lab=FG}
C {lab_pin.sym} 440 2230 0 1 {name=l1086 lab=SENSE}
C {lab_pin.sym} 440 2200 0 1 {name=l1087 lab=VIN}
T {follower; narrow so its gate sits 0.2 V below VIN at 1 uA, ff_hot} 480 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2200 0 0 {name=CWREP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 840 2170 0 0 {name=l217 lab=VREP}
C {lab_pin.sym} 840 2230 0 0 {name=l218 lab=VSS}
T {VREP line from the replica Kelvin tap} 900 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2200 0 0 {name=CWCORE model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 2170 0 0 {name=l219 lab=GB}
C {lab_pin.sym} 1260 2230 0 0 {name=l220 lab=VSS}
T {VCORE sense line after its switch} 1320 2180 0 0 0.2 0.2 {}
