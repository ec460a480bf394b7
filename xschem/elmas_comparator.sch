v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PMOS pair into a mirror load with source resistors R3 and R4, then a common-source stage and the output inverter} -400 -240 0 0 0.3 0.3 {}
T {Hysteresis is set by MPH, steered by OUT and OUTB into the source of MN3 (output low) or MN4 (output high)} -400 -200 0 0 0.3 0.3 {}
T {OUTB, not the slow OUT2, drives MPS2, because HS would otherwise float on leakage during the edge and stall the transient at ss_cold} -400 -120 0 0 0.3 0.3 {}
T {R3 and R4 also cut the share of the load mismatch in the offset, and R7 keeps the second-stage trip level at the level of A} -400 -160 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IB}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VIN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {takes the 1 uA from elmas_bias} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNB2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {1 uA into MPB} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPB l=4u w=11u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VIN}
T {11 unit fingers of 1 um, 0.09 uA each} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MPT l=4u w=22u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VIN}
T {22 units, 2 uA tail} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MP1 l=4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=A}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VIN}
T {160 um2 for 0.17 mV sigma, weak inversion} 1740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP2 l=4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=B}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=VIN}
T {same as MP1} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MN3 l=10u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l25 lab=A}
C {lab_pin.sym} 400 200 0 0 {name=l26 lab=A}
C {lab_pin.sym} 440 230 0 1 {name=l27 lab=SA}
C {lab_pin.sym} 440 200 0 1 {name=l28 lab=VSS}
T {long load, low gm against the pair} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MN4 l=10u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l29 lab=B}
C {lab_pin.sym} 820 200 0 0 {name=l30 lab=A}
C {lab_pin.sym} 860 230 0 1 {name=l31 lab=SB}
C {lab_pin.sym} 860 200 0 1 {name=l32 lab=VSS}
T {same as MN3} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 200 0 0 {name=R3 w=0.5u l=105u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 170 0 0 {name=l33 lab=SA}
C {lab_pin.sym} 1260 230 0 0 {name=l34 lab=VSS}
T {55 kohm, about 1/gm of MN3} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 200 0 0 {name=R4 w=0.5u l=105u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 170 0 0 {name=l35 lab=SB}
C {lab_pin.sym} 1680 230 0 0 {name=l36 lab=VSS}
T {same as R3} 1740 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPH l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l37 lab=VIN}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 20 430 0 1 {name=l39 lab=HS}
C {lab_pin.sym} 20 400 0 1 {name=l40 lab=VIN}
T {2 units, 0.18 uA sets the hysteresis} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MPS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l41 lab=HS}
C {lab_pin.sym} 400 400 0 0 {name=l42 lab=OUT}
C {lab_pin.sym} 440 430 0 1 {name=l43 lab=SA}
C {lab_pin.sym} 440 400 0 1 {name=l44 lab=VIN}
T {steers into SA while OUT is low} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=MPS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l45 lab=HS}
C {lab_pin.sym} 820 400 0 0 {name=l46 lab=OUTB}
C {lab_pin.sym} 860 430 0 1 {name=l47 lab=SB}
C {lab_pin.sym} 860 400 0 1 {name=l48 lab=VIN}
T {steers into SB while OUT is high, gate on OUTB so that one switch always holds HS} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=MN7 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=l49 lab=OUT2}
C {lab_pin.sym} 1240 400 0 0 {name=l50 lab=B}
C {lab_pin.sym} 1280 430 0 1 {name=l51 lab=S7}
C {lab_pin.sym} 1280 400 0 1 {name=l52 lab=VSS}
T {W/L of MN4 over 4, small gate load on B} 1320 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 400 0 0 {name=R7 w=0.5u l=420u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 370 0 0 {name=l53 lab=S7}
C {lab_pin.sym} 1680 430 0 0 {name=l54 lab=VSS}
T {4 times R4 at a quarter of the current} 1740 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP8 l=4u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l55 lab=VIN}
C {lab_pin.sym} -20 600 0 0 {name=l56 lab=PB}
C {lab_pin.sym} 20 630 0 1 {name=l57 lab=OUT2}
C {lab_pin.sym} 20 600 0 1 {name=l58 lab=VIN}
T {3 units, 0.27 uA} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MP11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l59 lab=VIN}
C {lab_pin.sym} 400 600 0 0 {name=l60 lab=OUT2}
C {lab_pin.sym} 440 630 0 1 {name=l61 lab=OUT}
C {lab_pin.sym} 440 600 0 1 {name=l62 lab=VIN}
T {output inverter, drives 10 fF} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l63 lab=OUT}
C {lab_pin.sym} 820 600 0 0 {name=l64 lab=OUT2}
C {lab_pin.sym} 860 630 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 860 600 0 1 {name=l66 lab=VSS}
T {output inverter} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 600 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1260 570 0 0 {name=l67 lab=A}
C {lab_pin.sym} 1260 630 0 0 {name=l68 lab=VSS}
T {wiring across the input pair} 1320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 600 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 570 0 0 {name=l69 lab=B}
C {lab_pin.sym} 1680 630 0 0 {name=l70 lab=VSS}
T {wiring across the input pair} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l71 lab=PB}
C {lab_pin.sym} 0 830 0 0 {name=l72 lab=VIN}
T {bias line to the tail, MPH and MP8} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=MP13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 1 {name=l73 lab=VIN}
C {lab_pin.sym} 400 800 0 0 {name=l74 lab=OUT}
C {lab_pin.sym} 440 830 0 1 {name=l75 lab=OUTB}
C {lab_pin.sym} 440 800 0 1 {name=l76 lab=VIN}
T {second inverter for the MPS2 gate} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MN14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l77 lab=OUTB}
C {lab_pin.sym} 820 800 0 0 {name=l78 lab=OUT}
C {lab_pin.sym} 860 830 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 860 800 0 1 {name=l80 lab=VSS}
T {second inverter} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 800 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 770 0 0 {name=l81 lab=OUT2}
C {lab_pin.sym} 1260 830 0 0 {name=l82 lab=VSS}
T {second-stage output wiring; the edge stalls the time step at ss_cold without it} 1320 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 800 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 770 0 0 {name=l83 lab=OUTB}
C {lab_pin.sym} 1680 830 0 0 {name=l84 lab=VSS}
T {steering line to MPS2} 1740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l85 lab=HS}
C {lab_pin.sym} 0 1030 0 0 {name=l86 lab=VIN}
T {hysteresis source node between MPS1 and MPS2} 60 980 0 0 0.2 0.2 {}
