v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Main switch of 1000 fingers, 5 um each at minimum length, in 20 rows of 50} -400 -240 0 0 0.3 0.3 {}
T {The replica is one finger of the same row, so it reads 1/1000 of the core current} -400 -200 0 0 0.3 0.3 {}
T {Dummies on both sides of the replica keep its finger in the same surroundings as the main fingers} -400 -160 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=GATE}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VIN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VCORE}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VREP}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VCORE_SENSE}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VCORE}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {row 1, R_on near 0.6 ohm for all rows at ss_hot} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP1 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=GATE}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=VCORE}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VIN}
T {row 2} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP2 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=GATE}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VCORE}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VIN}
T {row 3} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP3 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=GATE}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VCORE}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VIN}
T {row 4} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MP4 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=GATE}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=VCORE}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VIN}
T {row 5} 1740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP5 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=GATE}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=VCORE}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=VIN}
T {row 6} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=MP6 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} 400 200 0 0 {name=l26 lab=GATE}
C {lab_pin.sym} 440 230 0 1 {name=l27 lab=VCORE}
C {lab_pin.sym} 440 200 0 1 {name=l28 lab=VIN}
T {row 7} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MP7 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l29 lab=VIN}
C {lab_pin.sym} 820 200 0 0 {name=l30 lab=GATE}
C {lab_pin.sym} 860 230 0 1 {name=l31 lab=VCORE}
C {lab_pin.sym} 860 200 0 1 {name=l32 lab=VIN}
T {row 8} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=MP8 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l33 lab=VIN}
C {lab_pin.sym} 1240 200 0 0 {name=l34 lab=GATE}
C {lab_pin.sym} 1280 230 0 1 {name=l35 lab=VCORE}
C {lab_pin.sym} 1280 200 0 1 {name=l36 lab=VIN}
T {row 9} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MP9 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l37 lab=VIN}
C {lab_pin.sym} 1660 200 0 0 {name=l38 lab=GATE}
C {lab_pin.sym} 1700 230 0 1 {name=l39 lab=VCORE}
C {lab_pin.sym} 1700 200 0 1 {name=l40 lab=VIN}
T {row 10, the replica row} 1740 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP10 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=VIN}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=GATE}
C {lab_pin.sym} 20 430 0 1 {name=l43 lab=VCORE}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=VIN}
T {row 11} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MP11 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l45 lab=VIN}
C {lab_pin.sym} 400 400 0 0 {name=l46 lab=GATE}
C {lab_pin.sym} 440 430 0 1 {name=l47 lab=VCORE}
C {lab_pin.sym} 440 400 0 1 {name=l48 lab=VIN}
T {row 12} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=MP12 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l49 lab=VIN}
C {lab_pin.sym} 820 400 0 0 {name=l50 lab=GATE}
C {lab_pin.sym} 860 430 0 1 {name=l51 lab=VCORE}
C {lab_pin.sym} 860 400 0 1 {name=l52 lab=VIN}
T {row 13} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 400 0 0 {name=MP13 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=l53 lab=VIN}
C {lab_pin.sym} 1240 400 0 0 {name=l54 lab=GATE}
C {lab_pin.sym} 1280 430 0 1 {name=l55 lab=VCORE}
C {lab_pin.sym} 1280 400 0 1 {name=l56 lab=VIN}
T {row 14} 1320 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 400 0 0 {name=MP14 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l57 lab=VIN}
C {lab_pin.sym} 1660 400 0 0 {name=l58 lab=GATE}
C {lab_pin.sym} 1700 430 0 1 {name=l59 lab=VCORE}
C {lab_pin.sym} 1700 400 0 1 {name=l60 lab=VIN}
T {row 15} 1740 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP15 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l61 lab=VIN}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=GATE}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=VCORE}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=VIN}
T {row 16} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MP16 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 400 600 0 0 {name=l66 lab=GATE}
C {lab_pin.sym} 440 630 0 1 {name=l67 lab=VCORE}
C {lab_pin.sym} 440 600 0 1 {name=l68 lab=VIN}
T {row 17} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MP17 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l69 lab=VIN}
C {lab_pin.sym} 820 600 0 0 {name=l70 lab=GATE}
C {lab_pin.sym} 860 630 0 1 {name=l71 lab=VCORE}
C {lab_pin.sym} 860 600 0 1 {name=l72 lab=VIN}
T {row 18} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=MP18 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l73 lab=VIN}
C {lab_pin.sym} 1240 600 0 0 {name=l74 lab=GATE}
C {lab_pin.sym} 1280 630 0 1 {name=l75 lab=VCORE}
C {lab_pin.sym} 1280 600 0 1 {name=l76 lab=VIN}
T {row 19} 1320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=MP19 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l77 lab=VIN}
C {lab_pin.sym} 1660 600 0 0 {name=l78 lab=GATE}
C {lab_pin.sym} 1700 630 0 1 {name=l79 lab=VCORE}
C {lab_pin.sym} 1700 600 0 1 {name=l80 lab=VIN}
T {row 20} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPR l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l81 lab=VIN}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=GATE}
C {lab_pin.sym} 20 830 0 1 {name=l83 lab=VREP}
C {lab_pin.sym} 20 800 0 1 {name=l84 lab=VIN}
T {replica, one finger} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=MPD1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 1 {name=l85 lab=VIN}
C {lab_pin.sym} 400 800 0 0 {name=l86 lab=VIN}
C {lab_pin.sym} 440 830 0 1 {name=l87 lab=VCORE}
C {lab_pin.sym} 440 800 0 1 {name=l88 lab=VIN}
T {dummy finger between the last main drain and a source strip} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=MPD2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l89 lab=VIN}
C {lab_pin.sym} 820 800 0 0 {name=l90 lab=VIN}
C {lab_pin.sym} 860 830 0 1 {name=l91 lab=VIN}
C {lab_pin.sym} 860 800 0 1 {name=l92 lab=VIN}
T {dummy finger next to the replica source} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1000 0 0 {name=MPD3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 1 {name=l99 lab=VREP}
C {lab_pin.sym} 400 1000 0 0 {name=l100 lab=VIN}
C {lab_pin.sym} 440 1030 0 1 {name=l101 lab=VREP}
C {lab_pin.sym} 440 1000 0 1 {name=l102 lab=VIN}
T {dummy finger next to the replica drain} 480 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1000 0 0 {name=MPD4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l103 lab=VREP}
C {lab_pin.sym} 820 1000 0 0 {name=l104 lab=VIN}
C {lab_pin.sym} 860 1030 0 1 {name=l105 lab=VCORE}
C {lab_pin.sym} 860 1000 0 1 {name=l106 lab=VIN}
T {dummy finger between a replica drain strip and the first main drain; VREP and VCORE sit equal, so it leaks nothing} 900 980 0 0 0.2 0.2 {}
C {sg13g2_pr/ntap1.sym} 1260 1000 0 0 {name=R1 model=ntap1 spiceprefix=X w=0.78e-6 l=0.78e-6}
C {lab_pin.sym} 1260 970 0 0 {name=l107 lab=VCORE}
C {lab_pin.sym} 1260 1030 0 0 {name=l108 lab=VCORE_SENSE}
T {sense tap on the drain strap beside the replica; it carries no current} 1320 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 800 0 0 {name=CW1 model=cparasitic C=400f spiceprefix=X}
C {lab_pin.sym} 1260 770 0 0 {name=l93 lab=GATE}
C {lab_pin.sym} 1260 830 0 0 {name=l94 lab=VIN}
T {gate wiring across 20 rows} 1320 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 800 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1680 770 0 0 {name=l95 lab=VREP}
C {lab_pin.sym} 1680 830 0 0 {name=l96 lab=VIN}
T {Kelvin tap from the replica drain} 1740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CW3 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l97 lab=VCORE}
C {lab_pin.sym} 0 1030 0 0 {name=l98 lab=VIN}
T {drain straps; the core decoupling is far larger} 60 980 0 0 0.2 0.2 {}
