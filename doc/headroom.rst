Sense amplifier headroom
========================

Every MOS of the sense amplifier is a thin-oxide device (sg13_lv_nmos or sg13_lv_pmos). The
design aims to hold every device in the first stage's signal path 50 mV above its saturation
voltage (PSP's ``vdss``) at every corner and in both phases. With thin oxide that aim is not met
everywhere, and the record below says where. It was printed from the schematic with the command::

    python3 -m benches.headroom

It simulates the analog core of ``spice/elmas_core.spice`` with the leaf netlists of
``build/xschem`` at the five corners of the specification. The zeroing column has both OTA inputs
at VIN, the nulling loop closed and the second stage held where amplifying at 40 mA left it. The
amplifying columns have the sense loop closed at 1 mA and at 40 mA of core current, with the
nulling correction held. Each figure is Vds less vdss in mV, and the node voltages show where the
zeroed first stage (O1 in the zeroing column, which equals the sampled reference VREF) lands
against the second stage's input (X2).

Bias
----

With both inputs at VIN, the input pair's Vgs is the whole room for the pair and the folding
source above it, so the pair must have Vgs at least vdss of the pair plus vdss of the folding
source plus both margins. A thin-oxide pair in weak inversion has only about 0.3 V of Vgs at
ff_hot, while the folding source alone needs about 0.15 V there. The pair is therefore narrow and
long (one finger of W 0.3 um and L 4 um for each half), which puts it in strong inversion with a
Vgs of 0.75 V at ff_hot. Its Vgs less vdss is about 0.24 V at ff_hot, and it hardly moves with
temperature, so the tail (MNT) keeps at least 110 mV (ss_hot) without a cascode.

The folding sources (M3A, M3B) are wide and 1 um long, so their vdss stays near its
weak-inversion floor of 0.15 V at ff_hot. The folding nodes FA and FB are placed by the cascode
reference: a unit current through RP (1.8 times the bias cell's resistor) sets the reference diode
MPC at the cascodes' length, so FA and FB sit 0.18 V to 0.21 V below VIN at every corner. RP was chosen
so that the pair and the folding source split the room at ff_hot (36 mV and 55 mV) while the
folding source keeps 40 mV at ss_hot.

The mirror's input device M7A is diode-connected at its own drain (SA), and the input branch has no
NMOS cascode. Its twin M8A is kept beside M8B for matching with its drain and source shorted to SA.
A cascode with a fixed gate in series with a diode would set its own current and fight the
folding branch. The mirror runs in strong inversion (W 1 um, L 6 um a finger), so that the diode's
Vds, which is its Vgs, is 70 mV over its vdss at ff_hot. The output cascode M8B takes its
gate from the low-voltage reference MCN over RN (2.0 times the bias cell's resistor), which holds
SB above the strong-inversion mirror's vdss. The different drain voltages of
M7A and M7B give a systematic offset, which the auto-zero removes with the rest of the offset.

The nulling reference's dummy (M5D, MN5D) is unchanged. It holds VREF within 12 mV of X2 at 40 mA
at every corner. The second stage (M5) leaves saturation at 1 mA at ff_hot, as before, because the
follower gate then rises close to VIN. The sense loop keeps its phase margin there (stability
bench), and at the threshold current M5 has 0.36 V to spare.

Where the aim is missed
-----------------------

The first stage's worst margin is 29 mV (M8B at ss_hot, amplifying at 1 mA). The pair has
36 mV at ff_hot in the zeroing phase, the folding sources 40 mV and the mirror 37 mV at ss_hot.
Every device is saturated at every corner. More room for the pair costs the folding source
the same amount, and more room for the mirror costs the output cascode, so 50 mV cannot be held
on both sides at once with thin-oxide devices.

The narrow pair costs gain. Its transconductance at ff_hot is 17 uS a side, against the folding
branch's output resistance of about 15 Mohm, and the first-stage gain reads 48.8 dB at ff_hot,
56.5 dB at ff_cold and 56.6 dB at ss_cold on the schematic (stability bench), below the 60 dB of
first_stage_gain. The failure note "First-stage gain with a thin-oxide pair" gives the cause and
the proposed repair.

Record
------

Printed from the schematic by ``python3 -m benches.headroom`` (every corner)::

    corner tt (tt, 1.20 V, 27 C), Vds - Vdsat in mV
      device      zero   amp_1ma  amp_40ma
      M1A1         143       143       158
      M1A2         143       143       158
      M1B1         143       143       158
      M1B2         143       143       158
      M2A1         500       501       501
      M2A2         500       501       501
      M2B1         501       502       502
      M2B2         501       502       502
      MNT          366       366       353
      MNTN         263       263       263
      M3A           73        73        72
      M3B           73        74        73
      M4A          506       507       506
      M4B          201       215       198
      M8B          237       224       240
      M7A          180       180       181
      M7B           97        96        95
      M5           498       164       498
      MN6          375       699       375
      MPF          652      1075       652
      V(O1)     0.6552    0.6424    0.6587
      V(X2)     0.6587    0.6424    0.6587
      V(VREF)    0.6508    0.6516    0.6508
      V(OUT2)    0.5047    0.8295    0.5047
      V(FA)     1.0068    1.0075    1.0075
      V(SA)     0.3503    0.3504    0.3512
      V(TAIL)    0.4961    0.4964    0.4831
      V(TAILN)    0.3934    0.3934    0.3934
    corner ss_cold (ss, 1.08 V, -40 C), Vds - Vdsat in mV
      device      zero   amp_1ma  amp_40ma
      M1A1         229       229       248
      M1A2         229       229       248
      M1B1         227       227       246
      M1B2         227       227       246
      M2A1         636       637       637
      M2A2         636       637       637
      M2B1         639       640       640
      M2B2         639       640       640
      MNT          280       280       264
      MNTN          72        72        72
      M3A           84        84        83
      M3B           87        87        86
      M4A          384       384       383
      M4B          286       302       285
      M8B          129       115       131
      M7A          266       266       267
      M7B          114       113       112
      M5           592       290       592
      MN6          227       520       227
      MPF          537       979       537
      V(O1)     0.4942    0.4796    0.4956
      V(X2)     0.4956    0.4796    0.4956
      V(VREF)    0.4863    0.4870    0.4863
      V(OUT2)    0.3303    0.6232    0.3303
      V(FA)     0.9009    0.9016    0.9018
      V(SA)     0.3979    0.3980    0.3992
      V(TAIL)    0.3831    0.3833    0.3666
      V(TAILN)    0.1745    0.1745    0.1745
    corner ss_hot (ss, 1.08 V, 125 C), Vds - Vdsat in mV
      device      zero   amp_1ma  amp_40ma
      M1A1         121       122       144
      M1A2         121       122       144
      M1B1         120       121       142
      M1B2         120       121       142
      M2A1         432       433       433
      M2A2         432       433       433
      M2B1         434       435       435
      M2B2         434       435       435
      MNT          128       128       110
      MNTN         134       134       134
      M3A           42        42        40
      M3B           43        43        42
      M4A          326       326       325
      M4B          172       192       168
      M8B           48        29        53
      M7A          140       140       141
      M7B           39        39        37
      M5           503        94       503
      MN6          168       564       168
      MPF          441       921       441
      V(O1)     0.5214    0.5021    0.5260
      V(X2)     0.5260    0.5021    0.5260
      V(VREF)    0.5146    0.5154    0.5146
      V(OUT2)    0.3391    0.7350    0.3392
      V(FA)     0.8850    0.8858    0.8862
      V(SA)     0.3683    0.3684    0.3700
      V(TAIL)    0.2992    0.2993    0.2810
      V(TAILN)    0.3044    0.3044    0.3044
    corner ff_cold (ff, 1.32 V, -40 C), Vds - Vdsat in mV
      device      zero   amp_1ma  amp_40ma
      M1A1         136       136       146
      M1A2         136       136       146
      M1B1         137       137       147
      M1B2         137       137       147
      M2A1         507       508       507
      M2A2         507       508       507
      M2B1         507       507       507
      M2B2         507       507       507
      MNT          568       569       559
      MNTN         424       424       424
      M3A           98        98        97
      M3B           97        97        97
      M4A          671       672       671
      M4B          190       199       187
      M8B          419       411       423
      M7A          193       193       193
      M7B          135       135       135
      M5           463       181       463
      MN6          580       855       580
      MPF          841      1218       841
      V(O1)     0.8113    0.8029    0.8147
      V(X2)     0.8147    0.8029    0.8147
      V(VREF)    0.8090    0.8097    0.8090
      V(OUT2)    0.6848    0.9596    0.6848
      V(FA)     1.1245    1.1252    1.1249
      V(SA)     0.3295    0.3296    0.3300
      V(TAIL)    0.6724    0.6728    0.6634
      V(TAILN)    0.5282    0.5282    0.5282
    corner ff_hot (ff, 1.32 V, 125 C), Vds - Vdsat in mV
      device      zero   amp_1ma  amp_40ma
      M1A1          36        36        48
      M1A2          36        36        48
      M1B1          38        38        50
      M1B2          38        38        50
      M2A1         311       312       312
      M2A2         311       312       312
      M2B1         309       310       310
      M2B2         309       310       310
      MNT          390       390       380
      MNTN         476       476       476
      M3A           56        56        55
      M3B           54        54        53
      M4A          609       610       609
      M4B           78        94        72
      M8B          339       324       345
      M7A           70        70        70
      M7B           55        55        54
      M5           359       -18       359
      MN6          534       900       534
      MPF          755      1160       755
      V(O1)     0.8370    0.8219    0.8430
      V(X2)     0.8430    0.8219    0.8430
      V(VREF)    0.8367    0.8375    0.8367
      V(OUT2)    0.7077    1.0738    0.7077
      V(FA)     1.1084    1.1091    1.1089
      V(SA)     0.3050    0.3051    0.3058
      V(TAIL)    0.5633    0.5636    0.5533
      V(TAILN)    0.6493    0.6493    0.6493
    worst headroom, first stage: 29 mV (M8B, ss_hot, amp_1ma), aim 50 mV
    worst headroom, second stage and follower: -18 mV (M5, ff_hot, amp_1ma), aim 50 mV
