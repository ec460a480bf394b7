v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Self-biased reference of 1 uA per branch, set by the threshold step between MN1 (L = 0.26 um) and MN2 (L = 2 um) across R1} -400 -240 0 0 0.3 0.3 {}
T {The threshold step has almost no temperature drift and moves with process against the rppd sheet, so the output spread stays near +-12 %} -400 -200 0 0 0.3 0.3 {}
T {Start-up: while the core is off DET is held low by the leakage of MN3 and C1, so MP7 feeds NG; once the core runs MP6 lifts DET to VIN} -400 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 80 0 0 {name=p3 lab=IB_SA}
C {opin.sym} -400 120 0 0 {name=p4 lab=IB_CMP}
C {opin.sym} -400 160 0 0 {name=p5 lab=IB_GD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=NG}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {core mirror, long to keep channel-length modulation low} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP2 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=PG}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VIN}
T {core diode, same as MP1} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN1 l=0.26u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=NG}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=NG}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {short channel for the higher threshold, wide for mismatch} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN2 l=2u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=PG}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=NG}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=NR}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {long channel, same W/L as MN1} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R1 w=0.5u l=226u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 lab=NR}
C {lab_pin.sym} 1680 30 0 0 {name=l18 lab=VSS}
T {116 kohm, about 115 mV threshold step at 1 uA} 1740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP3 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=PG}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=IB_SA}
C {lab_pin.sym} 20 200 0 1 {name=l22 lab=VIN}
T {1 uA output to the sense amplifier} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=MP4 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 400 200 0 0 {name=l24 lab=PG}
C {lab_pin.sym} 440 230 0 1 {name=l25 lab=IB_CMP}
C {lab_pin.sym} 440 200 0 1 {name=l26 lab=VIN}
T {1 uA output to the comparator} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MP5 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l27 lab=VIN}
C {lab_pin.sym} 820 200 0 0 {name=l28 lab=PG}
C {lab_pin.sym} 860 230 0 1 {name=l29 lab=IB_GD}
C {lab_pin.sym} 860 200 0 1 {name=l30 lab=VIN}
T {1 uA output to the gate driver} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=MP6 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l31 lab=VIN}
C {lab_pin.sym} 1240 200 0 0 {name=l32 lab=PG}
C {lab_pin.sym} 1280 230 0 1 {name=l33 lab=DET}
C {lab_pin.sym} 1280 200 0 1 {name=l34 lab=VIN}
T {quarter-size copy, far above the MN3 leakage at ff_hot} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MN3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l35 lab=DET}
C {lab_pin.sym} 1660 200 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 1700 230 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1700 200 0 1 {name=l38 lab=VSS}
T {pull-down by leakage alone, a few nA when hot} 1740 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP7 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l39 lab=VIN}
C {lab_pin.sym} -20 400 0 0 {name=l40 lab=DET}
C {lab_pin.sym} 20 430 0 1 {name=l41 lab=NG}
C {lab_pin.sym} 20 400 0 1 {name=l42 lab=VIN}
T {start-up feed into NG, off once DET is at VIN} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 400 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l43 lab=DET}
C {lab_pin.sym} 420 430 0 0 {name=l44 lab=VSS}
T {54 fF, holds DET low against coupling from a fast ramp} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 400 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l45 lab=PG}
C {lab_pin.sym} 840 430 0 0 {name=l46 lab=VIN}
T {PG runs to the three output mirrors} 900 380 0 0 0.2 0.2 {}
