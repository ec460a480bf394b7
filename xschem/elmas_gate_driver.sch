v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {In soft start the IB mirror discharges GATE, and C_M to VCORE turns the sink current into the VCORE slew} -400 -240 0 0 0.3 0.3 {}
T {A kick sink speeds the gate down to the switch threshold, and the detector MPDET of 8 switch fingers ends it near 0.5 mA of switch current} -400 -200 0 0 0.3 0.3 {}
T {The pull-up turns on only after both pull-downs are off, and the pull-downs only after the pull-up is off} -400 -160 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=SW_ON}
C {ipin.sym} -400 40 0 0 {name=p2 lab=SW_FULL}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IB}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VIN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {opin.sym} -400 200 0 0 {name=p6 lab=GATE}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VCORE}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNONA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ON_B}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SW_ON}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input inverter} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MPONA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=SW_ON}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=ON_B}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VIN}
T {input inverter, twice the NMOS width} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MNFULA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=FULL_B}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=SW_FULL}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {input inverter} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MPFULA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=SW_FULL}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=FULL_B}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VIN}
T {input inverter} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNPDE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=PD_EN}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=ON_B}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {NOR, minimum size} 1740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNPDE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=PD_EN}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=PU_ON}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=VSS}
T {NOR} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=MPPDE1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} 400 200 0 0 {name=l26 lab=ON_B}
C {lab_pin.sym} 440 230 0 1 {name=l27 lab=PD_ENX}
C {lab_pin.sym} 440 200 0 1 {name=l28 lab=VIN}
T {NOR, series PMOS at four times the NMOS width} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MPPDE2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l29 lab=PD_ENX}
C {lab_pin.sym} 820 200 0 0 {name=l30 lab=PU_ON}
C {lab_pin.sym} 860 230 0 1 {name=l31 lab=PD_EN}
C {lab_pin.sym} 860 200 0 1 {name=l32 lab=VIN}
T {NOR} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MNPDEB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l33 lab=PD_EN_B}
C {lab_pin.sym} 1240 200 0 0 {name=l34 lab=PD_EN}
C {lab_pin.sym} 1280 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1280 200 0 1 {name=l36 lab=VSS}
T {inverter} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MPPDEB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l37 lab=VIN}
C {lab_pin.sym} 1660 200 0 0 {name=l38 lab=PD_EN}
C {lab_pin.sym} 1700 230 0 1 {name=l39 lab=PD_EN_B}
C {lab_pin.sym} 1700 200 0 1 {name=l40 lab=VIN}
T {inverter} 1740 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNFG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=FULL_GATE}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=PD_EN_B}
C {lab_pin.sym} 20 430 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=VSS}
T {NOR} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=MNFG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l45 lab=FULL_GATE}
C {lab_pin.sym} 400 400 0 0 {name=l46 lab=FULL_B}
C {lab_pin.sym} 440 430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 440 400 0 1 {name=l48 lab=VSS}
T {NOR} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=MPFG1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l49 lab=VIN}
C {lab_pin.sym} 820 400 0 0 {name=l50 lab=PD_EN_B}
C {lab_pin.sym} 860 430 0 1 {name=l51 lab=FULL_GATEX}
C {lab_pin.sym} 860 400 0 1 {name=l52 lab=VIN}
T {NOR, series PMOS} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 400 0 0 {name=MPFG2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=l53 lab=FULL_GATEX}
C {lab_pin.sym} 1240 400 0 0 {name=l54 lab=FULL_B}
C {lab_pin.sym} 1280 430 0 1 {name=l55 lab=FULL_GATE}
C {lab_pin.sym} 1280 400 0 1 {name=l56 lab=VIN}
T {NOR} 1320 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MNPDO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l57 lab=PD_OFF}
C {lab_pin.sym} 1660 400 0 0 {name=l58 lab=PD_EN}
C {lab_pin.sym} 1700 430 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1700 400 0 1 {name=l60 lab=VSS}
T {NOR skewed low, so PD_OFF rises only below the NMOS threshold} 1740 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNPDO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l61 lab=PD_OFF}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=FULL_GATE}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=VSS}
T {NOR skewed low} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MPPDO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 400 600 0 0 {name=l66 lab=PD_EN}
C {lab_pin.sym} 440 630 0 1 {name=l67 lab=PD_OFFX}
C {lab_pin.sym} 440 600 0 1 {name=l68 lab=VIN}
T {NOR, weak series PMOS} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MPPDO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l69 lab=PD_OFFX}
C {lab_pin.sym} 820 600 0 0 {name=l70 lab=FULL_GATE}
C {lab_pin.sym} 860 630 0 1 {name=l71 lab=PD_OFF}
C {lab_pin.sym} 860 600 0 1 {name=l72 lab=VIN}
T {NOR, weak series PMOS} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=MNPDOD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l73 lab=PD_OFF_B}
C {lab_pin.sym} 1240 600 0 0 {name=l74 lab=PD_OFF}
C {lab_pin.sym} 1280 630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1280 600 0 1 {name=l76 lab=VSS}
T {delay inverter} 1320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=MPPDOD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l77 lab=VIN}
C {lab_pin.sym} 1660 600 0 0 {name=l78 lab=PD_OFF}
C {lab_pin.sym} 1700 630 0 1 {name=l79 lab=PD_OFF_B}
C {lab_pin.sym} 1700 600 0 1 {name=l80 lab=VIN}
T {delay inverter} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNPDOD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l81 lab=PD_OFF_D}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=PD_OFF_B}
C {lab_pin.sym} 20 830 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l84 lab=VSS}
T {delay inverter} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=MPPDOD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 1 {name=l85 lab=VIN}
C {lab_pin.sym} 400 800 0 0 {name=l86 lab=PD_OFF_B}
C {lab_pin.sym} 440 830 0 1 {name=l87 lab=PD_OFF_D}
C {lab_pin.sym} 440 800 0 1 {name=l88 lab=VIN}
T {delay inverter} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MNPG1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l89 lab=PU_GATE}
C {lab_pin.sym} 820 800 0 0 {name=l90 lab=ON_B}
C {lab_pin.sym} 860 830 0 1 {name=l91 lab=PU_GATEX}
C {lab_pin.sym} 860 800 0 1 {name=l92 lab=VSS}
T {NAND, series NMOS sized to switch the pull-up in a few ns} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 800 0 0 {name=MNPG2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 770 0 1 {name=l93 lab=PU_GATEX}
C {lab_pin.sym} 1240 800 0 0 {name=l94 lab=PD_OFF_D}
C {lab_pin.sym} 1280 830 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1280 800 0 1 {name=l96 lab=VSS}
T {NAND} 1320 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 800 0 0 {name=MPPG1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l97 lab=VIN}
C {lab_pin.sym} 1660 800 0 0 {name=l98 lab=ON_B}
C {lab_pin.sym} 1700 830 0 1 {name=l99 lab=PU_GATE}
C {lab_pin.sym} 1700 800 0 1 {name=l100 lab=VIN}
T {NAND} 1740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPPG2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l101 lab=VIN}
C {lab_pin.sym} -20 1000 0 0 {name=l102 lab=PD_OFF_D}
C {lab_pin.sym} 20 1030 0 1 {name=l103 lab=PU_GATE}
C {lab_pin.sym} 20 1000 0 1 {name=l104 lab=VIN}
T {NAND} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=MNPUO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 1 {name=l105 lab=PU_OFF1}
C {lab_pin.sym} 400 1000 0 0 {name=l106 lab=PU_GATE}
C {lab_pin.sym} 440 1030 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 440 1000 0 1 {name=l108 lab=VSS}
T {weak NMOS raises the trip point toward the pull-up threshold} 480 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1000 0 0 {name=MPPUO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l109 lab=VIN}
C {lab_pin.sym} 820 1000 0 0 {name=l110 lab=PU_GATE}
C {lab_pin.sym} 860 1030 0 1 {name=l111 lab=PU_OFF1}
C {lab_pin.sym} 860 1000 0 1 {name=l112 lab=VIN}
T {inverter skewed high} 900 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1000 0 0 {name=MNPUO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 970 0 1 {name=l113 lab=PU_OFF2}
C {lab_pin.sym} 1240 1000 0 0 {name=l114 lab=PU_OFF1}
C {lab_pin.sym} 1280 1030 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1280 1000 0 1 {name=l116 lab=VSS}
T {delay inverter} 1320 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1000 0 0 {name=MPPUO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=l117 lab=VIN}
C {lab_pin.sym} 1660 1000 0 0 {name=l118 lab=PU_OFF1}
C {lab_pin.sym} 1700 1030 0 1 {name=l119 lab=PU_OFF2}
C {lab_pin.sym} 1700 1000 0 1 {name=l120 lab=VIN}
T {delay inverter} 1740 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNPUON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l121 lab=PU_ON}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=PU_OFF2}
C {lab_pin.sym} 20 1230 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l124 lab=VSS}
T {delay inverter} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1200 0 0 {name=MPPUON l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 1 {name=l125 lab=VIN}
C {lab_pin.sym} 400 1200 0 0 {name=l126 lab=PU_OFF2}
C {lab_pin.sym} 440 1230 0 1 {name=l127 lab=PU_ON}
C {lab_pin.sym} 440 1200 0 1 {name=l128 lab=VIN}
T {delay inverter} 480 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1200 0 0 {name=MPU l=0.5u w=250u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l129 lab=VIN}
C {lab_pin.sym} 820 1200 0 0 {name=l130 lab=PBIAS}
C {lab_pin.sym} 860 1230 0 1 {name=l131 lab=GATE}
C {lab_pin.sym} 860 1200 0 1 {name=l132 lab=VIN}
T {pull-up limited to 1.25 mA, 125 times MPPD: it cuts 200 mA in about 30 ns instead of 2 ns, so 1 nH of package lifts VIN by about 1%, and still holds GATE against C_M while VCORE collapses} 900 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1200 0 0 {name=MNFULL l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 1 {name=l133 lab=GATE}
C {lab_pin.sym} 1240 1200 0 0 {name=l134 lab=FULL_GATE}
C {lab_pin.sym} 1280 1230 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1280 1200 0 1 {name=l136 lab=VSS}
T {full pull-down, GATE at VSS for the lowest switch resistance} 1320 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=MNIB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l137 lab=IB}
C {lab_pin.sym} 1660 1200 0 0 {name=l138 lab=IB}
C {lab_pin.sym} 1700 1230 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1700 1200 0 1 {name=l140 lab=VSS}
T {diode for IB, long channel for mirror accuracy} 1740 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNSINK l=2u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l141 lab=SINK}
C {lab_pin.sym} -20 1400 0 0 {name=l142 lab=IB}
C {lab_pin.sym} 20 1430 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l144 lab=VSS}
T {mirror of 10 units, 10 uA with C_M sets 0.5 V/us at tt} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1400 0 0 {name=MNSSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1370 0 1 {name=l145 lab=GATE}
C {lab_pin.sym} 400 1400 0 0 {name=l146 lab=PD_EN}
C {lab_pin.sym} 440 1430 0 1 {name=l147 lab=SINK}
C {lab_pin.sym} 440 1400 0 1 {name=l148 lab=VSS}
T {sink switch, minimum length for low leakage off} 480 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1400 0 0 {name=MPDET l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1370 0 1 {name=l149 lab=VIN}
C {lab_pin.sym} 820 1400 0 0 {name=l150 lab=GATE}
C {lab_pin.sym} 860 1430 0 1 {name=l151 lab=DET}
C {lab_pin.sym} 860 1400 0 1 {name=l152 lab=VIN}
T {8 switch fingers, DET rises near 0.5 mA of switch current} 900 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1400 0 0 {name=MNDET l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1370 0 1 {name=l153 lab=DETX}
C {lab_pin.sym} 1240 1400 0 0 {name=l154 lab=IB}
C {lab_pin.sym} 1280 1430 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1280 1400 0 1 {name=l156 lab=VSS}
T {one mirror unit, sets the kick end point} 1320 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1400 0 0 {name=MNDSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 1 {name=l157 lab=DET}
C {lab_pin.sym} 1660 1400 0 0 {name=l158 lab=FULL_B}
C {lab_pin.sym} 1700 1430 0 1 {name=l159 lab=DETX}
C {lab_pin.sym} 1700 1400 0 1 {name=l160 lab=VSS}
T {cuts the detector current once SW_FULL is high} 1740 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNDETB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l161 lab=DET_B}
C {lab_pin.sym} -20 1600 0 0 {name=l162 lab=DET}
C {lab_pin.sym} 20 1630 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l164 lab=VSS}
T {inverter} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1600 0 0 {name=MPDETB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1570 0 1 {name=l165 lab=VIN}
C {lab_pin.sym} 400 1600 0 0 {name=l166 lab=DET}
C {lab_pin.sym} 440 1630 0 1 {name=l167 lab=DET_B}
C {lab_pin.sym} 440 1600 0 1 {name=l168 lab=VIN}
T {inverter} 480 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=MNKN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l169 lab=KICK_N}
C {lab_pin.sym} 820 1600 0 0 {name=l170 lab=PD_EN}
C {lab_pin.sym} 860 1630 0 1 {name=l171 lab=KICK_NX}
C {lab_pin.sym} 860 1600 0 1 {name=l172 lab=VSS}
T {NAND} 900 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1600 0 0 {name=MNKN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l173 lab=KICK_NX}
C {lab_pin.sym} 1240 1600 0 0 {name=l174 lab=DET_B}
C {lab_pin.sym} 1280 1630 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1280 1600 0 1 {name=l176 lab=VSS}
T {NAND} 1320 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1600 0 0 {name=MPKN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 1 {name=l177 lab=VIN}
C {lab_pin.sym} 1660 1600 0 0 {name=l178 lab=PD_EN}
C {lab_pin.sym} 1700 1630 0 1 {name=l179 lab=KICK_N}
C {lab_pin.sym} 1700 1600 0 1 {name=l180 lab=VIN}
T {NAND} 1740 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPKN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l181 lab=VIN}
C {lab_pin.sym} -20 1800 0 0 {name=l182 lab=DET_B}
C {lab_pin.sym} 20 1830 0 1 {name=l183 lab=KICK_N}
C {lab_pin.sym} 20 1800 0 1 {name=l184 lab=VIN}
T {NAND} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1800 0 0 {name=MNKICK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1770 0 1 {name=l185 lab=KICK}
C {lab_pin.sym} 400 1800 0 0 {name=l186 lab=KICK_N}
C {lab_pin.sym} 440 1830 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 440 1800 0 1 {name=l188 lab=VSS}
T {inverter} 480 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1800 0 0 {name=MPKICK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1770 0 1 {name=l189 lab=VIN}
C {lab_pin.sym} 820 1800 0 0 {name=l190 lab=KICK_N}
C {lab_pin.sym} 860 1830 0 1 {name=l191 lab=KICK}
C {lab_pin.sym} 860 1800 0 1 {name=l192 lab=VIN}
T {inverter} 900 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1800 0 0 {name=MNKSINK l=2u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1770 0 1 {name=l193 lab=KSINK}
C {lab_pin.sym} 1240 1800 0 0 {name=l194 lab=IB}
C {lab_pin.sym} 1280 1830 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1280 1800 0 1 {name=l196 lab=VSS}
T {mirror of 30 units, shortens the gate fall to the switch threshold} 1320 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1800 0 0 {name=MNKSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1770 0 1 {name=l197 lab=GATE}
C {lab_pin.sym} 1660 1800 0 0 {name=l198 lab=KICK}
C {lab_pin.sym} 1700 1830 0 1 {name=l199 lab=KSINK}
C {lab_pin.sym} 1700 1800 0 1 {name=l200 lab=VSS}
T {kick switch} 1740 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CM1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l201 lab=GATE}
C {lab_pin.sym} 0 2030 0 0 {name=l202 lab=VCORE}
T {C_M part 1 of 4, 20 pF in all sets 0.5 V/us with the 10 uA sink} 60 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2000 0 0 {name=CM2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l203 lab=GATE}
C {lab_pin.sym} 420 2030 0 0 {name=l204 lab=VCORE}
T {C_M part 2 of 4, 20 pF in all sets 0.5 V/us with the 10 uA sink} 480 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2000 0 0 {name=CM3 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1970 0 0 {name=l205 lab=GATE}
C {lab_pin.sym} 840 2030 0 0 {name=l206 lab=VCORE}
T {C_M part 3 of 4, 20 pF in all sets 0.5 V/us with the 10 uA sink} 900 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2000 0 0 {name=CM4 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1970 0 0 {name=l207 lab=GATE}
C {lab_pin.sym} 1260 2030 0 0 {name=l208 lab=VCORE}
T {C_M part 4 of 4, 20 pF in all sets 0.5 V/us with the 10 uA sink} 1320 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2000 0 0 {name=CWGATE model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1680 1970 0 0 {name=l209 lab=GATE}
C {lab_pin.sym} 1680 2030 0 0 {name=l210 lab=VSS}
T {GATE line to the switch} 1740 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPPD l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l211 lab=VIN}
C {lab_pin.sym} -20 2200 0 0 {name=l212 lab=PBIAS}
C {lab_pin.sym} 20 2230 0 1 {name=l213 lab=PBIAS}
C {lab_pin.sym} 20 2200 0 1 {name=l214 lab=VIN}
T {pull-up mirror diode, same length as MPU} 60 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2200 0 0 {name=MNPUEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2170 0 1 {name=l215 lab=PBIAS}
C {lab_pin.sym} 400 2200 0 0 {name=l216 lab=PU_OFF1}
C {lab_pin.sym} 440 2230 0 1 {name=l217 lab=PUX}
C {lab_pin.sym} 440 2200 0 1 {name=l218 lab=VSS}
T {feeds the mirror only while the pull-up is on} 480 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2200 0 0 {name=MNPUS l=2u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2170 0 1 {name=l219 lab=PUX}
C {lab_pin.sym} 820 2200 0 0 {name=l220 lab=IB}
C {lab_pin.sym} 860 2230 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 860 2200 0 1 {name=l222 lab=VSS}
T {mirror of 10 units, 10 uA into MPPD} 900 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2200 0 0 {name=MPPBO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2170 0 1 {name=l223 lab=VIN}
C {lab_pin.sym} 1240 2200 0 0 {name=l224 lab=PU_OFF1}
C {lab_pin.sym} 1280 2230 0 1 {name=l225 lab=PBIAS}
C {lab_pin.sym} 1280 2200 0 1 {name=l226 lab=VIN}
T {parks PBIAS at VIN, wide enough to turn MPU off within a few ns} 1320 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2200 0 0 {name=MPKEEP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2170 0 1 {name=l227 lab=VIN}
C {lab_pin.sym} 1660 2200 0 0 {name=l228 lab=PU_GATE}
C {lab_pin.sym} 1700 2230 0 1 {name=l229 lab=GATE}
C {lab_pin.sym} 1700 2200 0 1 {name=l230 lab=VIN}
T {weak keeper, holds the switch off while the bias starts} 1740 2180 0 0 0.2 0.2 {}
