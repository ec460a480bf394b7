v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Every resistor is made of identical rppd units of 714.3 ohm (w = 2 um), so only ratios set the threshold} -400 -240 0 0 0.3 0.3 {}
T {Ladder of 43 units from IREF to VSS, tap k at 28 + k units, sense resistor of 9 units} -400 -200 0 0 0.3 0.3 {}
T {Mux switches see taps of 0.2 V to 0.31 V with the gate at 0 V when off, so they leak only through junctions} -400 -160 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CODE0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=CODE1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CODE2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=CODE3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=RAMP_HI}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VIN}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {iopin.sym} -400 280 0 0 {name=p8 lab=SENSE}
C {opin.sym} -400 320 0 0 {name=p9 lab=REF}
C {ipin.sym} -400 360 0 0 {name=p10 lab=IREF}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RSA1 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=SENSE}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=SENSE_A1}
T {unit of 714.3 ohm at res_typ, l set by simulation} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RSA2 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=SENSE_A1}
C {lab_pin.sym} 420 30 0 0 {name=l4 lab=SENSE_A2}
T {sense unit, series} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RSA3 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l5 lab=SENSE_A2}
C {lab_pin.sym} 840 30 0 0 {name=l6 lab=SENSE_A3}
T {sense unit, series} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RSA4 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 lab=SENSE_A3}
C {lab_pin.sym} 1260 30 0 0 {name=l8 lab=SENSE_A4}
T {sense unit, series} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RSA5 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l9 lab=SENSE_A4}
C {lab_pin.sym} 1680 30 0 0 {name=l10 lab=SENSE_MID}
T {sense unit, parallel pair gives the half unit} 1740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RSA6 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l11 lab=SENSE_A4}
C {lab_pin.sym} 0 230 0 0 {name=l12 lab=SENSE_MID}
T {sense unit, parallel pair gives the half unit} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=RSB1 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=SENSE_MID}
C {lab_pin.sym} 420 230 0 0 {name=l14 lab=SENSE_B1}
T {sense unit, series} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 200 0 0 {name=RSB2 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 170 0 0 {name=l15 lab=SENSE_B1}
C {lab_pin.sym} 840 230 0 0 {name=l16 lab=SENSE_B2}
T {sense unit, series} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 200 0 0 {name=RSB3 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 170 0 0 {name=l17 lab=SENSE_B2}
C {lab_pin.sym} 1260 230 0 0 {name=l18 lab=SENSE_B3}
T {sense unit, series} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 200 0 0 {name=RSB4 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 170 0 0 {name=l19 lab=SENSE_B3}
C {lab_pin.sym} 1680 230 0 0 {name=l20 lab=SENSE_B4}
T {sense unit, series} 1740 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RSB5 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l21 lab=SENSE_B4}
C {lab_pin.sym} 0 430 0 0 {name=l22 lab=VSS}
T {sense unit, parallel pair gives the half unit} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=RSB6 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 370 0 0 {name=l23 lab=SENSE_B4}
C {lab_pin.sym} 420 430 0 0 {name=l24 lab=VSS}
T {sense unit, parallel pair gives the half unit} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 400 0 0 {name=RL0 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 370 0 0 {name=l25 lab=LADDER1}
C {lab_pin.sym} 840 430 0 0 {name=l26 lab=VSS}
T {ladder unit, same unit as the sense resistor} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 400 0 0 {name=RL1 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 370 0 0 {name=l27 lab=LADDER2}
C {lab_pin.sym} 1260 430 0 0 {name=l28 lab=LADDER1}
T {ladder unit} 1320 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 400 0 0 {name=RL2 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 370 0 0 {name=l29 lab=LADDER3}
C {lab_pin.sym} 1680 430 0 0 {name=l30 lab=LADDER2}
T {ladder unit} 1740 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RL3 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l31 lab=LADDER4}
C {lab_pin.sym} 0 630 0 0 {name=l32 lab=LADDER3}
T {ladder unit} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 600 0 0 {name=RL4 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 570 0 0 {name=l33 lab=LADDER5}
C {lab_pin.sym} 420 630 0 0 {name=l34 lab=LADDER4}
T {ladder unit} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 600 0 0 {name=RL5 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 570 0 0 {name=l35 lab=LADDER6}
C {lab_pin.sym} 840 630 0 0 {name=l36 lab=LADDER5}
T {ladder unit} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 600 0 0 {name=RL6 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 570 0 0 {name=l37 lab=LADDER7}
C {lab_pin.sym} 1260 630 0 0 {name=l38 lab=LADDER6}
T {ladder unit} 1320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 600 0 0 {name=RL7 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 570 0 0 {name=l39 lab=LADDER8}
C {lab_pin.sym} 1680 630 0 0 {name=l40 lab=LADDER7}
T {ladder unit} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RL8 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l41 lab=LADDER9}
C {lab_pin.sym} 0 830 0 0 {name=l42 lab=LADDER8}
T {ladder unit} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 800 0 0 {name=RL9 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 770 0 0 {name=l43 lab=LADDER10}
C {lab_pin.sym} 420 830 0 0 {name=l44 lab=LADDER9}
T {ladder unit} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 800 0 0 {name=RL10 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 770 0 0 {name=l45 lab=LADDER11}
C {lab_pin.sym} 840 830 0 0 {name=l46 lab=LADDER10}
T {ladder unit} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 800 0 0 {name=RL11 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 770 0 0 {name=l47 lab=LADDER12}
C {lab_pin.sym} 1260 830 0 0 {name=l48 lab=LADDER11}
T {ladder unit} 1320 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 800 0 0 {name=RL12 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 770 0 0 {name=l49 lab=LADDER13}
C {lab_pin.sym} 1680 830 0 0 {name=l50 lab=LADDER12}
T {ladder unit} 1740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RL13 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l51 lab=LADDER14}
C {lab_pin.sym} 0 1030 0 0 {name=l52 lab=LADDER13}
T {ladder unit} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1000 0 0 {name=RL14 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 970 0 0 {name=l53 lab=LADDER15}
C {lab_pin.sym} 420 1030 0 0 {name=l54 lab=LADDER14}
T {ladder unit} 480 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1000 0 0 {name=RL15 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 970 0 0 {name=l55 lab=LADDER16}
C {lab_pin.sym} 840 1030 0 0 {name=l56 lab=LADDER15}
T {ladder unit} 900 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1000 0 0 {name=RL16 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 970 0 0 {name=l57 lab=LADDER17}
C {lab_pin.sym} 1260 1030 0 0 {name=l58 lab=LADDER16}
T {ladder unit} 1320 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1000 0 0 {name=RL17 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 970 0 0 {name=l59 lab=LADDER18}
C {lab_pin.sym} 1680 1030 0 0 {name=l60 lab=LADDER17}
T {ladder unit} 1740 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RL18 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l61 lab=LADDER19}
C {lab_pin.sym} 0 1230 0 0 {name=l62 lab=LADDER18}
T {ladder unit} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1200 0 0 {name=RL19 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1170 0 0 {name=l63 lab=LADDER20}
C {lab_pin.sym} 420 1230 0 0 {name=l64 lab=LADDER19}
T {ladder unit} 480 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1200 0 0 {name=RL20 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1170 0 0 {name=l65 lab=LADDER21}
C {lab_pin.sym} 840 1230 0 0 {name=l66 lab=LADDER20}
T {ladder unit} 900 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1200 0 0 {name=RL21 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1170 0 0 {name=l67 lab=LADDER22}
C {lab_pin.sym} 1260 1230 0 0 {name=l68 lab=LADDER21}
T {ladder unit} 1320 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1200 0 0 {name=RL22 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1170 0 0 {name=l69 lab=LADDER23}
C {lab_pin.sym} 1680 1230 0 0 {name=l70 lab=LADDER22}
T {ladder unit} 1740 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RL23 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l71 lab=LADDER24}
C {lab_pin.sym} 0 1430 0 0 {name=l72 lab=LADDER23}
T {ladder unit} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1400 0 0 {name=RL24 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1370 0 0 {name=l73 lab=LADDER25}
C {lab_pin.sym} 420 1430 0 0 {name=l74 lab=LADDER24}
T {ladder unit} 480 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1400 0 0 {name=RL25 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1370 0 0 {name=l75 lab=LADDER26}
C {lab_pin.sym} 840 1430 0 0 {name=l76 lab=LADDER25}
T {ladder unit} 900 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1400 0 0 {name=RL26 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1370 0 0 {name=l77 lab=LADDER27}
C {lab_pin.sym} 1260 1430 0 0 {name=l78 lab=LADDER26}
T {ladder unit} 1320 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1400 0 0 {name=RL27 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1370 0 0 {name=l79 lab=TAP0}
C {lab_pin.sym} 1680 1430 0 0 {name=l80 lab=LADDER27}
T {ladder unit} 1740 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RL28 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l81 lab=TAP1}
C {lab_pin.sym} 0 1630 0 0 {name=l82 lab=TAP0}
T {ladder unit, same unit as the sense resistor} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1600 0 0 {name=RL29 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1570 0 0 {name=l83 lab=TAP2}
C {lab_pin.sym} 420 1630 0 0 {name=l84 lab=TAP1}
T {ladder unit} 480 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1600 0 0 {name=RL30 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1570 0 0 {name=l85 lab=TAP3}
C {lab_pin.sym} 840 1630 0 0 {name=l86 lab=TAP2}
T {ladder unit} 900 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1600 0 0 {name=RL31 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1570 0 0 {name=l87 lab=TAP4}
C {lab_pin.sym} 1260 1630 0 0 {name=l88 lab=TAP3}
T {ladder unit} 1320 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1600 0 0 {name=RL32 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1570 0 0 {name=l89 lab=TAP5}
C {lab_pin.sym} 1680 1630 0 0 {name=l90 lab=TAP4}
T {ladder unit} 1740 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RL33 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l91 lab=TAP6}
C {lab_pin.sym} 0 1830 0 0 {name=l92 lab=TAP5}
T {ladder unit} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1800 0 0 {name=RL34 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1770 0 0 {name=l93 lab=TAP7}
C {lab_pin.sym} 420 1830 0 0 {name=l94 lab=TAP6}
T {ladder unit} 480 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1800 0 0 {name=RL35 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1770 0 0 {name=l95 lab=TAP8}
C {lab_pin.sym} 840 1830 0 0 {name=l96 lab=TAP7}
T {ladder unit} 900 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1800 0 0 {name=RL36 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1770 0 0 {name=l97 lab=TAP9}
C {lab_pin.sym} 1260 1830 0 0 {name=l98 lab=TAP8}
T {ladder unit} 1320 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1800 0 0 {name=RL37 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1770 0 0 {name=l99 lab=TAP10}
C {lab_pin.sym} 1680 1830 0 0 {name=l100 lab=TAP9}
T {ladder unit} 1740 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RL38 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l101 lab=TAP11}
C {lab_pin.sym} 0 2030 0 0 {name=l102 lab=TAP10}
T {ladder unit} 60 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2000 0 0 {name=RL39 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1970 0 0 {name=l103 lab=TAP12}
C {lab_pin.sym} 420 2030 0 0 {name=l104 lab=TAP11}
T {ladder unit} 480 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2000 0 0 {name=RL40 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1970 0 0 {name=l105 lab=TAP13}
C {lab_pin.sym} 840 2030 0 0 {name=l106 lab=TAP12}
T {ladder unit} 900 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2000 0 0 {name=RL41 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1970 0 0 {name=l107 lab=TAP14}
C {lab_pin.sym} 1260 2030 0 0 {name=l108 lab=TAP13}
T {ladder unit} 1320 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2000 0 0 {name=RL42 w=2u l=5.257u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1970 0 0 {name=l109 lab=IREF}
C {lab_pin.sym} 1680 2030 0 0 {name=l110 lab=TAP14}
T {ladder unit} 1740 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNC0A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l111 lab=C0_B}
C {lab_pin.sym} -20 2200 0 0 {name=l112 lab=CODE0}
C {lab_pin.sym} 20 2230 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l114 lab=VSS}
T {input inverter, minimum length for low leakage off} 60 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2200 0 0 {name=MPC0A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2170 0 1 {name=l115 lab=VIN}
C {lab_pin.sym} 400 2200 0 0 {name=l116 lab=CODE0}
C {lab_pin.sym} 440 2230 0 1 {name=l117 lab=C0_B}
C {lab_pin.sym} 440 2200 0 1 {name=l118 lab=VIN}
T {input inverter, twice the NMOS width} 480 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2200 0 0 {name=MNC0B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2170 0 1 {name=l119 lab=C0_T}
C {lab_pin.sym} 820 2200 0 0 {name=l120 lab=C0_B}
C {lab_pin.sym} 860 2230 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 860 2200 0 1 {name=l122 lab=VSS}
T {second inverter restores the true phase} 900 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2200 0 0 {name=MPC0B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2170 0 1 {name=l123 lab=VIN}
C {lab_pin.sym} 1240 2200 0 0 {name=l124 lab=C0_B}
C {lab_pin.sym} 1280 2230 0 1 {name=l125 lab=C0_T}
C {lab_pin.sym} 1280 2200 0 1 {name=l126 lab=VIN}
T {second inverter} 1320 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2200 0 0 {name=MNC1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2170 0 1 {name=l127 lab=C1_B}
C {lab_pin.sym} 1660 2200 0 0 {name=l128 lab=CODE1}
C {lab_pin.sym} 1700 2230 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1700 2200 0 1 {name=l130 lab=VSS}
T {input inverter, minimum length for low leakage off} 1740 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPC1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l131 lab=VIN}
C {lab_pin.sym} -20 2400 0 0 {name=l132 lab=CODE1}
C {lab_pin.sym} 20 2430 0 1 {name=l133 lab=C1_B}
C {lab_pin.sym} 20 2400 0 1 {name=l134 lab=VIN}
T {input inverter, twice the NMOS width} 60 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2400 0 0 {name=MNC1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2370 0 1 {name=l135 lab=C1_T}
C {lab_pin.sym} 400 2400 0 0 {name=l136 lab=C1_B}
C {lab_pin.sym} 440 2430 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 440 2400 0 1 {name=l138 lab=VSS}
T {second inverter restores the true phase} 480 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2400 0 0 {name=MPC1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2370 0 1 {name=l139 lab=VIN}
C {lab_pin.sym} 820 2400 0 0 {name=l140 lab=C1_B}
C {lab_pin.sym} 860 2430 0 1 {name=l141 lab=C1_T}
C {lab_pin.sym} 860 2400 0 1 {name=l142 lab=VIN}
T {second inverter} 900 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2400 0 0 {name=MNC2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 1 {name=l143 lab=C2_B}
C {lab_pin.sym} 1240 2400 0 0 {name=l144 lab=CODE2}
C {lab_pin.sym} 1280 2430 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1280 2400 0 1 {name=l146 lab=VSS}
T {input inverter, minimum length for low leakage off} 1320 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2400 0 0 {name=MPC2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 1 {name=l147 lab=VIN}
C {lab_pin.sym} 1660 2400 0 0 {name=l148 lab=CODE2}
C {lab_pin.sym} 1700 2430 0 1 {name=l149 lab=C2_B}
C {lab_pin.sym} 1700 2400 0 1 {name=l150 lab=VIN}
T {input inverter, twice the NMOS width} 1740 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNC2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l151 lab=C2_T}
C {lab_pin.sym} -20 2600 0 0 {name=l152 lab=C2_B}
C {lab_pin.sym} 20 2630 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 20 2600 0 1 {name=l154 lab=VSS}
T {second inverter restores the true phase} 60 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2600 0 0 {name=MPC2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2570 0 1 {name=l155 lab=VIN}
C {lab_pin.sym} 400 2600 0 0 {name=l156 lab=C2_B}
C {lab_pin.sym} 440 2630 0 1 {name=l157 lab=C2_T}
C {lab_pin.sym} 440 2600 0 1 {name=l158 lab=VIN}
T {second inverter} 480 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2600 0 0 {name=MNC3A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2570 0 1 {name=l159 lab=C3_B}
C {lab_pin.sym} 820 2600 0 0 {name=l160 lab=CODE3}
C {lab_pin.sym} 860 2630 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 860 2600 0 1 {name=l162 lab=VSS}
T {input inverter, minimum length for low leakage off} 900 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2600 0 0 {name=MPC3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2570 0 1 {name=l163 lab=VIN}
C {lab_pin.sym} 1240 2600 0 0 {name=l164 lab=CODE3}
C {lab_pin.sym} 1280 2630 0 1 {name=l165 lab=C3_B}
C {lab_pin.sym} 1280 2600 0 1 {name=l166 lab=VIN}
T {input inverter, twice the NMOS width} 1320 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2600 0 0 {name=MNC3B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2570 0 1 {name=l167 lab=C3_T}
C {lab_pin.sym} 1660 2600 0 0 {name=l168 lab=C3_B}
C {lab_pin.sym} 1700 2630 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 1700 2600 0 1 {name=l170 lab=VSS}
T {second inverter restores the true phase} 1740 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MPC3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l171 lab=VIN}
C {lab_pin.sym} -20 2800 0 0 {name=l172 lab=C3_B}
C {lab_pin.sym} 20 2830 0 1 {name=l173 lab=C3_T}
C {lab_pin.sym} 20 2800 0 1 {name=l174 lab=VIN}
T {second inverter} 60 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2800 0 0 {name=MNRAMPA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2770 0 1 {name=l175 lab=RAMP_B}
C {lab_pin.sym} 400 2800 0 0 {name=l176 lab=RAMP_HI}
C {lab_pin.sym} 440 2830 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 440 2800 0 1 {name=l178 lab=VSS}
T {input inverter, minimum length for low leakage off} 480 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2800 0 0 {name=MPRAMPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2770 0 1 {name=l179 lab=VIN}
C {lab_pin.sym} 820 2800 0 0 {name=l180 lab=RAMP_HI}
C {lab_pin.sym} 860 2830 0 1 {name=l181 lab=RAMP_B}
C {lab_pin.sym} 860 2800 0 1 {name=l182 lab=VIN}
T {input inverter, twice the NMOS width} 900 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2800 0 0 {name=MNRAMPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2770 0 1 {name=l183 lab=RAMP_T}
C {lab_pin.sym} 1240 2800 0 0 {name=l184 lab=RAMP_B}
C {lab_pin.sym} 1280 2830 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1280 2800 0 1 {name=l186 lab=VSS}
T {second inverter restores the true phase} 1320 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2800 0 0 {name=MPRAMPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2770 0 1 {name=l187 lab=VIN}
C {lab_pin.sym} 1660 2800 0 0 {name=l188 lab=RAMP_B}
C {lab_pin.sym} 1700 2830 0 1 {name=l189 lab=RAMP_T}
C {lab_pin.sym} 1700 2800 0 1 {name=l190 lab=VIN}
T {second inverter} 1740 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MNRAMP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l191 lab=SENSE_MID}
C {lab_pin.sym} -20 3000 0 0 {name=l192 lab=RAMP_T}
C {lab_pin.sym} 20 3030 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=l194 lab=VSS}
T {47 ohm at ss_hot against 3.2 kohm, 70 nA off leakage at ff_hot} 60 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3000 0 0 {name=MNX0_0_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2970 0 1 {name=l195 lab=MUX1_0}
C {lab_pin.sym} 400 3000 0 0 {name=l196 lab=C0_B}
C {lab_pin.sym} 440 3030 0 1 {name=l197 lab=TAP0}
C {lab_pin.sym} 440 3000 0 1 {name=l198 lab=VSS}
T {mux switch, Ron well below the tap resistance} 480 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3000 0 0 {name=MNX0_0_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2970 0 1 {name=l199 lab=MUX1_0}
C {lab_pin.sym} 820 3000 0 0 {name=l200 lab=C0_T}
C {lab_pin.sym} 860 3030 0 1 {name=l201 lab=TAP1}
C {lab_pin.sym} 860 3000 0 1 {name=l202 lab=VSS}
T {mux switch} 900 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3000 0 0 {name=MNX0_1_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2970 0 1 {name=l203 lab=MUX1_1}
C {lab_pin.sym} 1240 3000 0 0 {name=l204 lab=C0_B}
C {lab_pin.sym} 1280 3030 0 1 {name=l205 lab=TAP2}
C {lab_pin.sym} 1280 3000 0 1 {name=l206 lab=VSS}
T {mux switch} 1320 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3000 0 0 {name=MNX0_1_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2970 0 1 {name=l207 lab=MUX1_1}
C {lab_pin.sym} 1660 3000 0 0 {name=l208 lab=C0_T}
C {lab_pin.sym} 1700 3030 0 1 {name=l209 lab=TAP3}
C {lab_pin.sym} 1700 3000 0 1 {name=l210 lab=VSS}
T {mux switch} 1740 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MNX0_2_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l211 lab=MUX1_2}
C {lab_pin.sym} -20 3200 0 0 {name=l212 lab=C0_B}
C {lab_pin.sym} 20 3230 0 1 {name=l213 lab=TAP4}
C {lab_pin.sym} 20 3200 0 1 {name=l214 lab=VSS}
T {mux switch} 60 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3200 0 0 {name=MNX0_2_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3170 0 1 {name=l215 lab=MUX1_2}
C {lab_pin.sym} 400 3200 0 0 {name=l216 lab=C0_T}
C {lab_pin.sym} 440 3230 0 1 {name=l217 lab=TAP5}
C {lab_pin.sym} 440 3200 0 1 {name=l218 lab=VSS}
T {mux switch} 480 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3200 0 0 {name=MNX0_3_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3170 0 1 {name=l219 lab=MUX1_3}
C {lab_pin.sym} 820 3200 0 0 {name=l220 lab=C0_B}
C {lab_pin.sym} 860 3230 0 1 {name=l221 lab=TAP6}
C {lab_pin.sym} 860 3200 0 1 {name=l222 lab=VSS}
T {mux switch} 900 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3200 0 0 {name=MNX0_3_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3170 0 1 {name=l223 lab=MUX1_3}
C {lab_pin.sym} 1240 3200 0 0 {name=l224 lab=C0_T}
C {lab_pin.sym} 1280 3230 0 1 {name=l225 lab=TAP7}
C {lab_pin.sym} 1280 3200 0 1 {name=l226 lab=VSS}
T {mux switch} 1320 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3200 0 0 {name=MNX0_4_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3170 0 1 {name=l227 lab=MUX1_4}
C {lab_pin.sym} 1660 3200 0 0 {name=l228 lab=C0_B}
C {lab_pin.sym} 1700 3230 0 1 {name=l229 lab=TAP8}
C {lab_pin.sym} 1700 3200 0 1 {name=l230 lab=VSS}
T {mux switch} 1740 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MNX0_4_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l231 lab=MUX1_4}
C {lab_pin.sym} -20 3400 0 0 {name=l232 lab=C0_T}
C {lab_pin.sym} 20 3430 0 1 {name=l233 lab=TAP9}
C {lab_pin.sym} 20 3400 0 1 {name=l234 lab=VSS}
T {mux switch} 60 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3400 0 0 {name=MNX0_5_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3370 0 1 {name=l235 lab=MUX1_5}
C {lab_pin.sym} 400 3400 0 0 {name=l236 lab=C0_B}
C {lab_pin.sym} 440 3430 0 1 {name=l237 lab=TAP10}
C {lab_pin.sym} 440 3400 0 1 {name=l238 lab=VSS}
T {mux switch} 480 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3400 0 0 {name=MNX0_5_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3370 0 1 {name=l239 lab=MUX1_5}
C {lab_pin.sym} 820 3400 0 0 {name=l240 lab=C0_T}
C {lab_pin.sym} 860 3430 0 1 {name=l241 lab=TAP11}
C {lab_pin.sym} 860 3400 0 1 {name=l242 lab=VSS}
T {mux switch} 900 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3400 0 0 {name=MNX0_6_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3370 0 1 {name=l243 lab=MUX1_6}
C {lab_pin.sym} 1240 3400 0 0 {name=l244 lab=C0_B}
C {lab_pin.sym} 1280 3430 0 1 {name=l245 lab=TAP12}
C {lab_pin.sym} 1280 3400 0 1 {name=l246 lab=VSS}
T {mux switch} 1320 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3400 0 0 {name=MNX0_6_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3370 0 1 {name=l247 lab=MUX1_6}
C {lab_pin.sym} 1660 3400 0 0 {name=l248 lab=C0_T}
C {lab_pin.sym} 1700 3430 0 1 {name=l249 lab=TAP13}
C {lab_pin.sym} 1700 3400 0 1 {name=l250 lab=VSS}
T {mux switch} 1740 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MNX0_7_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l251 lab=MUX1_7}
C {lab_pin.sym} -20 3600 0 0 {name=l252 lab=C0_B}
C {lab_pin.sym} 20 3630 0 1 {name=l253 lab=TAP14}
C {lab_pin.sym} 20 3600 0 1 {name=l254 lab=VSS}
T {mux switch} 60 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3600 0 0 {name=MNX0_7_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3570 0 1 {name=l255 lab=MUX1_7}
C {lab_pin.sym} 400 3600 0 0 {name=l256 lab=C0_T}
C {lab_pin.sym} 440 3630 0 1 {name=l257 lab=IREF}
C {lab_pin.sym} 440 3600 0 1 {name=l258 lab=VSS}
T {mux switch} 480 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3600 0 0 {name=MNX1_0_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3570 0 1 {name=l259 lab=MUX2_0}
C {lab_pin.sym} 820 3600 0 0 {name=l260 lab=C1_B}
C {lab_pin.sym} 860 3630 0 1 {name=l261 lab=MUX1_0}
C {lab_pin.sym} 860 3600 0 1 {name=l262 lab=VSS}
T {mux switch, Ron well below the tap resistance} 900 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3600 0 0 {name=MNX1_0_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3570 0 1 {name=l263 lab=MUX2_0}
C {lab_pin.sym} 1240 3600 0 0 {name=l264 lab=C1_T}
C {lab_pin.sym} 1280 3630 0 1 {name=l265 lab=MUX1_1}
C {lab_pin.sym} 1280 3600 0 1 {name=l266 lab=VSS}
T {mux switch} 1320 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3600 0 0 {name=MNX1_1_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3570 0 1 {name=l267 lab=MUX2_1}
C {lab_pin.sym} 1660 3600 0 0 {name=l268 lab=C1_B}
C {lab_pin.sym} 1700 3630 0 1 {name=l269 lab=MUX1_2}
C {lab_pin.sym} 1700 3600 0 1 {name=l270 lab=VSS}
T {mux switch} 1740 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=MNX1_1_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l271 lab=MUX2_1}
C {lab_pin.sym} -20 3800 0 0 {name=l272 lab=C1_T}
C {lab_pin.sym} 20 3830 0 1 {name=l273 lab=MUX1_3}
C {lab_pin.sym} 20 3800 0 1 {name=l274 lab=VSS}
T {mux switch} 60 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3800 0 0 {name=MNX1_2_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3770 0 1 {name=l275 lab=MUX2_2}
C {lab_pin.sym} 400 3800 0 0 {name=l276 lab=C1_B}
C {lab_pin.sym} 440 3830 0 1 {name=l277 lab=MUX1_4}
C {lab_pin.sym} 440 3800 0 1 {name=l278 lab=VSS}
T {mux switch} 480 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3800 0 0 {name=MNX1_2_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3770 0 1 {name=l279 lab=MUX2_2}
C {lab_pin.sym} 820 3800 0 0 {name=l280 lab=C1_T}
C {lab_pin.sym} 860 3830 0 1 {name=l281 lab=MUX1_5}
C {lab_pin.sym} 860 3800 0 1 {name=l282 lab=VSS}
T {mux switch} 900 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3800 0 0 {name=MNX1_3_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3770 0 1 {name=l283 lab=MUX2_3}
C {lab_pin.sym} 1240 3800 0 0 {name=l284 lab=C1_B}
C {lab_pin.sym} 1280 3830 0 1 {name=l285 lab=MUX1_6}
C {lab_pin.sym} 1280 3800 0 1 {name=l286 lab=VSS}
T {mux switch} 1320 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3800 0 0 {name=MNX1_3_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3770 0 1 {name=l287 lab=MUX2_3}
C {lab_pin.sym} 1660 3800 0 0 {name=l288 lab=C1_T}
C {lab_pin.sym} 1700 3830 0 1 {name=l289 lab=MUX1_7}
C {lab_pin.sym} 1700 3800 0 1 {name=l290 lab=VSS}
T {mux switch} 1740 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=MNX2_0_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l291 lab=MUX3_0}
C {lab_pin.sym} -20 4000 0 0 {name=l292 lab=C2_B}
C {lab_pin.sym} 20 4030 0 1 {name=l293 lab=MUX2_0}
C {lab_pin.sym} 20 4000 0 1 {name=l294 lab=VSS}
T {mux switch, Ron well below the tap resistance} 60 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4000 0 0 {name=MNX2_0_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3970 0 1 {name=l295 lab=MUX3_0}
C {lab_pin.sym} 400 4000 0 0 {name=l296 lab=C2_T}
C {lab_pin.sym} 440 4030 0 1 {name=l297 lab=MUX2_1}
C {lab_pin.sym} 440 4000 0 1 {name=l298 lab=VSS}
T {mux switch} 480 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4000 0 0 {name=MNX2_1_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3970 0 1 {name=l299 lab=MUX3_1}
C {lab_pin.sym} 820 4000 0 0 {name=l300 lab=C2_B}
C {lab_pin.sym} 860 4030 0 1 {name=l301 lab=MUX2_2}
C {lab_pin.sym} 860 4000 0 1 {name=l302 lab=VSS}
T {mux switch} 900 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 4000 0 0 {name=MNX2_1_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3970 0 1 {name=l303 lab=MUX3_1}
C {lab_pin.sym} 1240 4000 0 0 {name=l304 lab=C2_T}
C {lab_pin.sym} 1280 4030 0 1 {name=l305 lab=MUX2_3}
C {lab_pin.sym} 1280 4000 0 1 {name=l306 lab=VSS}
T {mux switch} 1320 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4000 0 0 {name=MNX3_0_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3970 0 1 {name=l307 lab=REF}
C {lab_pin.sym} 1660 4000 0 0 {name=l308 lab=C3_B}
C {lab_pin.sym} 1700 4030 0 1 {name=l309 lab=MUX3_0}
C {lab_pin.sym} 1700 4000 0 1 {name=l310 lab=VSS}
T {mux switch, Ron well below the tap resistance} 1740 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MNX3_0_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l311 lab=REF}
C {lab_pin.sym} -20 4200 0 0 {name=l312 lab=C3_T}
C {lab_pin.sym} 20 4230 0 1 {name=l313 lab=MUX3_1}
C {lab_pin.sym} 20 4200 0 1 {name=l314 lab=VSS}
T {mux switch} 60 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 4200 0 0 {name=CWSENSE model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 420 4170 0 0 {name=l315 lab=SENSE}
C {lab_pin.sym} 420 4230 0 0 {name=l316 lab=VSS}
T {sense line from the switch} 480 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 4200 0 0 {name=CWREF model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 840 4170 0 0 {name=l317 lab=REF}
C {lab_pin.sym} 840 4230 0 0 {name=l318 lab=VSS}
T {reference line to the comparator} 900 4180 0 0 0.2 0.2 {}
