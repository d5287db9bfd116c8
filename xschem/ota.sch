v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MIN1
l=0.35u
w=128u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {input pair, deep weak inversion (gm/ID about 27) to keep the GBW on a 125 uA tail} -330 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 1 {name=MIN2
l=0.35u
w=128u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {input pair} -120 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 220 0 0 {name=MTAIL
l=2u
w=136.8u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {tail, 12 x MB0 = 125 uA, under each fold source at every corner so no side runs dry in a full-scale step} 30 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MPS1
l=1u
w=240u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {fold source, 15 x MB2, about 175 uA, 1.3 to 1.45 times the tail; wide so that it keeps its gain with 0.17 V across it} -360 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 1 {name=MPS2
l=1u
w=240u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {fold source} 360 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -180 0 0 {name=MPC1
l=0.3u
w=192u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {PMOS cascode, boosted; wide for 0.15 V of saturation at 0.75 V out, short L for a light booster load} -305 -192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 1 {name=MPC2
l=0.3u
w=192u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {PMOS cascode} 445 -192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -40 0 0 {name=MNC1
l=0.65u
w=160u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {NMOS cascode, boosted; 0.18 V at 0.35 V out, L = 0.65u for gain at 110 uA} -305 -52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -40 0 1 {name=MNC2
l=0.65u
w=160u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {NMOS cascode} 445 -52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 80 0 0 {name=MNS1
l=1u
w=150u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {CMFB-driven sink, about 110 uA at the density of MSR; short L keeps CTRL light for a fast CM loop} -360 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 1 {name=MNS2
l=1u
w=150u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {CMFB-driven sink} 360 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1540 840 0 0 {name=MB0
l=2u
w=11.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {IOTA diode, 10 uA in} -1600 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1380 840 0 0 {name=MB1
l=2u
w=11.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {VBP branch 10 uA} -1460 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1380 700 0 0 {name=MEN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {stacks MB1 in standby, where VBP sits at VDD} -1460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1380 580 0 0 {name=MB2
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {VBP diode, 16u so that the fold sources mirror at a low density} -1460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 580 0 0 {name=MB3
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {NMOS booster reference, 10 uA} -1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1160 700 0 0 {name=RN
w=0.5u
l=28u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {14.6 kohm, 0.16 V for the sink drains, leaves 0.19 V for the NMOS cascode at 0.35 V out} -1240 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 840 0 0 {name=MB5
l=2u
w=11.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {VCP branch 10 uA} -1040 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 740 0 0 {name=MEN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {stacks MB5 in standby} -1040 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -980 650 0 0 {name=MB6
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {booster cascode replica} -1040 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -960 550 0 0 {name=RP
w=0.5u
l=29.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {15 kohm, VDD - 0.17 V for the fold drains, leaves 0.16 V for the PMOS cascode at 0.75 V out} -1040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1120 -160 0 0 {name=MAT1
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {booster tail 10 uA} -1060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1280 -20 0 0 {name=MAR1
l=1u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {booster pair, reference side} -1500 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -940 -20 0 1 {name=MAS1
l=1u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {booster pair, senses the sink drain} -900 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1240 120 0 1 {name=MAM1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {booster mirror, L = 2u for booster gain; the larger cascode gate keeps its pole above the crossing} -1500 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 120 0 0 {name=MAO1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {booster mirror} -1040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -160 0 1 {name=MAT2
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {booster tail 10 uA} 1060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -20 0 1 {name=MAR2
l=1u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {booster pair, reference side} 1500 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -20 0 0 {name=MAS2
l=1u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {booster pair, senses the sink drain} 900 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 120 0 0 {name=MAM2
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {booster mirror} 1500 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 120 0 1 {name=MAO2
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {booster mirror} 1040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1240 -460 0 0 {name=MBT1
l=2u
w=11.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {booster tail 10 uA} -1200 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 -560 0 0 {name=MBR1
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {booster pair, reference side} -1460 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1160 -560 0 0 {name=MBS1
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {booster pair, senses the fold node} -1300 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1520 -700 0 0 {name=MBF1
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {booster fold 10 uA} -1425 -712 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -940 -700 0 1 {name=MBG1
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {booster fold 10 uA} -910 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1520 -560 0 0 {name=MBC1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {booster cascode, MB6 density} -1425 -572 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -940 -560 0 1 {name=MBD1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {booster cascode} -910 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1480 -380 0 1 {name=MBM1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {booster mirror} -1435 -392 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 -380 0 0 {name=MBO1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {booster mirror} -885 -392 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -460 0 1 {name=MBT2
l=2u
w=11.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {booster tail 10 uA} 1200 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -560 0 1 {name=MBR2
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {booster pair, reference side} 1460 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -560 0 1 {name=MBS2
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {booster pair, senses the fold node} 1300 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -700 0 1 {name=MBF2
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {booster fold 10 uA} 1565 -712 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -700 0 0 {name=MBG2
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {booster fold 10 uA} 910 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -560 0 1 {name=MBC2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {booster cascode, MB6 density} 1565 -572 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -560 0 0 {name=MBD2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {booster cascode} 910 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -380 0 0 {name=MBM2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {booster mirror} 1575 -392 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -380 0 1 {name=MBO2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {booster mirror} 1025 -392 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 100 0 0 {name=CBN1
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
T {NMOS booster compensation} -860 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 1 {name=CBN2
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
T {NMOS booster compensation} 860 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -760 -560 0 0 {name=CBP1
model=cap_cmim
w=15u
l=15u
m=1
spiceprefix=X}
T {PMOS booster compensation
15 x 15 um: booster loop over 60 deg
on the extracted core (49 deg at 8 x 8 um)} -740 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 -560 0 1 {name=CBP2
model=cap_cmim
w=15u
l=15u
m=1
spiceprefix=X}
T {PMOS booster compensation
15 x 15 um: booster loop over 60 deg
on the extracted core (49 deg at 8 x 8 um)} 740 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 800 3 0 {name=CC1
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
T {CMFB sense cap} 300 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 800 1 0 {name=CC2
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
T {CMFB sense cap} 1220 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 190 560 3 0 {name=CS1
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X}
T {CMFB refresh cap} 130 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 560 1 0 {name=CS2
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X}
T {CMFB refresh cap} 1390 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 640 0 0 {name=MSN0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {CMFB switch} -410 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 640 0 1 {name=MSP0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {CMFB switch} -410 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 640 0 0 {name=MSN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {CMFB switch, refreshes to SREF, the sink replica} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 470 640 0 1 {name=MSP1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {CMFB switch} 240 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 640 0 1 {name=MSN2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {CMFB switch} 1810 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 640 0 0 {name=MSP2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {CMFB switch} 1810 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1390 640 0 1 {name=MSN3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {CMFB switch} 1160 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 640 0 0 {name=MSP3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {CMFB switch} 1160 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 640 0 0 {name=MSN4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {CMFB switch} -130 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 640 0 1 {name=MSP4
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {CMFB switch} -130 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 640 0 0 {name=MSN5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {CMFB switch} 520 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 640 0 1 {name=MSP5
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {CMFB switch} 520 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 640 0 1 {name=MSN6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {CMFB switch} 1530 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 640 0 0 {name=MSP6
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {CMFB switch} 1530 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 640 0 1 {name=MSN7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {CMFB switch} 880 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 640 0 0 {name=MSP7
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {CMFB switch} 880 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 580 0 0 {name=MENP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {EN inverter} -580 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 840 0 0 {name=MENN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {EN inverter} -580 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 1300 0 0 {name=MOFF1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {off clamp} -1560 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 1300 0 0 {name=MOFF2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {off clamp} -1380 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 1160 0 0 {name=MOFF4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {off clamp} -1440 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 1160 0 0 {name=MOFF5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {off clamp} -1240 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 1300 0 0 {name=MOFF8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {holds the booster output at a rail in standby} -1160 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1300 0 0 {name=MOFF9
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {off clamp} -960 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 1300 0 0 {name=MOFF10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {grounds the floating output in standby so that no slow leakage transient remains} -760 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1300 0 0 {name=MOFF11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {off clamp} -560 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 580 0 0 {name=MBK
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {sink reference current, as MB3} -860 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 840 0 0 {name=MSR
l=1u
w=15.2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {sink replica at the sink current density, sets CTRL through the CMFB} -860 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 100 0 0 {name=RGN1
w=0.5u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {0.4 kohm between booster and cascode gate, where the loop bench breaks the booster loop} -760 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 100 0 1 {name=RGN2
w=0.5u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {booster loop break} -520 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -860 -350 0 0 {name=RGP1
w=0.5u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {booster loop break} -840 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 860 -350 0 1 {name=RGP2
w=0.5u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {booster loop break} 840 -300 0 0 0.2 0.2 {}
C {devices/iopin.sym} -1700 -780 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1900 1100 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -1900 1130 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -1900 1160 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -1900 1190 0 1 {name=p5 lab=OUTP}
C {devices/opin.sym} -1900 1220 0 1 {name=p6 lab=OUTN}
C {devices/ipin.sym} -1900 1250 0 0 {name=p7 lab=SENSEP}
C {devices/ipin.sym} -1900 1280 0 0 {name=p8 lab=SENSEN}
C {devices/ipin.sym} -1900 1310 0 0 {name=p9 lab=VCM}
C {devices/ipin.sym} -1700 780 0 0 {name=p10 lab=IOTA}
C {devices/ipin.sym} -1900 1340 0 0 {name=p11 lab=EN}
C {devices/ipin.sym} -1900 1370 0 0 {name=p12 lab=P1}
C {devices/ipin.sym} -1900 1400 0 0 {name=p13 lab=P1_B}
C {devices/ipin.sym} -1900 1430 0 0 {name=p14 lab=P2}
C {devices/ipin.sym} -1900 1460 0 0 {name=p15 lab=P2_B}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -380 -180 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -300 -110 0 1 {name=l3 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -380 -40 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -380 20 0 0 {name=l5 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} -420 80 0 0 {name=l6 sig_type=std_logic lab=CTRL}
C {devices/lab_pin.sym} -220 100 0 0 {name=l7 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -180 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -280 -240 0 0 {name=l9 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} -1540 -700 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -920 -700 0 1 {name=l11 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -1540 -560 0 0 {name=l12 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -1500 -560 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -920 -560 0 1 {name=l14 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -960 -560 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} -1420 -630 0 0 {name=l16 sig_type=std_logic lab=BR1}
C {devices/lab_wire.sym} -1050 -630 0 0 {name=l17 sig_type=std_logic lab=BS1}
C {devices/lab_wire.sym} -1270 -500 0 0 {name=l18 sig_type=std_logic lab=BT1}
C {devices/lab_pin.sym} -1340 -560 0 0 {name=l19 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -1300 -560 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1180 -560 0 0 {name=l21 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} -1140 -560 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1260 -460 0 0 {name=l23 sig_type=std_logic lab=IOTA}
C {devices/lab_pin.sym} -1220 -430 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -1380 -380 0 0 {name=l25 sig_type=std_logic lab=BY1}
C {devices/lab_pin.sym} -1230 -320 1 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -910 -470 0 0 {name=l27 sig_type=std_logic lab=BPN}
C {devices/lab_wire.sym} -640 -180 0 0 {name=l28 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} -1100 -190 1 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1140 -160 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {devices/lab_wire.sym} -1180 -80 0 0 {name=l31 sig_type=std_logic lab=AT1}
C {devices/lab_pin.sym} -1300 -20 0 0 {name=l32 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} -1260 -20 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -920 -20 0 1 {name=l34 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} -960 -20 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} -1110 120 0 0 {name=l36 sig_type=std_logic lab=AD1}
C {devices/lab_pin.sym} -1110 180 1 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -860 40 0 0 {name=l38 sig_type=std_logic lab=BNN}
C {devices/lab_pin.sym} -800 150 1 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -520 -40 0 0 {name=l40 sig_type=std_logic lab=GNN}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l41 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -110 0 0 {name=l43 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 380 20 0 0 {name=l45 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 420 80 0 1 {name=l46 sig_type=std_logic lab=CTRL}
C {devices/lab_pin.sym} 220 100 0 1 {name=l47 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 180 100 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 280 -240 0 0 {name=l49 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1540 -700 0 1 {name=l50 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l51 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1540 -560 0 1 {name=l52 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1500 -560 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -560 0 0 {name=l54 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 960 -560 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1420 -630 0 0 {name=l56 sig_type=std_logic lab=BR2}
C {devices/lab_wire.sym} 1050 -630 0 0 {name=l57 sig_type=std_logic lab=BS2}
C {devices/lab_wire.sym} 1270 -500 0 0 {name=l58 sig_type=std_logic lab=BT2}
C {devices/lab_pin.sym} 1340 -560 0 1 {name=l59 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1300 -560 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -560 0 1 {name=l61 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1140 -560 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -460 0 1 {name=l63 sig_type=std_logic lab=IOTA}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1380 -380 0 0 {name=l65 sig_type=std_logic lab=BY2}
C {devices/lab_pin.sym} 1230 -320 1 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 910 -470 0 0 {name=l67 sig_type=std_logic lab=BPP}
C {devices/lab_wire.sym} 640 -180 0 0 {name=l68 sig_type=std_logic lab=GPP}
C {devices/lab_pin.sym} 1100 -190 1 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -160 0 1 {name=l70 sig_type=std_logic lab=VBP}
C {devices/lab_wire.sym} 1180 -80 0 0 {name=l71 sig_type=std_logic lab=AT2}
C {devices/lab_pin.sym} 1300 -20 0 1 {name=l72 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1260 -20 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l74 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 960 -20 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1110 120 0 0 {name=l76 sig_type=std_logic lab=AD2}
C {devices/lab_pin.sym} 1110 180 1 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 860 40 0 0 {name=l78 sig_type=std_logic lab=BNP}
C {devices/lab_pin.sym} 800 150 1 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 520 -40 0 0 {name=l80 sig_type=std_logic lab=GNP}
C {devices/lab_wire.sym} -90 160 0 0 {name=l81 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -40 220 0 0 {name=l82 sig_type=std_logic lab=IOTA}
C {devices/lab_pin.sym} -100 300 1 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1700 500 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1700 920 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1400 700 0 0 {name=l86 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -1360 700 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -1360 760 0 0 {name=l88 sig_type=std_logic lab=VBPX}
C {devices/lab_wire.sym} -1160 640 0 0 {name=l89 sig_type=std_logic lab=XN}
C {devices/lab_wire.sym} -1280 640 0 0 {name=l90 sig_type=std_logic lab=VBP}
C {devices/lab_wire.sym} -960 600 0 0 {name=l91 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -960 650 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} -960 700 0 0 {name=l93 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -1000 740 0 0 {name=l94 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -960 740 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -960 790 0 0 {name=l96 sig_type=std_logic lab=VCPX}
C {devices/lab_pin.sym} -820 580 0 0 {name=l97 sig_type=std_logic lab=VBP}
C {devices/lab_wire.sym} -780 700 0 0 {name=l98 sig_type=std_logic lab=SREF}
C {devices/lab_pin.sym} -680 700 0 0 {name=l99 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -540 700 0 1 {name=l100 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -1480 1240 1 0 {name=l101 sig_type=std_logic lab=IOTA}
C {devices/lab_pin.sym} -1520 1300 0 0 {name=l102 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -1280 1240 1 0 {name=l103 sig_type=std_logic lab=CTRL}
C {devices/lab_pin.sym} -1320 1300 0 0 {name=l104 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -1080 1240 1 0 {name=l105 sig_type=std_logic lab=GNN}
C {devices/lab_pin.sym} -1120 1300 0 0 {name=l106 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -880 1240 1 0 {name=l107 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} -920 1300 0 0 {name=l108 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -680 1240 1 0 {name=l109 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -720 1300 0 0 {name=l110 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -480 1240 1 0 {name=l111 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -520 1300 0 0 {name=l112 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -1700 1360 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1480 1130 1 0 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1520 1160 0 0 {name=l115 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -1480 1190 0 1 {name=l116 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -1280 1130 1 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1320 1160 0 0 {name=l118 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -1280 1190 0 1 {name=l119 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -420 640 0 0 {name=l120 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -160 640 0 1 {name=l121 sig_type=std_logic lab=P1_B}
C {devices/lab_pin.sym} -380 640 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 640 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -290 730 1 1 {name=l124 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -140 640 0 0 {name=l125 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 120 640 0 1 {name=l126 sig_type=std_logic lab=P2_B}
C {devices/lab_pin.sym} -100 640 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 640 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 230 640 0 0 {name=l129 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 490 640 0 1 {name=l130 sig_type=std_logic lab=P1_B}
C {devices/lab_pin.sym} 270 640 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 450 640 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 730 1 1 {name=l133 sig_type=std_logic lab=SREF}
C {devices/lab_pin.sym} 510 640 0 0 {name=l134 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 770 640 0 1 {name=l135 sig_type=std_logic lab=P2_B}
C {devices/lab_pin.sym} 550 640 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 730 640 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} -250 560 0 0 {name=l138 sig_type=std_logic lab=AP}
C {devices/lab_wire.sym} 400 560 0 0 {name=l139 sig_type=std_logic lab=BP}
C {devices/lab_wire.sym} -10 760 0 0 {name=l140 sig_type=std_logic lab=SENSEP}
C {devices/lab_pin.sym} 2060 640 0 1 {name=l141 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1800 640 0 0 {name=l142 sig_type=std_logic lab=P1_B}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 640 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1930 730 1 1 {name=l145 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1780 640 0 1 {name=l146 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1520 640 0 0 {name=l147 sig_type=std_logic lab=P2_B}
C {devices/lab_pin.sym} 1740 640 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 640 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1410 640 0 1 {name=l150 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1150 640 0 0 {name=l151 sig_type=std_logic lab=P1_B}
C {devices/lab_pin.sym} 1370 640 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1190 640 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 730 1 1 {name=l154 sig_type=std_logic lab=SREF}
C {devices/lab_pin.sym} 1130 640 0 1 {name=l155 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 870 640 0 0 {name=l156 sig_type=std_logic lab=P2_B}
C {devices/lab_pin.sym} 1090 640 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 910 640 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1890 560 0 0 {name=l159 sig_type=std_logic lab=AN}
C {devices/lab_wire.sym} 1240 560 0 0 {name=l160 sig_type=std_logic lab=BN}
C {devices/lab_wire.sym} 1650 760 0 0 {name=l161 sig_type=std_logic lab=SENSEN}
C {devices/lab_pin.sym} 820 840 1 1 {name=l162 sig_type=std_logic lab=CTRL}
N -380 -300 -380 -330 {lab=VDD}
N -380 -330 -380 -780 {lab=VDD}
N -380 -270 -380 -210 {lab=FN}
N -380 -150 -380 -70 {lab=OUTN}
N -380 -110 -300 -110 {lab=OUTN}
N -380 -10 -380 50 {lab=SN}
N -380 80 -380 110 {lab=VSS}
N -380 110 -380 300 {lab=VSS}
N -180 70 -180 -240 {lab=FN}
N -180 -240 -380 -240 {lab=FN}
N -180 130 -180 160 {lab=TAIL}
N -180 160 0 160 {lab=TAIL}
N -1500 -700 -1500 -730 {lab=VDD}
N -1500 -730 -1500 -780 {lab=VDD}
N -960 -700 -960 -730 {lab=VDD}
N -960 -730 -960 -780 {lab=VDD}
N -1500 -670 -1500 -590 {lab=BR1}
N -1300 -590 -1300 -630 {lab=BR1}
N -1300 -630 -1500 -630 {lab=BR1}
N -960 -670 -960 -590 {lab=BS1}
N -1140 -590 -1140 -630 {lab=BS1}
N -1140 -630 -960 -630 {lab=BS1}
N -1300 -530 -1300 -500 {lab=BT1}
N -1300 -500 -1140 -500 {lab=BT1}
N -1140 -500 -1140 -530 {lab=BT1}
N -1220 -490 -1220 -500 {lab=BT1}
N -1220 -460 -1220 -430 {lab=VSS}
N -1500 -530 -1500 -410 {lab=BY1}
N -1460 -380 -1460 -430 {lab=BY1}
N -1460 -430 -1500 -430 {lab=BY1}
N -1460 -380 -1000 -380 {lab=BY1}
N -1500 -380 -1500 -350 {lab=VSS}
N -1500 -350 -1500 -320 {lab=VSS}
N -1500 -320 -960 -320 {lab=VSS}
N -960 -320 -960 -350 {lab=VSS}
N -960 -350 -960 -380 {lab=VSS}
N -960 -530 -960 -410 {lab=BPN}
N -960 -470 -760 -470 {lab=BPN}
N -860 -470 -860 -380 {lab=BPN}
N -760 -590 -760 -780 {lab=VDD}
N -760 -530 -760 -470 {lab=BPN}
N -860 -320 -860 -180 {lab=GPN}
N -860 -180 -420 -180 {lab=GPN}
N -1100 -160 -1100 -190 {lab=VDD}
N -1100 -130 -1100 -80 {lab=AT1}
N -1260 -50 -1260 -80 {lab=AT1}
N -1260 -80 -960 -80 {lab=AT1}
N -960 -80 -960 -50 {lab=AT1}
N -1260 10 -1260 90 {lab=AD1}
N -1220 120 -1220 70 {lab=AD1}
N -1220 70 -1260 70 {lab=AD1}
N -1220 120 -1000 120 {lab=AD1}
N -1260 120 -1260 150 {lab=VSS}
N -1260 150 -1260 180 {lab=VSS}
N -1260 180 -960 180 {lab=VSS}
N -960 180 -960 150 {lab=VSS}
N -960 150 -960 120 {lab=VSS}
N -960 10 -960 90 {lab=BNN}
N -960 40 -700 40 {lab=BNN}
N -800 40 -800 70 {lab=BNN}
N -800 130 -800 150 {lab=VSS}
N -700 40 -700 70 {lab=BNN}
N -700 130 -700 160 {lab=GNN}
N -700 160 -600 160 {lab=GNN}
N -600 160 -600 -40 {lab=GNN}
N -600 -40 -420 -40 {lab=GNN}
N 380 -300 380 -330 {lab=VDD}
N 380 -330 380 -780 {lab=VDD}
N 380 -270 380 -210 {lab=FP}
N 380 -150 380 -70 {lab=OUTP}
N 380 -110 300 -110 {lab=OUTP}
N 380 -10 380 50 {lab=SP}
N 380 80 380 110 {lab=VSS}
N 380 110 380 300 {lab=VSS}
N 180 70 180 -240 {lab=FP}
N 180 -240 380 -240 {lab=FP}
N 180 130 180 160 {lab=TAIL}
N 180 160 0 160 {lab=TAIL}
N 1500 -700 1500 -730 {lab=VDD}
N 1500 -730 1500 -780 {lab=VDD}
N 960 -700 960 -730 {lab=VDD}
N 960 -730 960 -780 {lab=VDD}
N 1500 -670 1500 -590 {lab=BR2}
N 1300 -590 1300 -630 {lab=BR2}
N 1300 -630 1500 -630 {lab=BR2}
N 960 -670 960 -590 {lab=BS2}
N 1140 -590 1140 -630 {lab=BS2}
N 1140 -630 960 -630 {lab=BS2}
N 1300 -530 1300 -500 {lab=BT2}
N 1300 -500 1140 -500 {lab=BT2}
N 1140 -500 1140 -530 {lab=BT2}
N 1220 -490 1220 -500 {lab=BT2}
N 1220 -460 1220 -430 {lab=VSS}
N 1500 -530 1500 -410 {lab=BY2}
N 1460 -380 1460 -430 {lab=BY2}
N 1460 -430 1500 -430 {lab=BY2}
N 1460 -380 1000 -380 {lab=BY2}
N 1500 -380 1500 -350 {lab=VSS}
N 1500 -350 1500 -320 {lab=VSS}
N 1500 -320 960 -320 {lab=VSS}
N 960 -320 960 -350 {lab=VSS}
N 960 -350 960 -380 {lab=VSS}
N 960 -530 960 -410 {lab=BPP}
N 960 -470 760 -470 {lab=BPP}
N 860 -470 860 -380 {lab=BPP}
N 760 -590 760 -780 {lab=VDD}
N 760 -530 760 -470 {lab=BPP}
N 860 -320 860 -180 {lab=GPP}
N 860 -180 420 -180 {lab=GPP}
N 1100 -160 1100 -190 {lab=VDD}
N 1100 -130 1100 -80 {lab=AT2}
N 1260 -50 1260 -80 {lab=AT2}
N 1260 -80 960 -80 {lab=AT2}
N 960 -80 960 -50 {lab=AT2}
N 1260 10 1260 90 {lab=AD2}
N 1220 120 1220 70 {lab=AD2}
N 1220 70 1260 70 {lab=AD2}
N 1220 120 1000 120 {lab=AD2}
N 1260 120 1260 150 {lab=VSS}
N 1260 150 1260 180 {lab=VSS}
N 1260 180 960 180 {lab=VSS}
N 960 180 960 150 {lab=VSS}
N 960 150 960 120 {lab=VSS}
N 960 10 960 90 {lab=BNP}
N 960 40 700 40 {lab=BNP}
N 800 40 800 70 {lab=BNP}
N 800 130 800 150 {lab=VSS}
N 700 40 700 70 {lab=BNP}
N 700 130 700 160 {lab=GNP}
N 700 160 600 160 {lab=GNP}
N 600 160 600 -40 {lab=GNP}
N 600 -40 420 -40 {lab=GNP}
N -1700 -780 1520 -780 {lab=VDD}
N 0 190 0 160 {lab=TAIL}
N 0 220 0 250 {lab=VSS}
N 0 250 0 300 {lab=VSS}
N -380 300 380 300 {lab=VSS}
N -1700 500 -600 500 {lab=VDD}
N -1700 920 -600 920 {lab=VSS}
N -1520 810 -1520 780 {lab=IOTA}
N -1560 840 -1560 800 {lab=IOTA}
N -1560 800 -1520 800 {lab=IOTA}
N -1520 840 -1520 870 {lab=VSS}
N -1520 870 -1520 920 {lab=VSS}
N -1700 780 -1000 780 {lab=IOTA}
N -1360 580 -1360 550 {lab=VDD}
N -1360 550 -1360 500 {lab=VDD}
N -1360 610 -1360 670 {lab=VBP}
N -1400 580 -1400 640 {lab=VBP}
N -1400 640 -1360 640 {lab=VBP}
N -1360 640 -1200 640 {lab=VBP}
N -1200 640 -1200 580 {lab=VBP}
N -1360 730 -1360 810 {lab=VBPX}
N -1400 840 -1400 780 {lab=IOTA}
N -1360 840 -1360 870 {lab=VSS}
N -1360 870 -1360 920 {lab=VSS}
N -1160 580 -1160 550 {lab=VDD}
N -1160 550 -1160 500 {lab=VDD}
N -1160 610 -1160 670 {lab=XN}
N -1160 730 -1160 920 {lab=VSS}
N -960 520 -960 500 {lab=VDD}
N -960 580 -960 620 {lab=XP}
N -960 680 -960 710 {lab=VCP}
N -1000 650 -1000 695 {lab=VCP}
N -1000 695 -960 695 {lab=VCP}
N -960 770 -960 810 {lab=VCPX}
N -1000 840 -1000 780 {lab=IOTA}
N -960 840 -960 870 {lab=VSS}
N -960 870 -960 920 {lab=VSS}
N -780 580 -780 550 {lab=VDD}
N -780 550 -780 500 {lab=VDD}
N -780 610 -780 810 {lab=SREF}
N -820 840 -820 795 {lab=SREF}
N -820 795 -780 795 {lab=SREF}
N -780 840 -780 870 {lab=VSS}
N -780 870 -780 920 {lab=VSS}
N -600 580 -600 550 {lab=VDD}
N -600 550 -600 500 {lab=VDD}
N -600 840 -600 870 {lab=VSS}
N -600 870 -600 920 {lab=VSS}
N -640 580 -640 840 {lab=EN}
N -680 700 -640 700 {lab=EN}
N -600 610 -600 810 {lab=ENB}
N -600 700 -540 700 {lab=ENB}
N -1480 1270 -1480 1240 {lab=IOTA}
N -1480 1300 -1480 1330 {lab=VSS}
N -1480 1330 -1480 1360 {lab=VSS}
N -1280 1270 -1280 1240 {lab=CTRL}
N -1280 1300 -1280 1330 {lab=VSS}
N -1280 1330 -1280 1360 {lab=VSS}
N -1080 1270 -1080 1240 {lab=GNN}
N -1080 1300 -1080 1330 {lab=VSS}
N -1080 1330 -1080 1360 {lab=VSS}
N -880 1270 -880 1240 {lab=GNP}
N -880 1300 -880 1330 {lab=VSS}
N -880 1330 -880 1360 {lab=VSS}
N -680 1270 -680 1240 {lab=OUTP}
N -680 1300 -680 1330 {lab=VSS}
N -680 1330 -680 1360 {lab=VSS}
N -480 1270 -480 1240 {lab=OUTN}
N -480 1300 -480 1330 {lab=VSS}
N -480 1330 -480 1360 {lab=VSS}
N -1700 1360 -480 1360 {lab=VSS}
N -1480 1160 -1480 1130 {lab=VDD}
N -1280 1160 -1280 1130 {lab=VDD}
N -380 610 -380 560 {lab=AP}
N -380 560 -200 560 {lab=AP}
N -200 560 -200 610 {lab=AP}
N -380 670 -380 700 {lab=VCM}
N -380 700 -200 700 {lab=VCM}
N -200 700 -200 670 {lab=VCM}
N -290 700 -290 730 {lab=VCM}
N -100 610 -100 560 {lab=AP}
N -100 560 80 560 {lab=AP}
N 80 560 80 610 {lab=AP}
N -100 670 -100 700 {lab=SENSEP}
N -100 700 80 700 {lab=SENSEP}
N 80 700 80 670 {lab=SENSEP}
N 270 610 270 560 {lab=BP}
N 270 560 450 560 {lab=BP}
N 450 560 450 610 {lab=BP}
N 270 670 270 700 {lab=SREF}
N 270 700 450 700 {lab=SREF}
N 450 700 450 670 {lab=SREF}
N 360 700 360 730 {lab=SREF}
N 550 610 550 560 {lab=BP}
N 550 560 730 560 {lab=BP}
N 730 560 730 610 {lab=BP}
N 550 670 550 700 {lab=CTRL}
N 550 700 730 700 {lab=CTRL}
N 730 700 730 670 {lab=CTRL}
N -380 560 160 560 {lab=AP}
N 220 560 730 560 {lab=BP}
N -10 700 -10 800 {lab=SENSEP}
N -10 800 330 800 {lab=SENSEP}
N 640 700 640 800 {lab=CTRL}
N 640 800 390 800 {lab=CTRL}
N 640 800 820 800 {lab=CTRL}
N 2020 610 2020 560 {lab=AN}
N 2020 560 1840 560 {lab=AN}
N 1840 560 1840 610 {lab=AN}
N 2020 670 2020 700 {lab=VCM}
N 2020 700 1840 700 {lab=VCM}
N 1840 700 1840 670 {lab=VCM}
N 1930 700 1930 730 {lab=VCM}
N 1740 610 1740 560 {lab=AN}
N 1740 560 1560 560 {lab=AN}
N 1560 560 1560 610 {lab=AN}
N 1740 670 1740 700 {lab=SENSEN}
N 1740 700 1560 700 {lab=SENSEN}
N 1560 700 1560 670 {lab=SENSEN}
N 1370 610 1370 560 {lab=BN}
N 1370 560 1190 560 {lab=BN}
N 1190 560 1190 610 {lab=BN}
N 1370 670 1370 700 {lab=SREF}
N 1370 700 1190 700 {lab=SREF}
N 1190 700 1190 670 {lab=SREF}
N 1280 700 1280 730 {lab=SREF}
N 1090 610 1090 560 {lab=BN}
N 1090 560 910 560 {lab=BN}
N 910 560 910 610 {lab=BN}
N 1090 670 1090 700 {lab=CTRL}
N 1090 700 910 700 {lab=CTRL}
N 910 700 910 670 {lab=CTRL}
N 2020 560 1480 560 {lab=AN}
N 1420 560 910 560 {lab=BN}
N 1650 700 1650 800 {lab=SENSEN}
N 1650 800 1310 800 {lab=SENSEN}
N 1000 700 1000 800 {lab=CTRL}
N 1000 800 1250 800 {lab=CTRL}
N 1000 800 820 800 {lab=CTRL}
N 820 800 820 840 {lab=CTRL}
