v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA: NMOS folded-cascode first stage with an auxiliary nulling pair, held second stage, PMOS follower} -1400 -1300 0 0 0.3 0.3 {}
T {PHI_AZ: inputs shorted to VIN, O1 nulled onto C_az against a dummy of the second-stage input. PHI_AMP low: X2 held on C_h2 and FG on C_hold} -1400 -1260 0 0 0.3 0.3 {}
T {Ratioed devices are repeated fingers of one unit, because narrow-width effects spoil plain W ratios in this PDK} -1400 -1220 0 0 0.3 0.3 {}
C {iopin.sym} -1400 -1140 0 0 {name=p_vin lab=VIN}
C {iopin.sym} -1400 -1100 0 0 {name=p_vss lab=VSS}
C {ipin.sym} -1100 -1000 0 0 {name=p_phi_az lab=PHI_AZ}
N -1100 -1000 -1020 -1000 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -1050 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -1080 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -980 -1050 0 1 {name=l2 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -950 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -920 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 -950 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -1020 -1050 -1020 -1000 {}
N -1020 -1000 -1020 -950 {}
N -980 -1020 -980 -1000 {}
N -980 -1000 -980 -980 {}
N -980 -1000 -900 -1000 {}
N -900 -1000 -820 -1000 {}
C {lab_pin.sym} -900 -1000 0 1 {name=l5 sig_type=std_logic lab=azb}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -1050 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -1080 0 1 {name=l6 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -780 -1050 0 1 {name=l7 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -950 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -920 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 -950 0 1 {name=l9 sig_type=std_logic lab=VSS}
N -820 -1050 -820 -1000 {}
N -820 -1000 -820 -950 {}
N -780 -1020 -780 -1000 {}
N -780 -1000 -780 -980 {}
N -780 -1000 -700 -1000 {}
C {lab_pin.sym} -700 -1000 0 1 {name=l10 sig_type=std_logic lab=az}
T {clock inverters, minimum size; the switches take both phases} -1000 -1120 0 0 0.2 0.2 {}
C {ipin.sym} -600 -1000 0 0 {name=p_phi_amp lab=PHI_AMP}
N -600 -1000 -520 -1000 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -1050 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -1080 0 1 {name=l11 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -480 -1050 0 1 {name=l12 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -950 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -920 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 -950 0 1 {name=l14 sig_type=std_logic lab=VSS}
N -520 -1050 -520 -1000 {}
N -520 -1000 -520 -950 {}
N -480 -1020 -480 -1000 {}
N -480 -1000 -480 -980 {}
N -480 -1000 -400 -1000 {}
N -400 -1000 -320 -1000 {}
C {lab_pin.sym} -400 -1000 0 1 {name=l15 sig_type=std_logic lab=ampb}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -1050 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -1080 0 1 {name=l16 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -280 -1050 0 1 {name=l17 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -950 0 0 {name=MI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -920 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -950 0 1 {name=l19 sig_type=std_logic lab=VSS}
N -320 -1050 -320 -1000 {}
N -320 -1000 -320 -950 {}
N -280 -1020 -280 -1000 {}
N -280 -1000 -280 -980 {}
N -280 -1000 -200 -1000 {}
C {lab_pin.sym} -200 -1000 0 1 {name=l20 sig_type=std_logic lab=amp}
C {ipin.sym} -1400 -780 0 0 {name=p_ib lab=IB}
N -1400 -780 -1340 -780 {}
N -1340 -780 -1280 -780 {}
N -1280 -780 -1280 -730 {}
N -1340 -780 -1340 -700 {}
N -1340 -700 -1320 -700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 -700 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 -670 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1280 -700 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {unit, 1 uA from the bias cell} -1260 -664 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1150 -760 0 0 {name=MPB l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1130 -790 0 1 {name=l23 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -1130 -760 0 1 {name=l24 sig_type=std_logic lab=VIN}
T {folding-source diode, 2 units} -1130 -830 0 0 0.2 0.2 {}
N -1170 -760 -1190 -760 {}
N -1190 -760 -1190 -700 {}
N -1190 -700 -1130 -700 {}
N -1130 -730 -1130 -700 {}
N -1130 -700 -1130 -670 {}
C {lab_pin.sym} -1190 -700 0 0 {name=l25 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} -1150 -640 0 0 {name=MNPB l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1130 -610 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1170 -640 0 0 {name=l27 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1130 -640 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {2 uA} -1110 -604 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -760 0 0 {name=MPN l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -790 0 1 {name=l29 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -1020 -760 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -980 -760 0 1 {name=l31 sig_type=std_logic lab=VIN}
T {1 uA into the NMOS cascode reference} -980 -830 0 0 0.2 0.2 {}
N -980 -730 -980 -700 {}
N -980 -700 -980 -670 {}
N -1020 -640 -1040 -640 {}
N -1040 -640 -1040 -700 {}
N -1040 -700 -980 -700 {}
C {lab_pin.sym} -1040 -700 0 0 {name=l32 sig_type=std_logic lab=VCN}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -640 0 0 {name=MCN l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -640 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {at the output cascode's length, so SB sits near NR} -960 -604 0 0 0.2 0.2 {}
N -980 -610 -980 -590 {}
C {sg13g2_pr/rppd.sym} -980 -560 0 0 {name=RN w=0.5u l=360u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -980 -530 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {1.6 times the bias cell's resistor, so SB clears the mirror's vdss and M8B keeps its room at ss_hot} -950 -570 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 -590 0 1 {name=l35 sig_type=std_logic lab=NR}
C {sg13g2_pr/rppd.sym} -850 -760 0 0 {name=RP w=0.5u l=400u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -850 -790 0 0 {name=l36 sig_type=std_logic lab=VIN}
T {1.8 times the bias cell's resistor, so the pair and the folding source split the room at ff_hot} -820 -770 0 0 0.2 0.2 {}
C {lab_pin.sym} -850 -730 0 1 {name=l37 sig_type=std_logic lab=PR}
N -850 -730 -850 -700 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -870 -670 0 0 {name=MPC l=2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -850 -670 0 1 {name=l38 sig_type=std_logic lab=VIN}
T {at the cascodes' size, so FA and FB sit near PR} -830 -634 0 0 0.2 0.2 {}
N -890 -670 -910 -670 {}
N -910 -670 -910 -610 {}
N -910 -610 -850 -610 {}
N -850 -640 -850 -610 {}
N -850 -610 -850 -580 {}
C {lab_pin.sym} -910 -610 0 0 {name=l39 sig_type=std_logic lab=VBPC}
C {sg13g2_pr/sg13_lv_nmos.sym} -870 -550 0 0 {name=MNPC l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -850 -520 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -890 -550 0 0 {name=l41 sig_type=std_logic lab=IB}
C {lab_pin.sym} -850 -550 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {1 uA} -830 -514 0 0 0.2 0.2 {}
C {ipin.sym} -760 -460 0 0 {name=p_vrep_sense lab=VREP_SENSE}
N -760 -460 -600 -460 {}
N -600 -460 -520 -460 {}
N -600 -460 -600 -430 {}
N -520 -460 -520 -430 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -400 0 0 {name=SIAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -640 -400 0 0 {name=l43 sig_type=std_logic lab=amp}
C {lab_pin.sym} -600 -400 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -400 0 1 {name=SIAP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -400 0 1 {name=l45 sig_type=std_logic lab=ampb}
C {lab_pin.sym} -520 -400 0 0 {name=l46 sig_type=std_logic lab=VIN}
T {input link, transmission gate, passes a low VREP in RAMP} -700 -300 0 0 0.2 0.2 {}
N -600 -370 -600 -340 {}
N -600 -340 -520 -340 {}
N -520 -370 -520 -340 {}
N -520 -340 -400 -340 {}
N -400 -340 -200 -340 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -400 0 0 {name=SZA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 -430 0 1 {name=l47 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -440 -400 0 0 {name=l48 sig_type=std_logic lab=azb}
C {lab_pin.sym} -400 -400 0 1 {name=l49 sig_type=std_logic lab=VIN}
T {input short to VIN while zeroing} -380 -440 0 0 0.2 0.2 {}
N -400 -370 -400 -340 {}
C {ipin.sym} -760 140 0 0 {name=p_vcore lab=VCORE}
N -760 140 -600 140 {}
N -600 140 -520 140 {}
N -600 140 -600 170 {}
N -520 140 -520 170 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 200 0 0 {name=SIBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -640 200 0 0 {name=l50 sig_type=std_logic lab=amp}
C {lab_pin.sym} -600 200 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 200 0 1 {name=SIBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 200 0 1 {name=l52 sig_type=std_logic lab=ampb}
C {lab_pin.sym} -520 200 0 0 {name=l53 sig_type=std_logic lab=VIN}
T {input link, passes VCORE near 0 V at restart} -700 300 0 0 0.2 0.2 {}
N -600 230 -600 260 {}
N -600 260 -520 260 {}
N -520 230 -520 260 {}
N -520 260 -400 260 {}
N -400 260 -300 260 {}
N -300 260 960 260 {}
N 960 260 1000 260 {}
N 1000 260 1000 -700 {}
N 960 -670 960 -620 {}
N 960 -620 940 -620 {}
N 940 -620 940 -590 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 200 0 0 {name=SZB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 170 0 1 {name=l54 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -440 200 0 0 {name=l55 sig_type=std_logic lab=azb}
C {lab_pin.sym} -400 200 0 1 {name=l56 sig_type=std_logic lab=VIN}
N -400 230 -400 260 {}
N -200 -340 -200 -700 {}
N -160 -670 -160 -620 {}
N -160 -620 -120 -620 {}
N -120 -620 -80 -620 {}
N -120 -620 -120 -590 {}
N -80 -620 0 -620 {}
N -80 -620 -80 -560 {}
N 0 -620 0 -560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -560 0 0 {name=M1A1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -560 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -560 0 0 {name=M1A2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -560 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {main pair in halves ABBA behind the followers, moderate inversion: more gm would cost the saturated-replica margin} -200 -760 0 0 0.2 0.2 {}
N -40 -590 -40 -660 {}
N -40 -660 40 -660 {}
N 40 -660 120 -660 {}
N 120 -660 220 -660 {}
N 220 -660 300 -660 {}
N 40 -590 40 -660 {}
N -40 -530 -40 -470 {}
N -40 -470 0 -470 {}
N 0 -470 40 -470 {}
N 40 -530 40 -470 {}
N 0 -470 0 -200 {}
N 0 -200 420 -200 {}
N 420 -200 820 -200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -560 0 1 {name=M1B1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -560 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -560 0 1 {name=M1B2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -560 0 0 {name=l61 sig_type=std_logic lab=VSS}
N 820 -620 900 -620 {}
N 900 -620 940 -620 {}
N 820 -620 820 -560 {}
N 900 -620 900 -560 {}
N 780 -590 780 -700 {}
N 860 -590 860 -700 {}
N 780 -530 780 -470 {}
N 780 -470 820 -470 {}
N 820 -470 860 -470 {}
N 860 -530 860 -470 {}
N 820 -470 820 -200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -170 0 0 {name=MNT l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -140 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -170 0 0 {name=l63 sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 -170 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {main tail, 8 units; no cascode, room for one device only at ss_cold} 440 -134 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -560 0 0 {name=M2B1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -560 0 0 {name=l65 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 -560 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -560 0 0 {name=M2B2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -560 0 0 {name=l67 sig_type=std_logic lab=NB}
C {lab_pin.sym} 300 -560 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -560 0 0 {name=M2A1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -560 0 0 {name=l69 sig_type=std_logic lab=NA}
C {lab_pin.sym} 460 -560 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -560 0 0 {name=M2A2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -560 0 0 {name=l71 sig_type=std_logic lab=NA}
C {lab_pin.sym} 540 -560 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {nulling pair in halves ABBA, 0.25 uA a half, about three quarters of the main gm} 160 -500 0 0 0.2 0.2 {}
N 220 -590 220 -660 {}
N 300 -590 300 -660 {}
N 460 -590 460 -700 {}
N 460 -700 540 -700 {}
N 540 -700 700 -700 {}
N 700 -700 780 -700 {}
N 780 -700 860 -700 {}
N 540 -590 540 -700 {}
N 220 -530 220 -480 {}
N 220 -480 300 -480 {}
N 300 -480 380 -480 {}
N 380 -480 460 -480 {}
N 460 -480 540 -480 {}
N 300 -530 300 -480 {}
N 460 -530 460 -480 {}
N 540 -530 540 -480 {}
N 380 -480 380 -450 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -420 0 0 {name=MNTN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -390 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -420 0 0 {name=l74 sig_type=std_logic lab=IB}
C {lab_pin.sym} 380 -420 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {nulling tail, one unit} 400 -384 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -80 0 0 {name=M1D1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -110 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -50 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -80 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -80 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M1D2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -80 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -80 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -80 0 0 {name=M2D1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -110 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -50 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -80 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -80 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -80 0 0 {name=M2D2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -50 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -80 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -80 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {row-end dummies of the main and nulling pairs} -100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -760 0 0 {name=M3A l=1u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -790 0 1 {name=l92 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 80 -760 0 0 {name=l93 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 -760 0 1 {name=l94 sig_type=std_logic lab=VIN}
T {folding source, 5 uA, 1 um long for low vdss; 1 uA left for the output branch raises its resistance} 140 -724 0 0 0.2 0.2 {}
N 120 -730 120 -660 {}
N 120 -660 120 -590 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -560 0 0 {name=M4A l=2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode, wide for a low vdss, because O1 leaves it only 0.27 V at ff_hot} 140 -600 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -560 0 0 {name=l95 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 120 -560 0 1 {name=l96 sig_type=std_logic lab=VIN}
N 120 -530 120 -500 {}
N 120 -500 120 -470 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -440 0 0 {name=M8A l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M8B's twin, shorted: a cascode on the diode side would fight the diode} 170 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -440 0 0 {name=l97 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 120 -440 0 1 {name=l98 sig_type=std_logic lab=VSS}
N 120 -410 120 -390 {}
N 120 -390 120 -370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -340 0 0 {name=M7A l=6u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -310 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -340 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {mirror, diode at SA in strong inversion, so that a diode is above its vdss at ff_hot} 140 -320 0 0 0.2 0.2 {}
N 120 -390 60 -390 {}
N 60 -390 60 -340 {}
N 120 -500 160 -500 {}
N 160 -500 160 -390 {}
N 160 -390 120 -390 {}
N 60 -340 80 -340 {}
N 60 -340 60 -280 {}
N 60 -280 760 -280 {}
N 760 -280 760 -340 {}
N 760 -340 740 -340 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -760 0 1 {name=M3B l=1u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -790 0 0 {name=l101 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 740 -760 0 1 {name=l102 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 700 -760 0 0 {name=l103 sig_type=std_logic lab=VIN}
N 700 -730 700 -700 {}
N 700 -700 700 -590 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -560 0 1 {name=M4B l=2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -560 0 1 {name=l104 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 700 -560 0 0 {name=l105 sig_type=std_logic lab=VIN}
N 700 -530 700 -500 {}
N 700 -500 700 -470 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -440 0 1 {name=M8B l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -440 0 1 {name=l106 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 700 -440 0 0 {name=l107 sig_type=std_logic lab=VSS}
N 700 -410 700 -370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -340 0 1 {name=M7B l=6u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -310 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -340 0 0 {name=l109 sig_type=std_logic lab=VSS}
N 700 -500 1100 -500 {}
N 1100 -500 1100 -620 {}
N 1100 -620 1180 -620 {}
N 1100 -620 1100 -700 {}
N 1100 -700 1720 -700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -560 0 0 {name=SNAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -560 0 0 {name=l110 sig_type=std_logic lab=az}
C {lab_pin.sym} 1180 -560 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -560 0 1 {name=SNAP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -560 0 1 {name=l112 sig_type=std_logic lab=azb}
C {lab_pin.sym} 1240 -560 0 0 {name=l113 sig_type=std_logic lab=VIN}
N 1180 -590 1180 -620 {}
N 1180 -620 1240 -620 {}
N 1240 -620 1240 -590 {}
N 1180 -530 1180 -480 {}
N 1180 -480 1240 -480 {}
N 1240 -480 1320 -480 {}
N 1240 -530 1240 -480 {}
C {sg13g2_pr/cap_cmim.sym} 1320 -450 0 0 {name=CAZA model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -420 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {C_az, 1 pF: 0.2 fC of injection moves it 0.2 mV, three quarters of that at the input} 1350 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -480 0 1 {name=l115 sig_type=std_logic lab=NA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -300 0 0 {name=SNBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -300 0 0 {name=l116 sig_type=std_logic lab=az}
C {lab_pin.sym} 1180 -300 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -300 0 1 {name=SNBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 1 {name=l118 sig_type=std_logic lab=azb}
C {lab_pin.sym} 1240 -300 0 0 {name=l119 sig_type=std_logic lab=VIN}
T {nulling switches, equal so their injection cancels} 1080 -640 0 0 0.2 0.2 {}
N 1180 -330 1180 -360 {}
N 1180 -360 1240 -360 {}
N 1240 -360 1360 -360 {}
N 1360 -360 1480 -360 {}
N 1480 -360 1480 -230 {}
N 1240 -360 1240 -330 {}
N 1180 -270 1180 -240 {}
N 1180 -240 1240 -240 {}
N 1240 -240 1320 -240 {}
N 1240 -270 1240 -240 {}
C {sg13g2_pr/cap_cmim.sym} 1320 -210 0 0 {name=CAZB model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {C_az twin} 1350 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -240 0 1 {name=l121 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1360 -360 0 1 {name=l122 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -230 0 0 {name=M5D l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -260 0 1 {name=l123 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1540 -230 0 1 {name=l124 sig_type=std_logic lab=VIN}
T {one second-stage finger at its density} 1560 -194 0 0 0.2 0.2 {}
N 1500 -230 1480 -230 {}
N 1480 -230 1480 -180 {}
N 1480 -180 1540 -180 {}
N 1540 -200 1540 -180 {}
N 1540 -180 1540 -150 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -120 0 0 {name=MN5D l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -90 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -120 0 0 {name=l126 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1540 -120 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {one fifth of the second-stage sink, drain on VREF} 1560 -84 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -640 0 0 {name=S5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -640 0 0 {name=l128 sig_type=std_logic lab=amp}
C {lab_pin.sym} 1720 -640 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -640 0 1 {name=S5P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -640 0 1 {name=l130 sig_type=std_logic lab=ampb}
C {lab_pin.sym} 1780 -640 0 0 {name=l131 sig_type=std_logic lab=VIN}
T {stage link, open while zeroing} 1660 -760 0 0 0.2 0.2 {}
N 1720 -670 1720 -700 {}
N 1720 -700 1780 -700 {}
N 1780 -700 1780 -670 {}
N 1720 -610 1720 -580 {}
N 1720 -580 1780 -580 {}
N 1780 -580 1860 -580 {}
N 1780 -610 1780 -580 {}
C {sg13g2_pr/cap_cmim.sym} 1860 -550 0 0 {name=CH2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1860 -520 0 0 {name=l132 sig_type=std_logic lab=VIN}
T {C_h2, 0.5 pF, X2 on the top plate} 1890 -560 0 0 0.2 0.2 {}
N 1860 -580 1940 -580 {}
N 1940 -580 1940 -500 {}
N 1940 -500 1980 -500 {}
N 1940 -500 1940 -440 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=M5 l=1u w=3u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 1 {name=l133 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2020 -500 0 1 {name=l134 sig_type=std_logic lab=VIN}
T {second stage, 5 uA; X2 sits 0.5 V below VIN at ff_hot} 2040 -464 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1940 -410 0 0 {name=RZ w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {50 kohm, left-half-plane zero near the saturated-replica crossover} 1970 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 -380 0 0 {name=l135 sig_type=std_logic lab=XZ}
N 1940 -380 1940 -350 {}
C {sg13g2_pr/cap_cmim.sym} 1940 -320 0 0 {name=CCA model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1880 -320 0 0 {name=CCB model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
N 1880 -350 1940 -350 {}
N 1880 -290 1940 -290 {}
T {Miller cap, 1.7 pF in two plates (the MIM stops at 30 um), sized against the moderate pair's gm for the saturated-replica margin} 1970 -330 0 0 0.2 0.2 {}
N 1940 -290 1940 -260 {}
N 1940 -260 2020 -260 {}
N 2020 -470 2020 -260 {}
N 2020 -260 2020 -230 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MN6 l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 -200 0 0 {name=l137 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2020 -200 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {second-stage sink, 5 uA, uncascoded for swing} 2040 -164 0 0 0.2 0.2 {}
N 2020 -260 2100 -260 {}
N 2100 -260 2100 -390 {}
N 2100 -390 2180 -390 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -330 0 0 {name=S6N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -330 0 0 {name=l139 sig_type=std_logic lab=amp}
C {lab_pin.sym} 2180 -330 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -330 0 1 {name=S6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -330 0 1 {name=l141 sig_type=std_logic lab=ampb}
C {lab_pin.sym} 2240 -330 0 0 {name=l142 sig_type=std_logic lab=VIN}
T {output link, wide to keep its pole out of the loop} 2120 -460 0 0 0.2 0.2 {}
N 2180 -360 2180 -390 {}
N 2180 -390 2240 -390 {}
N 2240 -390 2240 -360 {}
N 2180 -300 2180 -270 {}
N 2180 -270 2240 -270 {}
N 2240 -270 2340 -270 {}
N 2340 -270 2440 -270 {}
N 2240 -300 2240 -270 {}
C {sg13g2_pr/cap_cmim.sym} 2340 -240 0 0 {name=CHOLD model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2340 -210 0 0 {name=l143 sig_type=std_logic lab=VIN}
T {C_hold, 1 pF to VIN, FG on the top plate} 2370 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -270 0 0 {name=MPF l=0.4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -270 0 1 {name=l144 sig_type=std_logic lab=VIN}
T {follower, narrow so FG sits 0.2 V below VIN at 1 uA, ff_hot} 2500 -234 0 0 0.2 0.2 {}
C {iopin.sym} 2640 -340 0 0 {name=p_vrep lab=VREP}
N 2480 -300 2480 -340 {}
N 2480 -340 2560 -340 {}
N 2560 -340 2640 -340 {}
C {opin.sym} 2640 -200 0 0 {name=p_sense lab=SENSE}
N 2480 -240 2480 -200 {}
N 2480 -200 2640 -200 {}
C {lab_pin.sym} -200 -340 0 0 {name=l146 sig_type=std_logic lab=GA}
C {lab_pin.sym} -300 260 0 0 {name=l147 sig_type=std_logic lab=GB}
C {lab_pin.sym} 120 -660 0 1 {name=l148 sig_type=std_logic lab=FA}
C {lab_pin.sym} 700 -700 0 0 {name=l149 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1100 -500 0 1 {name=l151 sig_type=std_logic lab=O1}
C {lab_pin.sym} 120 -410 0 1 {name=l152 sig_type=std_logic lab=SA}
C {lab_pin.sym} 700 -410 0 0 {name=l153 sig_type=std_logic lab=SB}
C {lab_pin.sym} 420 -200 0 1 {name=l154 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 -480 0 1 {name=l155 sig_type=std_logic lab=TAILN}
C {lab_pin.sym} 1860 -580 0 1 {name=l156 sig_type=std_logic lab=X2}
C {lab_pin.sym} 2020 -260 0 1 {name=l157 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 2340 -270 0 0 {name=l158 sig_type=std_logic lab=FG}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -700 0 0 {name=MFA l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -730 0 1 {name=l160 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -160 -700 0 1 {name=l161 sig_type=std_logic lab=VSS}
T {level shift, four pair-sized fingers: the large gate holds GA against switch injection in the gap before PHI_AMP} -420 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -560 0 0 {name=MFAS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -560 0 0 {name=l162 sig_type=std_logic lab=IB}
C {lab_pin.sym} -120 -530 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -560 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -620 0 0 {name=l165 sig_type=std_logic lab=GAS}
T {follower sink, one unit} -300 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -700 0 1 {name=MFB l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -730 0 0 {name=l166 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 960 -700 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -560 0 1 {name=MFBS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -560 0 1 {name=l168 sig_type=std_logic lab=IB}
C {lab_pin.sym} 940 -530 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -560 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -620 0 1 {name=l171 sig_type=std_logic lab=GBS}
