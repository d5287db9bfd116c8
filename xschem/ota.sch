v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MIN1
l=0.5u
w=48u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 70 0 1 {name=l1 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input pair, weak inversion, short L for a small input capacitance} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MIN2
l=0.5u
w=48u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 70 0 1 {name=l5 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 700 100 0 0 {name=l6 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 740 130 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 740 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input pair} 780 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 100 0 0 {name=MTAIL
l=2u
w=205.2u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 70 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l10 sig_type=std_logic lab=IOTA}
C {devices/lab_pin.sym} 1160 130 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {tail, 18 x MB0 = 180 uA} 1200 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 100 0 0 {name=MPS1
l=1u
w=192u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 70 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 100 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1580 130 0 1 {name=l15 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1580 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {fold source, 12 x MB2, about 140 uA; wide so that it keeps its gain with 0.17 V across it} 1620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 100 0 0 {name=MPS2
l=1u
w=192u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 70 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1960 100 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2000 130 0 1 {name=l19 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 2000 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {fold source} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 100 0 0 {name=MPC1
l=0.3u
w=96u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l21 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l22 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l23 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {PMOS cascode, boosted; wide for 0.15 V of saturation at 0.75 V out, short L for a light booster load} 2460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MPC2
l=0.3u
w=96u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 270 0 1 {name=l25 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 280 300 0 0 {name=l26 sig_type=std_logic lab=GPP}
C {devices/lab_pin.sym} 320 330 0 1 {name=l27 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 320 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {PMOS cascode} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=MNC1
l=0.5u
w=64u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 270 0 1 {name=l29 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 700 300 0 0 {name=l30 sig_type=std_logic lab=GNN}
C {devices/lab_pin.sym} 740 330 0 1 {name=l31 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 740 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {NMOS cascode, boosted; 0.18 V at 0.35 V out} 780 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 300 0 0 {name=MNC2
l=0.5u
w=64u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 270 0 1 {name=l33 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l34 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 1160 330 0 1 {name=l35 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1160 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {NMOS cascode} 1200 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 300 0 0 {name=MNS1
l=1u
w=75u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 270 0 1 {name=l37 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l38 sig_type=std_logic lab=CTRL}
C {devices/lab_pin.sym} 1580 330 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {CMFB-driven sink, about 50 uA at the density of MSR; short L keeps CTRL light for a fast CM loop} 1620 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 300 0 0 {name=MNS2
l=1u
w=75u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l41 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1960 300 0 0 {name=l42 sig_type=std_logic lab=CTRL}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {CMFB-driven sink} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MB0
l=2u
w=11.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l45 sig_type=std_logic lab=IOTA}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l46 sig_type=std_logic lab=IOTA}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {IOTA diode, 10 uA in} 2460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MB1
l=2u
w=11.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 470 0 1 {name=l49 sig_type=std_logic lab=VBPX}
C {devices/lab_pin.sym} 280 500 0 0 {name=l50 sig_type=std_logic lab=IOTA}
C {devices/lab_pin.sym} 320 530 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 500 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {VBP branch 10 uA} 360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 500 0 0 {name=MEN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 470 0 1 {name=l53 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 700 500 0 0 {name=l54 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 740 530 0 1 {name=l55 sig_type=std_logic lab=VBPX}
C {devices/lab_pin.sym} 740 500 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {stacks MB1 in standby, where VBP sits at VDD} 780 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 500 0 0 {name=MB2
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 470 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l58 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1160 530 0 1 {name=l59 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1160 500 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {VBP diode, 16u so that the fold sources mirror at a low density} 1200 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 500 0 0 {name=MB3
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l62 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1580 530 0 1 {name=l63 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1580 500 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {NMOS booster reference, 10 uA} 1620 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1980 500 0 0 {name=RN
w=0.5u
l=28u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1980 470 0 1 {name=l65 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1980 530 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {14.6 kohm, 0.16 V for the sink drains, leaves 0.19 V for the NMOS cascode at 0.35 V out} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=MB5
l=2u
w=11.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l67 sig_type=std_logic lab=VCPX}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l68 sig_type=std_logic lab=IOTA}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {VCP branch 10 uA} 2460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MEN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 670 0 1 {name=l71 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 280 700 0 0 {name=l72 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 320 730 0 1 {name=l73 sig_type=std_logic lab=VCPX}
C {devices/lab_pin.sym} 320 700 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {stacks MB5 in standby} 360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 700 0 0 {name=MB6
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 670 0 1 {name=l75 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 700 700 0 0 {name=l76 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 740 730 0 1 {name=l77 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 740 700 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {booster cascode replica} 780 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 700 0 0 {name=RP
w=0.5u
l=29.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1140 670 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 730 0 1 {name=l80 sig_type=std_logic lab=XP}
T {15 kohm, VDD - 0.17 V for the fold drains, leaves 0.16 V for the PMOS cascode at 0.75 V out} 1200 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 700 0 0 {name=MAT1
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 700 0 0 {name=l82 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1580 730 0 1 {name=l83 sig_type=std_logic lab=AT1}
C {devices/lab_pin.sym} 1580 700 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {booster tail 10 uA} 1620 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 700 0 0 {name=MAR1
l=1u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 670 0 1 {name=l85 sig_type=std_logic lab=AT1}
C {devices/lab_pin.sym} 1960 700 0 0 {name=l86 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 2000 730 0 1 {name=l87 sig_type=std_logic lab=AD1}
C {devices/lab_pin.sym} 2000 700 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {booster pair, reference side} 2040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 700 0 0 {name=MAS1
l=1u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l89 sig_type=std_logic lab=AT1}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l90 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l91 sig_type=std_logic lab=BNN}
C {devices/lab_pin.sym} 2420 700 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {booster pair, senses the sink drain} 2460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MAM1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 870 0 1 {name=l93 sig_type=std_logic lab=AD1}
C {devices/lab_pin.sym} 280 900 0 0 {name=l94 sig_type=std_logic lab=AD1}
C {devices/lab_pin.sym} 320 930 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 900 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {booster mirror, L = 1u keeps its pole well above the booster crossing} 360 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=MAO1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 870 0 1 {name=l97 sig_type=std_logic lab=BNN}
C {devices/lab_pin.sym} 700 900 0 0 {name=l98 sig_type=std_logic lab=AD1}
C {devices/lab_pin.sym} 740 930 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 900 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {booster mirror} 780 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 900 0 0 {name=MAT2
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 870 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l102 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1160 930 0 1 {name=l103 sig_type=std_logic lab=AT2}
C {devices/lab_pin.sym} 1160 900 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {booster tail 10 uA} 1200 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 900 0 0 {name=MAR2
l=1u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 870 0 1 {name=l105 sig_type=std_logic lab=AT2}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l106 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l107 sig_type=std_logic lab=AD2}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {booster pair, reference side} 1620 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 900 0 0 {name=MAS2
l=1u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 870 0 1 {name=l109 sig_type=std_logic lab=AT2}
C {devices/lab_pin.sym} 1960 900 0 0 {name=l110 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 2000 930 0 1 {name=l111 sig_type=std_logic lab=BNP}
C {devices/lab_pin.sym} 2000 900 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {booster pair, senses the sink drain} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MAM2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l113 sig_type=std_logic lab=AD2}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l114 sig_type=std_logic lab=AD2}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {booster mirror} 2460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MAO2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l117 sig_type=std_logic lab=BNP}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l118 sig_type=std_logic lab=AD2}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {booster mirror} 360 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1100 0 0 {name=MBT1
l=2u
w=11.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l121 sig_type=std_logic lab=BT1}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l122 sig_type=std_logic lab=IOTA}
C {devices/lab_pin.sym} 740 1130 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1100 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {booster tail 10 uA} 780 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1100 0 0 {name=MBR1
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1070 0 1 {name=l125 sig_type=std_logic lab=BR1}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l126 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1160 1130 0 1 {name=l127 sig_type=std_logic lab=BT1}
C {devices/lab_pin.sym} 1160 1100 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {booster pair, reference side} 1200 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1100 0 0 {name=MBS1
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1070 0 1 {name=l129 sig_type=std_logic lab=BS1}
C {devices/lab_pin.sym} 1540 1100 0 0 {name=l130 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1580 1130 0 1 {name=l131 sig_type=std_logic lab=BT1}
C {devices/lab_pin.sym} 1580 1100 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {booster pair, senses the fold node} 1620 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1100 0 0 {name=MBF1
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 1070 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1960 1100 0 0 {name=l134 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2000 1130 0 1 {name=l135 sig_type=std_logic lab=BR1}
C {devices/lab_pin.sym} 2000 1100 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {booster fold 10 uA} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1100 0 0 {name=MBG1
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l138 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2420 1130 0 1 {name=l139 sig_type=std_logic lab=BS1}
C {devices/lab_pin.sym} 2420 1100 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {booster fold 10 uA} 2460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=MBC1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l141 sig_type=std_logic lab=BR1}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l142 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l143 sig_type=std_logic lab=BY1}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {booster cascode, MB6 density} 360 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1300 0 0 {name=MBD1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l145 sig_type=std_logic lab=BS1}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l146 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l147 sig_type=std_logic lab=BPN}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {booster cascode} 780 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1300 0 0 {name=MBM1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1270 0 1 {name=l149 sig_type=std_logic lab=BY1}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l150 sig_type=std_logic lab=BY1}
C {devices/lab_pin.sym} 1160 1330 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 1300 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {booster mirror} 1200 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1300 0 0 {name=MBO1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1270 0 1 {name=l153 sig_type=std_logic lab=BPN}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l154 sig_type=std_logic lab=BY1}
C {devices/lab_pin.sym} 1580 1330 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 1300 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {booster mirror} 1620 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1300 0 0 {name=MBT2
l=2u
w=11.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 1270 0 1 {name=l157 sig_type=std_logic lab=BT2}
C {devices/lab_pin.sym} 1960 1300 0 0 {name=l158 sig_type=std_logic lab=IOTA}
C {devices/lab_pin.sym} 2000 1330 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 1300 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {booster tail 10 uA} 2040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=MBR2
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1270 0 1 {name=l161 sig_type=std_logic lab=BR2}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l162 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 2420 1330 0 1 {name=l163 sig_type=std_logic lab=BT2}
C {devices/lab_pin.sym} 2420 1300 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {booster pair, reference side} 2460 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=MBS2
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l165 sig_type=std_logic lab=BS2}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l166 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l167 sig_type=std_logic lab=BT2}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {booster pair, senses the fold node} 360 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1500 0 0 {name=MBF2
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1470 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l170 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 740 1530 0 1 {name=l171 sig_type=std_logic lab=BR2}
C {devices/lab_pin.sym} 740 1500 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {booster fold 10 uA} 780 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1500 0 0 {name=MBG2
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1470 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 1500 0 0 {name=l174 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1160 1530 0 1 {name=l175 sig_type=std_logic lab=BS2}
C {devices/lab_pin.sym} 1160 1500 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {booster fold 10 uA} 1200 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1500 0 0 {name=MBC2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1470 0 1 {name=l177 sig_type=std_logic lab=BR2}
C {devices/lab_pin.sym} 1540 1500 0 0 {name=l178 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1580 1530 0 1 {name=l179 sig_type=std_logic lab=BY2}
C {devices/lab_pin.sym} 1580 1500 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {booster cascode, MB6 density} 1620 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1500 0 0 {name=MBD2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 1470 0 1 {name=l181 sig_type=std_logic lab=BS2}
C {devices/lab_pin.sym} 1960 1500 0 0 {name=l182 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2000 1530 0 1 {name=l183 sig_type=std_logic lab=BPP}
C {devices/lab_pin.sym} 2000 1500 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {booster cascode} 2040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=MBM2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l185 sig_type=std_logic lab=BY2}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l186 sig_type=std_logic lab=BY2}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1500 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {booster mirror} 2460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1700 0 0 {name=MBO2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1670 0 1 {name=l189 sig_type=std_logic lab=BPP}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l190 sig_type=std_logic lab=BY2}
C {devices/lab_pin.sym} 320 1730 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1700 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {booster mirror} 360 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1700 0 0 {name=CBN1
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 720 1670 0 1 {name=l193 sig_type=std_logic lab=BNN}
C {devices/lab_pin.sym} 720 1730 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {NMOS booster compensation} 780 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 1700 0 0 {name=CBN2
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1140 1670 0 1 {name=l195 sig_type=std_logic lab=BNP}
C {devices/lab_pin.sym} 1140 1730 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {NMOS booster compensation} 1200 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1700 0 0 {name=CBP1
model=cap_cmim
w=15u
l=15u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1560 1670 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 1730 0 1 {name=l198 sig_type=std_logic lab=BPN}
T {PMOS booster compensation
15 x 15 um: booster loop over 60 deg
on the extracted core (49 deg at 8 x 8 um)} 1620 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1980 1700 0 0 {name=CBP2
model=cap_cmim
w=15u
l=15u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1980 1670 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 1730 0 1 {name=l200 sig_type=std_logic lab=BPP}
T {PMOS booster compensation
15 x 15 um: booster loop over 60 deg
on the extracted core (49 deg at 8 x 8 um)} 2040 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1700 0 0 {name=CC1
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2400 1670 0 1 {name=l201 sig_type=std_logic lab=SENSEP}
C {devices/lab_pin.sym} 2400 1730 0 1 {name=l202 sig_type=std_logic lab=CTRL}
T {CMFB sense cap} 2460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1900 0 0 {name=CC2
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 1870 0 1 {name=l203 sig_type=std_logic lab=SENSEN}
C {devices/lab_pin.sym} 300 1930 0 1 {name=l204 sig_type=std_logic lab=CTRL}
T {CMFB sense cap} 360 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1900 0 0 {name=CS1
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 720 1870 0 1 {name=l205 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 720 1930 0 1 {name=l206 sig_type=std_logic lab=BP}
T {CMFB refresh cap} 780 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 1900 0 0 {name=CS2
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1140 1870 0 1 {name=l207 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1140 1930 0 1 {name=l208 sig_type=std_logic lab=BN}
T {CMFB refresh cap} 1200 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1900 0 0 {name=MSN0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1870 0 1 {name=l209 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 1540 1900 0 0 {name=l210 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1580 1930 0 1 {name=l211 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1580 1900 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {CMFB switch} 1620 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1900 0 0 {name=MSP0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 1870 0 1 {name=l213 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 1960 1900 0 0 {name=l214 sig_type=std_logic lab=P1_B}
C {devices/lab_pin.sym} 2000 1930 0 1 {name=l215 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2000 1900 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {CMFB switch} 2040 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1900 0 0 {name=MSN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1870 0 1 {name=l217 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 2380 1900 0 0 {name=l218 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 2420 1930 0 1 {name=l219 sig_type=std_logic lab=SREF}
C {devices/lab_pin.sym} 2420 1900 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {CMFB switch, refreshes to SREF, the sink replica} 2460 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2100 0 0 {name=MSP1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2070 0 1 {name=l221 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l222 sig_type=std_logic lab=P1_B}
C {devices/lab_pin.sym} 320 2130 0 1 {name=l223 sig_type=std_logic lab=SREF}
C {devices/lab_pin.sym} 320 2100 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {CMFB switch} 360 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2100 0 0 {name=MSN2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 2070 0 1 {name=l225 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 700 2100 0 0 {name=l226 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 740 2130 0 1 {name=l227 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 740 2100 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {CMFB switch} 780 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2100 0 0 {name=MSP2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 2070 0 1 {name=l229 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1120 2100 0 0 {name=l230 sig_type=std_logic lab=P1_B}
C {devices/lab_pin.sym} 1160 2130 0 1 {name=l231 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1160 2100 0 1 {name=l232 sig_type=std_logic lab=VDD}
T {CMFB switch} 1200 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2100 0 0 {name=MSN3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 2070 0 1 {name=l233 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1540 2100 0 0 {name=l234 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1580 2130 0 1 {name=l235 sig_type=std_logic lab=SREF}
C {devices/lab_pin.sym} 1580 2100 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {CMFB switch} 1620 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 2100 0 0 {name=MSP3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 2070 0 1 {name=l237 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1960 2100 0 0 {name=l238 sig_type=std_logic lab=P1_B}
C {devices/lab_pin.sym} 2000 2130 0 1 {name=l239 sig_type=std_logic lab=SREF}
C {devices/lab_pin.sym} 2000 2100 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {CMFB switch} 2040 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2100 0 0 {name=MSN4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 2070 0 1 {name=l241 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 2380 2100 0 0 {name=l242 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2420 2130 0 1 {name=l243 sig_type=std_logic lab=SENSEP}
C {devices/lab_pin.sym} 2420 2100 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {CMFB switch} 2460 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2300 0 0 {name=MSP4
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2270 0 1 {name=l245 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 280 2300 0 0 {name=l246 sig_type=std_logic lab=P2_B}
C {devices/lab_pin.sym} 320 2330 0 1 {name=l247 sig_type=std_logic lab=SENSEP}
C {devices/lab_pin.sym} 320 2300 0 1 {name=l248 sig_type=std_logic lab=VDD}
T {CMFB switch} 360 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2300 0 0 {name=MSN5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 2270 0 1 {name=l249 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 700 2300 0 0 {name=l250 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 740 2330 0 1 {name=l251 sig_type=std_logic lab=CTRL}
C {devices/lab_pin.sym} 740 2300 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {CMFB switch} 780 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2300 0 0 {name=MSP5
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 2270 0 1 {name=l253 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1120 2300 0 0 {name=l254 sig_type=std_logic lab=P2_B}
C {devices/lab_pin.sym} 1160 2330 0 1 {name=l255 sig_type=std_logic lab=CTRL}
C {devices/lab_pin.sym} 1160 2300 0 1 {name=l256 sig_type=std_logic lab=VDD}
T {CMFB switch} 1200 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2300 0 0 {name=MSN6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 2270 0 1 {name=l257 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1540 2300 0 0 {name=l258 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1580 2330 0 1 {name=l259 sig_type=std_logic lab=SENSEN}
C {devices/lab_pin.sym} 1580 2300 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {CMFB switch} 1620 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 2300 0 0 {name=MSP6
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 2270 0 1 {name=l261 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1960 2300 0 0 {name=l262 sig_type=std_logic lab=P2_B}
C {devices/lab_pin.sym} 2000 2330 0 1 {name=l263 sig_type=std_logic lab=SENSEN}
C {devices/lab_pin.sym} 2000 2300 0 1 {name=l264 sig_type=std_logic lab=VDD}
T {CMFB switch} 2040 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2300 0 0 {name=MSN7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 2270 0 1 {name=l265 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 2380 2300 0 0 {name=l266 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2420 2330 0 1 {name=l267 sig_type=std_logic lab=CTRL}
C {devices/lab_pin.sym} 2420 2300 0 1 {name=l268 sig_type=std_logic lab=VSS}
T {CMFB switch} 2460 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2500 0 0 {name=MSP7
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2470 0 1 {name=l269 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 280 2500 0 0 {name=l270 sig_type=std_logic lab=P2_B}
C {devices/lab_pin.sym} 320 2530 0 1 {name=l271 sig_type=std_logic lab=CTRL}
C {devices/lab_pin.sym} 320 2500 0 1 {name=l272 sig_type=std_logic lab=VDD}
T {CMFB switch} 360 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2500 0 0 {name=MENP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 2470 0 1 {name=l273 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 2500 0 0 {name=l274 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 740 2530 0 1 {name=l275 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 740 2500 0 1 {name=l276 sig_type=std_logic lab=VDD}
T {EN inverter} 780 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2500 0 0 {name=MENN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 2470 0 1 {name=l277 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1120 2500 0 0 {name=l278 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1160 2530 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 2500 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {EN inverter} 1200 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2500 0 0 {name=MOFF1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 2470 0 1 {name=l281 sig_type=std_logic lab=IOTA}
C {devices/lab_pin.sym} 1540 2500 0 0 {name=l282 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1580 2530 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 2500 0 1 {name=l284 sig_type=std_logic lab=VSS}
T {off clamp} 1620 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2500 0 0 {name=MOFF2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 2470 0 1 {name=l285 sig_type=std_logic lab=CTRL}
C {devices/lab_pin.sym} 1960 2500 0 0 {name=l286 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2000 2530 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 2500 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {off clamp} 2040 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2500 0 0 {name=MOFF4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 2470 0 1 {name=l289 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 2500 0 0 {name=l290 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2420 2530 0 1 {name=l291 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2420 2500 0 1 {name=l292 sig_type=std_logic lab=VDD}
T {off clamp} 2460 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2700 0 0 {name=MOFF5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2670 0 1 {name=l293 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 2700 0 0 {name=l294 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 320 2730 0 1 {name=l295 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 320 2700 0 1 {name=l296 sig_type=std_logic lab=VDD}
T {off clamp} 360 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2700 0 0 {name=MOFF8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 2670 0 1 {name=l297 sig_type=std_logic lab=GNN}
C {devices/lab_pin.sym} 700 2700 0 0 {name=l298 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 740 2730 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 2700 0 1 {name=l300 sig_type=std_logic lab=VSS}
T {holds the booster output at a rail in standby} 780 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2700 0 0 {name=MOFF9
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 2670 0 1 {name=l301 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 1120 2700 0 0 {name=l302 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1160 2730 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 2700 0 1 {name=l304 sig_type=std_logic lab=VSS}
T {off clamp} 1200 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2700 0 0 {name=MOFF10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 2670 0 1 {name=l305 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1540 2700 0 0 {name=l306 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1580 2730 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 2700 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {grounds the floating output in standby so that no slow leakage transient remains} 1620 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2700 0 0 {name=MOFF11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 2670 0 1 {name=l309 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1960 2700 0 0 {name=l310 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2000 2730 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 2700 0 1 {name=l312 sig_type=std_logic lab=VSS}
T {off clamp} 2040 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2900 0 0 {name=MBK
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2930 0 1 {name=l313 sig_type=std_logic lab=SREF}
C {devices/lab_pin.sym} 280 2900 0 0 {name=l314 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 320 2870 0 1 {name=l315 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 2900 0 1 {name=l316 sig_type=std_logic lab=VDD}
T {sink reference current, as MB3} 360 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2900 0 0 {name=MSR
l=1u
w=17.7u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 2870 0 1 {name=l317 sig_type=std_logic lab=SREF}
C {devices/lab_pin.sym} 700 2900 0 0 {name=l318 sig_type=std_logic lab=SREF}
C {devices/lab_pin.sym} 740 2930 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 2900 0 1 {name=l320 sig_type=std_logic lab=VSS}
T {sink replica at the sink current density, sets CTRL through the CMFB} 780 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 2900 0 0 {name=RGN1
w=0.5u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1140 2870 0 1 {name=l321 sig_type=std_logic lab=BNN}
C {devices/lab_pin.sym} 1140 2930 0 1 {name=l322 sig_type=std_logic lab=GNN}
T {0.4 kohm between booster and cascode gate, where the loop bench breaks the booster loop} 1200 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 2900 0 0 {name=RGN2
w=0.5u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1560 2870 0 1 {name=l323 sig_type=std_logic lab=BNP}
C {devices/lab_pin.sym} 1560 2930 0 1 {name=l324 sig_type=std_logic lab=GNP}
T {booster loop break} 1620 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1980 2900 0 0 {name=RGP1
w=0.5u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1980 2870 0 1 {name=l325 sig_type=std_logic lab=BPN}
C {devices/lab_pin.sym} 1980 2930 0 1 {name=l326 sig_type=std_logic lab=GPN}
T {booster loop break} 2040 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 2900 0 0 {name=RGP2
w=0.5u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2400 2870 0 1 {name=l327 sig_type=std_logic lab=BPP}
C {devices/lab_pin.sym} 2400 2930 0 1 {name=l328 sig_type=std_logic lab=GPP}
T {booster loop break} 2460 2940 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 -140 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -200 -120 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -200 -100 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -200 -80 0 0 {name=p7 lab=SENSEP}
C {devices/ipin.sym} -200 -60 0 0 {name=p8 lab=SENSEN}
C {devices/ipin.sym} -200 -40 0 0 {name=p9 lab=VCM}
C {devices/ipin.sym} -200 -20 0 0 {name=p10 lab=IOTA}
C {devices/ipin.sym} -200 0 0 0 {name=p11 lab=EN}
C {devices/ipin.sym} -200 20 0 0 {name=p12 lab=P1}
C {devices/ipin.sym} -200 40 0 0 {name=p13 lab=P1_B}
C {devices/ipin.sym} -200 60 0 0 {name=p14 lab=P2}
C {devices/ipin.sym} -200 80 0 0 {name=p15 lab=P2_B}
