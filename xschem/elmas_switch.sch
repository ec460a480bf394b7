v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Main switch: 1000 fingers of 5 um at minimum length, drawn as 20 rows of 50 fingers} -160 -240 0 0 0.35 0.35 {}
T {VIN enters on the left, VCORE leaves on the right, as the straps run in the layout} -160 -200 0 0 0.3 0.3 {}
C {ipin.sym} -160 70 0 0 {name=p1 lab=GATE}
C {iopin.sym} -160 -30 2 0 {name=p2 lab=VIN}
C {iopin.sym} 2820 30 0 0 {name=p3 lab=VCORE}
N -160 -30 20 -30 {lab=VIN}
N -160 70 -20 70 {lab=GATE}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 20 0 {lab=VIN}
N -20 0 -20 70 {lab=GATE}
N 20 -30 160 -30 {lab=VIN}
N 20 30 160 30 {lab=VCORE}
N -20 70 120 70 {lab=GATE}
T {row 1: 50 fingers of 5 um share one diffusion; 20 rows give R_on near 0.6 ohm at ss_hot} 30 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 0 0 0 {name=MP1 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 160 -30 160 0 {lab=VIN}
N 120 0 120 70 {lab=GATE}
N 160 -30 300 -30 {lab=VIN}
N 160 30 300 30 {lab=VCORE}
N 120 70 260 70 {lab=GATE}
T {row 2} 170 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=MP2 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 -30 300 0 {lab=VIN}
N 260 0 260 70 {lab=GATE}
N 300 -30 440 -30 {lab=VIN}
N 300 30 440 30 {lab=VCORE}
N 260 70 400 70 {lab=GATE}
T {row 3} 310 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP3 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 440 -30 440 0 {lab=VIN}
N 400 0 400 70 {lab=GATE}
N 440 -30 580 -30 {lab=VIN}
N 440 30 580 30 {lab=VCORE}
N 400 70 540 70 {lab=GATE}
T {row 4} 450 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MP4 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 -30 580 0 {lab=VIN}
N 540 0 540 70 {lab=GATE}
N 580 -30 720 -30 {lab=VIN}
N 580 30 720 30 {lab=VCORE}
N 540 70 680 70 {lab=GATE}
T {row 5} 590 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP5 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -30 720 0 {lab=VIN}
N 680 0 680 70 {lab=GATE}
N 720 -30 860 -30 {lab=VIN}
N 720 30 860 30 {lab=VCORE}
N 680 70 820 70 {lab=GATE}
T {row 6} 730 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP6 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 -30 860 0 {lab=VIN}
N 820 0 820 70 {lab=GATE}
N 860 -30 1000 -30 {lab=VIN}
N 860 30 1000 30 {lab=VCORE}
N 820 70 960 70 {lab=GATE}
T {row 7} 870 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=MP7 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1000 -30 1000 0 {lab=VIN}
N 960 0 960 70 {lab=GATE}
N 1000 -30 1140 -30 {lab=VIN}
N 1000 30 1140 30 {lab=VCORE}
N 960 70 1100 70 {lab=GATE}
T {row 8} 1010 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MP8 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 -30 1140 0 {lab=VIN}
N 1100 0 1100 70 {lab=GATE}
N 1140 -30 1280 -30 {lab=VIN}
N 1140 30 1280 30 {lab=VCORE}
N 1100 70 1240 70 {lab=GATE}
T {row 9} 1150 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP9 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1280 -30 1280 0 {lab=VIN}
N 1240 0 1240 70 {lab=GATE}
N 1280 -30 1420 -30 {lab=VIN}
N 1280 30 1420 30 {lab=VCORE}
N 1240 70 1380 70 {lab=GATE}
T {row 10: the replica sits in the middle of this row in the layout} 1290 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP10 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -30 1420 0 {lab=VIN}
N 1380 0 1380 70 {lab=GATE}
N 1420 -30 1560 -30 {lab=VIN}
N 1420 30 1560 30 {lab=VCORE}
N 1380 70 1520 70 {lab=GATE}
T {row 11} 1430 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=MP11 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1560 -30 1560 0 {lab=VIN}
N 1520 0 1520 70 {lab=GATE}
N 1560 -30 1700 -30 {lab=VIN}
N 1560 30 1700 30 {lab=VCORE}
N 1520 70 1660 70 {lab=GATE}
T {row 12} 1570 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MP12 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1700 -30 1700 0 {lab=VIN}
N 1660 0 1660 70 {lab=GATE}
N 1700 -30 1840 -30 {lab=VIN}
N 1700 30 1840 30 {lab=VCORE}
N 1660 70 1800 70 {lab=GATE}
T {row 13} 1710 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MP13 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1840 -30 1840 0 {lab=VIN}
N 1800 0 1800 70 {lab=GATE}
N 1840 -30 1980 -30 {lab=VIN}
N 1840 30 1980 30 {lab=VCORE}
N 1800 70 1940 70 {lab=GATE}
T {row 14} 1850 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 0 0 0 {name=MP14 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1980 -30 1980 0 {lab=VIN}
N 1940 0 1940 70 {lab=GATE}
N 1980 -30 2120 -30 {lab=VIN}
N 1980 30 2120 30 {lab=VCORE}
N 1940 70 2080 70 {lab=GATE}
T {row 15} 1990 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP15 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 -30 2120 0 {lab=VIN}
N 2080 0 2080 70 {lab=GATE}
N 2120 -30 2260 -30 {lab=VIN}
N 2120 30 2260 30 {lab=VCORE}
N 2080 70 2220 70 {lab=GATE}
T {row 16} 2130 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MP16 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2260 -30 2260 0 {lab=VIN}
N 2220 0 2220 70 {lab=GATE}
N 2260 -30 2400 -30 {lab=VIN}
N 2260 30 2400 30 {lab=VCORE}
N 2220 70 2360 70 {lab=GATE}
T {row 17} 2270 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 0 0 0 {name=MP17 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2400 -30 2400 0 {lab=VIN}
N 2360 0 2360 70 {lab=GATE}
N 2400 -30 2540 -30 {lab=VIN}
N 2400 30 2540 30 {lab=VCORE}
N 2360 70 2500 70 {lab=GATE}
T {row 18} 2410 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=MP18 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2540 -30 2540 0 {lab=VIN}
N 2500 0 2500 70 {lab=GATE}
N 2540 -30 2680 -30 {lab=VIN}
N 2540 30 2680 30 {lab=VCORE}
N 2500 70 2640 70 {lab=GATE}
T {row 19} 2550 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 0 0 0 {name=MP19 l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2680 -30 2680 0 {lab=VIN}
N 2640 0 2640 70 {lab=GATE}
N 2680 30 2820 30 {lab=VCORE}
T {row 20} 2690 90 0 0 0.2 0.2 {}
T {Replica finger between two dummy fingers on each side, in their order along the middle row} -160 240 0 0 0.3 0.3 {}
T {The dummies share diffusion with VIN, VCORE and VREP, so they are written with the nets they touch} -160 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPD1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 370 20 340 {lab=VIN}
C {lab_pin.sym} 20 340 3 0 {name=l1 lab=VIN}
N 20 430 20 460 {lab=VCORE}
C {lab_pin.sym} 20 460 1 0 {name=l2 lab=VCORE}
N -20 400 -60 400 {lab=VIN}
C {lab_pin.sym} -60 400 0 0 {name=l3 lab=VIN}
N 20 400 60 400 {lab=VIN}
C {lab_pin.sym} 60 400 0 1 {name=l4 lab=VIN}
T {first main drain to a source strip, gate off} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 400 0 0 {name=MPD2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 200 370 200 340 {lab=VIN}
C {lab_pin.sym} 200 340 3 0 {name=l5 lab=VIN}
N 200 430 200 460 {lab=VIN}
C {lab_pin.sym} 200 460 1 0 {name=l6 lab=VIN}
N 160 400 120 400 {lab=VIN}
C {lab_pin.sym} 120 400 0 0 {name=l7 lab=VIN}
N 200 400 240 400 {lab=VIN}
C {lab_pin.sym} 240 400 0 1 {name=l8 lab=VIN}
T {source strip to the replica source} 120 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 400 0 0 {name=MPR l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 370 380 340 {lab=VIN}
C {lab_pin.sym} 380 340 3 0 {name=l9 lab=VIN}
N 380 430 380 460 {lab=VREP}
C {lab_pin.sym} 380 460 1 0 {name=l10 lab=VREP}
N 340 400 300 400 {lab=GATE}
C {lab_pin.sym} 300 400 0 0 {name=l11 lab=GATE}
N 380 400 420 400 {lab=VIN}
C {lab_pin.sym} 420 400 0 1 {name=l12 lab=VIN}
T {replica: one finger, 1/1000 of the core current} 300 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 400 0 0 {name=MPD3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 560 370 560 340 {lab=VREP}
C {lab_pin.sym} 560 340 3 0 {name=l13 lab=VREP}
N 560 430 560 460 {lab=VCORE}
C {lab_pin.sym} 560 460 1 0 {name=l14 lab=VCORE}
N 520 400 480 400 {lab=VIN}
C {lab_pin.sym} 480 400 0 0 {name=l15 lab=VIN}
N 560 400 600 400 {lab=VIN}
C {lab_pin.sym} 600 400 0 1 {name=l16 lab=VIN}
T {replica drain to the idle sense strip; VREP and VCORE sit equal, so it leaks nothing} 480 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MPD4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 370 740 340 {lab=VCORE}
C {lab_pin.sym} 740 340 3 0 {name=l17 lab=VCORE}
N 740 430 740 460 {lab=VCORE}
C {lab_pin.sym} 740 460 1 0 {name=l18 lab=VCORE}
N 700 400 660 400 {lab=VIN}
C {lab_pin.sym} 660 400 0 0 {name=l19 lab=VIN}
N 740 400 780 400 {lab=VIN}
C {lab_pin.sym} 780 400 0 1 {name=l20 lab=VIN}
T {idle sense strip to the next main drain, shorted} 660 490 0 0 0.2 0.2 {}
C {iopin.sym} 1300 340 0 0 {name=p4 lab=VREP}
N 1200 340 1300 340 {lab=VREP}
C {lab_pin.sym} 1200 340 0 0 {name=l21 lab=VREP}
T {taken at the replica drain} 1320 330 0 0 0.2 0.2 {}
C {sg13g2_pr/ntap1.sym} 1200 460 0 0 {name=R1 model=ntap1 spiceprefix=X w=0.78e-6 l=0.78e-6}
N 1200 430 1200 410 {lab=VCORE}
C {lab_pin.sym} 1200 410 3 0 {name=l22 lab=VCORE}
N 1200 490 1300 490 {lab=VCORE_SENSE}
C {iopin.sym} 1300 490 0 0 {name=p5 lab=VCORE_SENSE}
T {Kelvin tap on the idle strip beside the replica drain. It carries no current, so the} 1320 480 0 0 0.2 0.2 {}
T {tie is a wire in LVS and only sits in series with the OTA input in simulation} 1320 500 0 0 0.2 0.2 {}
