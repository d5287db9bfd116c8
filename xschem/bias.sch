v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNA
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 70 0 1 {name=l1 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {unit NMOS} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MNB
l=1u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 70 0 1 {name=l5 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 700 100 0 0 {name=l6 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 740 130 0 1 {name=l7 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 740 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {K = 8} 780 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 100 0 0 {name=RB
w=0.5u
l=39u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1140 70 0 1 {name=l9 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1140 130 0 1 {name=l10 sig_type=std_logic lab=RX}
T {sets the core current, about 3.5 uA} 1200 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 100 0 0 {name=MENB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 70 0 1 {name=l11 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 1540 100 0 0 {name=l12 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1580 130 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {EN on the source side, so no charge reaches PB} 1620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1980 100 0 0 {name=R2
w=0.5u
l=480u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1980 70 0 1 {name=l15 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1980 130 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {holds the off state, about 1 uA running} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 100 0 0 {name=MPA
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l18 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l19 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {mirror} 2460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MPB
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 270 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 320 330 0 1 {name=l23 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 320 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {mirror diode} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 300 0 0 {name=MPW
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 270 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 300 0 0 {name=l26 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 740 330 0 1 {name=l27 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 740 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {feeds the Vgs/R branch} 780 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 300 0 0 {name=MW
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 270 0 1 {name=l29 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l30 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 1160 330 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {Vgs reference, takes what R3 leaves} 1200 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 300 0 0 {name=R3
w=0.5u
l=166u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1560 270 0 1 {name=l33 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {Vgs/R3 is the flat current} 1620 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 300 0 0 {name=MPO
l=1u
w=18.4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1960 300 0 0 {name=l36 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l37 sig_type=std_logic lab=IOTA}
C {devices/lab_pin.sym} 2000 300 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {4.6 x core current} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MNS
l=2u
w=36u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l39 sig_type=std_logic lab=IOTA}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l40 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {subtracts 4.5 x MW, leaves IOTA near 10 uA} 2460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPV
l=1u
w=9.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 470 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 500 0 0 {name=l44 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 320 530 0 1 {name=l45 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 320 500 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {replica stack feed, 2.3 x core current} 360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 500 0 0 {name=MNV
l=2u
w=18u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 470 0 1 {name=l47 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 700 500 0 0 {name=l48 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 740 530 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 500 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {same subtraction as IOTA, leaves 5 uA in the stack} 780 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 500 0 0 {name=MREP
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 470 0 1 {name=l51 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l52 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 1160 530 0 1 {name=l53 sig_type=std_logic lab=RV}
C {devices/lab_pin.sym} 1160 500 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {input pair replica, same current density; VR is the design value of VCMI} 1200 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 500 0 0 {name=RV
w=0.5u
l=95u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1560 470 0 1 {name=l55 sig_type=std_logic lab=RV}
C {devices/lab_pin.sym} 1560 530 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {tail headroom, about 0.2 V, so that the OTA tail stays in saturation at ss, 1.08 V, 85 C} 1620 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1980 500 0 0 {name=CV1
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1980 470 0 1 {name=l57 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 1980 530 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {VCMI decoupling} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 500 0 0 {name=CV2
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2400 470 0 1 {name=l59 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 2400 530 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {VCMI decoupling} 2460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 700 0 0 {name=CV3
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 670 0 1 {name=l61 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 300 730 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {VCMI decoupling} 360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 700 0 0 {name=CV4
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l63 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 720 730 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {VCMI decoupling} 780 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 700 0 0 {name=MSU
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 670 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l66 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1160 730 0 1 {name=l67 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1160 700 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {start-up injector} 1200 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 700 0 0 {name=MSK
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 700 0 0 {name=l70 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1580 730 0 1 {name=l71 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1580 700 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {core current, releases MSU} 1620 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 700 0 0 {name=MSL
l=80u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 670 0 1 {name=l73 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1960 700 0 0 {name=l74 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2000 730 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 700 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {weak pull-down, well under MSK} 2040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 700 0 0 {name=MSX
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l78 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l79 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 2420 700 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {start-up off in standby} 2460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MENP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 870 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 900 0 0 {name=l82 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 320 930 0 1 {name=l83 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 320 900 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {EN inverter} 360 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=MENN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 870 0 1 {name=l85 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 700 900 0 0 {name=l86 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 740 930 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 900 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {EN inverter} 780 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 900 0 0 {name=MOFF1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 870 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l90 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1160 930 0 1 {name=l91 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1160 900 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {off clamp} 1200 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 900 0 0 {name=MOFF2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 870 0 1 {name=l93 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l94 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {off clamp} 1620 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 900 0 0 {name=MOFF3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 870 0 1 {name=l97 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 1960 900 0 0 {name=l98 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2000 930 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 900 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {off clamp} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MPOR
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l103 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {slow pull-up} 2460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1100 0 0 {name=CPOR
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l105 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 300 1130 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {POR delay} 360 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1100 0 0 {name=MPI1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l108 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 740 1130 0 1 {name=l109 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 740 1100 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {POR buffer} 780 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1100 0 0 {name=MNI1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1070 0 1 {name=l111 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l112 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1160 1130 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 1100 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {POR buffer} 1200 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1100 0 0 {name=MPI2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1070 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 1100 0 0 {name=l116 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1580 1130 0 1 {name=l117 sig_type=std_logic lab=PORB}
C {devices/lab_pin.sym} 1580 1100 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {POR buffer} 1620 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1100 0 0 {name=MNI2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 1070 0 1 {name=l119 sig_type=std_logic lab=PORB}
C {devices/lab_pin.sym} 1960 1100 0 0 {name=l120 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2000 1130 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 1100 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {POR buffer} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=MF
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l123 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l124 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l125 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {follower replica at the density of MFT} 360 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1300 0 0 {name=MFH
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l127 sig_type=std_logic lab=VD}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l128 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {follower drain switch, stops its leakage in standby} 780 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1300 0 0 {name=MFT
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1270 0 1 {name=l131 sig_type=std_logic lab=VD}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l132 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1160 1330 0 1 {name=l133 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 1160 1300 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {VCMI source follower, about 20 uA, so that a pair swap cannot move VCMI for long} 1200 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1300 0 0 {name=MFK
l=2u
w=34.2u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1270 0 1 {name=l135 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l136 sig_type=std_logic lab=KD}
C {devices/lab_pin.sym} 1580 1330 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 1300 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {follower sink, 6 x MKD} 1620 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1300 0 0 {name=MKP
l=1u
w=4.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 1330 0 1 {name=l139 sig_type=std_logic lab=KD}
C {devices/lab_pin.sym} 1960 1300 0 0 {name=l140 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2000 1270 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 1300 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {sink reference feed, 1.15 x core current} 2040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=MKN
l=2u
w=9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1270 0 1 {name=l143 sig_type=std_logic lab=KD}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l144 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 2420 1330 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1300 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {subtracts as for IOTA, leaves about 2.5 uA} 2460 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=MKD
l=2u
w=5.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l147 sig_type=std_logic lab=KD}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l148 sig_type=std_logic lab=KD}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {sink reference diode} 360 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1500 0 0 {name=CV5
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l151 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 720 1530 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {VCMI decoupling} 780 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 1500 0 0 {name=CV6
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1140 1470 0 1 {name=l153 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 1140 1530 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {VCMI decoupling} 1200 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1500 0 0 {name=CVG
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1560 1470 0 1 {name=l155 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1560 1530 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {holds the follower gate} 1620 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1500 0 0 {name=MOFF5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 1470 0 1 {name=l157 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1960 1500 0 0 {name=l158 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2000 1530 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 1500 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {off clamp} 2040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=MOFF6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l161 sig_type=std_logic lab=KD}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l162 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1500 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {off clamp} 2460 1540 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -200 -140 0 0 {name=p4 lab=IOTA}
C {devices/opin.sym} -200 -120 0 0 {name=p5 lab=VCMI}
C {devices/opin.sym} -200 -100 0 0 {name=p6 lab=PORB}
