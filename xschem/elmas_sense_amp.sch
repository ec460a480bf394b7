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
C {lab_pin.sym} 1280 170 0 1 {name=l33 lab=VBN}
C {lab_pin.sym} 1240 200 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 1280 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1280 200 0 1 {name=l36 lab=VSS}
T {bias unit, 1 uA from the bias cell} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MNBC l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l37 lab=IB}
C {lab_pin.sym} 1660 200 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 1700 230 0 1 {name=l39 lab=VBN}
C {lab_pin.sym} 1700 200 0 1 {name=l40 lab=VSS}
T {stacked diode, long so the cascode gate leaves 0.2 V on the units at ff_hot} 1740 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNT l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=TAIL0}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 20 430 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=VSS}
T {main tail, 8 units for 8 uA} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=MNTC l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l45 lab=TAIL}
C {lab_pin.sym} 400 400 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 440 430 0 1 {name=l47 lab=TAIL0}
C {lab_pin.sym} 440 400 0 1 {name=l48 lab=VSS}
T {tail cascode, NMOS output resistance is poor here} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MNTN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l49 lab=TAILN}
C {lab_pin.sym} 820 400 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 860 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 860 400 0 1 {name=l52 lab=VSS}
T {nulling tail, one unit; no cascode room under the nulling pair} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=MN6 l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=l53 lab=OUT2}
C {lab_pin.sym} 1240 400 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 1280 430 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1280 400 0 1 {name=l56 lab=VSS}
T {second-stage sink, 5 uA; uncascoded to keep the low swing} 1320 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MN5D l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l57 lab=VREF0}
C {lab_pin.sym} 1660 400 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 1700 430 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1700 400 0 1 {name=l60 lab=VSS}
T {dummy branch, 1 uA} 1740 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN5DC l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l61 lab=VREF}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=IB}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=VREF0}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=VSS}
T {dummy branch cascode} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MNPB l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l65 lab=VBP0}
C {lab_pin.sym} 400 600 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 440 630 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 440 600 0 1 {name=l68 lab=VSS}
T {2 uA into the folding-source diode} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MNPBC l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l69 lab=VBP}
C {lab_pin.sym} 820 600 0 0 {name=l70 lab=IB}
C {lab_pin.sym} 860 630 0 1 {name=l71 lab=VBP0}
C {lab_pin.sym} 860 600 0 1 {name=l72 lab=VSS}
T {cascode of the above} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=MNPC l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l73 lab=VBPC0}
C {lab_pin.sym} 1240 600 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 1280 630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1280 600 0 1 {name=l76 lab=VSS}
T {1 uA into the PMOS cascode diode} 1320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MNPCC l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l77 lab=VBPC}
C {lab_pin.sym} 1660 600 0 0 {name=l78 lab=IB}
C {lab_pin.sym} 1700 630 0 1 {name=l79 lab=VBPC0}
C {lab_pin.sym} 1700 600 0 1 {name=l80 lab=VSS}
T {cascode of the above} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPB l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l81 lab=VIN}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=VBP}
C {lab_pin.sym} 20 830 0 1 {name=l83 lab=VBP}
C {lab_pin.sym} 20 800 0 1 {name=l84 lab=VIN}
T {folding-source diode, 2 fingers of the folding unit} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=MPC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 1 {name=l85 lab=VIN}
C {lab_pin.sym} 400 800 0 0 {name=l86 lab=VBPC}
C {lab_pin.sym} 440 830 0 1 {name=l87 lab=VBPC}
C {lab_pin.sym} 440 800 0 1 {name=l88 lab=VIN}
T {cascode gate diode, narrow so the folding sources keep 0.17 V} 480 780 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1700 770 0 1 {name=l97 lab=VREP}
C {lab_pin.sym} 1660 800 0 0 {name=l98 lab=amp}
C {lab_pin.sym} 1700 830 0 1 {name=l99 lab=GA}
C {lab_pin.sym} 1700 800 0 1 {name=l100 lab=VSS}
T {input link, transmission gate, passes a low VREP in RAMP} 1740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=SIAP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l101 lab=GA}
C {lab_pin.sym} -20 1000 0 0 {name=l102 lab=ampb}
C {lab_pin.sym} 20 1030 0 1 {name=l103 lab=VREP}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1000 0 0 {name=M1A l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 970 0 1 {name=l113 lab=FA}
C {lab_pin.sym} 1240 1000 0 0 {name=l114 lab=GA}
C {lab_pin.sym} 1280 1030 0 1 {name=l115 lab=TAIL}
C {lab_pin.sym} 1280 1000 0 1 {name=l116 lab=VSS}
T {main pair, VREP side; W/L of 2 keeps 0.37 V of Vgs for fold headroom at ff_hot} 1320 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1000 0 0 {name=M1B l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=l117 lab=FB}
C {lab_pin.sym} 1660 1000 0 0 {name=l118 lab=GB}
C {lab_pin.sym} 1700 1030 0 1 {name=l119 lab=TAIL}
C {lab_pin.sym} 1700 1000 0 1 {name=l120 lab=VSS}
T {main pair, VCORE side} 1740 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M2A l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l121 lab=FB}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=NA}
C {lab_pin.sym} 20 1230 0 1 {name=l123 lab=TAILN}
C {lab_pin.sym} 20 1200 0 1 {name=l124 lab=VSS}
T {nulling pair, 0.5 uA each for about a tenth of the main gm} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1200 0 0 {name=M2B l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 1 {name=l125 lab=FA}
C {lab_pin.sym} 400 1200 0 0 {name=l126 lab=NB}
C {lab_pin.sym} 440 1230 0 1 {name=l127 lab=TAILN}
C {lab_pin.sym} 440 1200 0 1 {name=l128 lab=VSS}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1200 0 0 {name=M4A l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l137 lab=FA}
C {lab_pin.sym} 1660 1200 0 0 {name=l138 lab=VBPC}
C {lab_pin.sym} 1700 1230 0 1 {name=l139 lab=CA}
C {lab_pin.sym} 1700 1200 0 1 {name=l140 lab=VIN}
T {folded cascode, 1 uA} 1740 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M4B l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l141 lab=FB}
C {lab_pin.sym} -20 1400 0 0 {name=l142 lab=VBPC}
C {lab_pin.sym} 20 1430 0 1 {name=l143 lab=O1}
C {lab_pin.sym} 20 1400 0 1 {name=l144 lab=VIN}
T {folded cascode, output side} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1400 0 0 {name=M8A l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1370 0 1 {name=l145 lab=CA}
C {lab_pin.sym} 400 1400 0 0 {name=l146 lab=IB}
C {lab_pin.sym} 440 1430 0 1 {name=l147 lab=SA}
C {lab_pin.sym} 440 1400 0 1 {name=l148 lab=VSS}
T {mirror cascode} 480 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1400 0 0 {name=M8B l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1370 0 1 {name=l149 lab=O1}
C {lab_pin.sym} 820 1400 0 0 {name=l150 lab=IB}
C {lab_pin.sym} 860 1430 0 1 {name=l151 lab=SB}
C {lab_pin.sym} 860 1400 0 1 {name=l152 lab=VSS}
T {mirror cascode, output side} 900 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1400 0 0 {name=M7A l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1370 0 1 {name=l153 lab=SA}
C {lab_pin.sym} 1240 1400 0 0 {name=l154 lab=CA}
C {lab_pin.sym} 1280 1430 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1280 1400 0 1 {name=l156 lab=VSS}
T {low-voltage cascode mirror} 1320 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1400 0 0 {name=M7B l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 1 {name=l157 lab=SB}
C {lab_pin.sym} 1660 1400 0 0 {name=l158 lab=CA}
C {lab_pin.sym} 1700 1430 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1700 1400 0 1 {name=l160 lab=VSS}
T {low-voltage cascode mirror} 1740 1380 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1800 0 0 {name=M5D l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1770 0 1 {name=l181 lab=VIN}
C {lab_pin.sym} 400 1800 0 0 {name=l182 lab=VREF}
C {lab_pin.sym} 440 1830 0 1 {name=l183 lab=VREF}
C {lab_pin.sym} 440 1800 0 1 {name=l184 lab=VIN}
T {dummy of one second-stage finger at its current density} 480 1780 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1680 1770 0 0 {name=l193 lab=VIN}
C {lab_pin.sym} 1680 1830 0 0 {name=l194 lab=X2}
T {C_h2, 0.5 pF hold of the second-stage input} 1740 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M5 l=1u w=2.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l195 lab=VIN}
C {lab_pin.sym} -20 2000 0 0 {name=l196 lab=X2}
C {lab_pin.sym} 20 2030 0 1 {name=l197 lab=OUT2}
C {lab_pin.sym} 20 2000 0 1 {name=l198 lab=VIN}
T {second stage, 5 uA; strong inversion keeps O1 0.45 V below VIN at ff_hot} 60 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2000 0 0 {name=RZ w=0.5u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1970 0 0 {name=l199 lab=X2}
C {lab_pin.sym} 420 2030 0 0 {name=l200 lab=XZ}
T {30 kohm, a few times 1/gm of the second stage, puts a left-half-plane zero near the saturated-replica crossover} 480 1980 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 0 2170 0 0 {name=l211 lab=VIN}
C {lab_pin.sym} 0 2230 0 0 {name=l212 lab=FG}
T {C_hold, 1 pF to VIN, so supply steps reach gate and source alike} 60 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2200 0 0 {name=MPF l=0.4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2170 0 1 {name=l213 lab=VREP}
C {lab_pin.sym} 400 2200 0 0 {name=l214 lab=FG}
C {lab_pin.sym} 440 2230 0 1 {name=l215 lab=SENSE}
C {lab_pin.sym} 440 2200 0 1 {name=l216 lab=VIN}
T {follower; L of 0.4 um keeps its gate 0.45 V below VIN at 35 uA, ff_hot} 480 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2200 0 0 {name=CWREP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 840 2170 0 0 {name=l217 lab=VREP}
C {lab_pin.sym} 840 2230 0 0 {name=l218 lab=VSS}
T {VREP line from the replica Kelvin tap} 900 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2200 0 0 {name=CWCORE model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 2170 0 0 {name=l219 lab=GB}
C {lab_pin.sym} 1260 2230 0 0 {name=l220 lab=VSS}
T {VCORE sense line after its switch} 1320 2180 0 0 0.2 0.2 {}
