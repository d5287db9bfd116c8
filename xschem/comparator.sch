v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -560 -260 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -560 320 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -560 100 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -560 140 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -560 220 0 0 {name=p5 lab=REFP}
C {devices/ipin.sym} -560 180 0 0 {name=p6 lab=REFN}
C {devices/ipin.sym} -560 -110 0 0 {name=p7 lab=CLK}
C {devices/opin.sym} 1340 -95 0 0 {name=p8 lab=OUTP}
C {devices/opin.sym} 1340 265 0 0 {name=p9 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 240 0 0 {name=MTAIL
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {tail, sized for speed at ss 1.08 V} 30 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 100 0 0 {name=MINP
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {signal pair, WL = 3 um2 for offset} -330 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 100 0 0 {name=MREFN
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {threshold pair, same as the signal pair} -330 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 100 0 1 {name=MREFP
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 100 0 1 {name=MINN
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -80 0 1 {name=MLATL
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {latch} -60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -80 0 0 {name=MLATR
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 1 {name=MLAPL
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MLAPR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -200 0 0 {name=MRSOL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {reset} -440 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -200 0 1 {name=MRSOR
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -20 0 0 {name=MRSXL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -20 0 1 {name=MRSXR
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {An output rises only when its own latch node is low and the other one is high, so a latch stuck near mid-rail gives neither decision.} 560 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -200 0 0 {name=MIVLP
l=0.25u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {output PMOS at half width and L = 0.25u cut the ff 85 C leakage to a third} 560 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -80 0 0 {name=MIVLN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=MIVRP
l=0.25u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 220 0 0 {name=MIVRN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -240 0 0 {name=MNPA
l=0.25u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=MNPB
l=0.25u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -40 0 0 {name=MNPC
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -40 0 0 {name=MNPD
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=MNNA
l=0.25u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 210 0 0 {name=MNNB
l=0.25u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=MNNC
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MNND
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -320 -50 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -50 1 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -120 -80 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -240 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -60 100 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 100 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -250 -170 0 0 {name=l9 sig_type=std_logic lab=OL}
C {devices/lab_wire.sym} 250 -170 0 0 {name=l10 sig_type=std_logic lab=OR}
C {devices/lab_wire.sym} -180 40 0 0 {name=l11 sig_type=std_logic lab=XL}
C {devices/lab_wire.sym} 180 40 0 0 {name=l12 sig_type=std_logic lab=XR}
C {devices/lab_wire.sym} -150 160 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 280 100 0 1 {name=l14 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -100 100 0 0 {name=l15 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 100 100 0 1 {name=l16 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 360 -110 0 1 {name=l17 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -40 240 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 640 -230 1 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 -50 1 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 -140 0 0 {name=l21 sig_type=std_logic lab=OL}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l22 sig_type=std_logic lab=OLB}
C {devices/lab_pin.sym} 640 70 1 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 250 1 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 160 0 0 {name=l25 sig_type=std_logic lab=OR}
C {devices/lab_pin.sym} 720 160 0 1 {name=l26 sig_type=std_logic lab=ORB}
C {devices/lab_pin.sym} 1020 -270 1 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1020 -195 0 0 {name=l29 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 1120 20 1 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -140 0 0 {name=l31 sig_type=std_logic lab=OL}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l32 sig_type=std_logic lab=ORB}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l33 sig_type=std_logic lab=ORB}
C {devices/lab_pin.sym} 1020 90 1 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 210 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1020 165 0 0 {name=l36 sig_type=std_logic lab=NN}
C {devices/lab_pin.sym} 1120 380 1 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 220 0 0 {name=l38 sig_type=std_logic lab=OR}
C {devices/lab_pin.sym} 980 210 0 0 {name=l39 sig_type=std_logic lab=OLB}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l40 sig_type=std_logic lab=OLB}
N -560 -260 320 -260 {lab=VDD}
N -320 -200 -320 -230 {lab=VDD}
N -320 -230 -320 -260 {lab=VDD}
N -120 -200 -120 -230 {lab=VDD}
N -120 -230 -120 -260 {lab=VDD}
N 120 -200 120 -230 {lab=VDD}
N 120 -230 120 -260 {lab=VDD}
N 320 -200 320 -230 {lab=VDD}
N 320 -230 320 -260 {lab=VDD}
N -320 -20 -320 -50 {lab=VDD}
N 320 -20 320 -50 {lab=VDD}
N -560 320 0 320 {lab=VSS}
N 0 320 0 270 {lab=VSS}
N 0 270 0 240 {lab=VSS}
N -320 -170 -120 -170 {lab=OL}
N -120 -170 -120 -110 {lab=OL}
N 320 -170 120 -170 {lab=OR}
N 120 -170 120 -110 {lab=OR}
N -80 -200 -80 -80 {lab=OR}
N 80 -200 80 -80 {lab=OL}
N -120 -150 80 -150 {lab=OL}
N 120 -130 -80 -130 {lab=OR}
N -320 10 -320 40 {lab=XL}
N -320 40 -60 40 {lab=XL}
N -60 40 -60 70 {lab=XL}
N -240 70 -240 40 {lab=XL}
N -120 -50 -120 40 {lab=XL}
N 320 10 320 40 {lab=XR}
N 320 40 60 40 {lab=XR}
N 60 40 60 70 {lab=XR}
N 240 70 240 40 {lab=XR}
N 120 -50 120 40 {lab=XR}
N -240 130 -240 160 {lab=TAIL}
N -240 160 240 160 {lab=TAIL}
N 240 160 240 130 {lab=TAIL}
N -60 130 -60 160 {lab=TAIL}
N 60 130 60 160 {lab=TAIL}
N 0 210 0 160 {lab=TAIL}
N -560 100 -280 100 {lab=INP}
N -360 -200 -360 -20 {lab=CLK}
N -560 -110 -360 -110 {lab=CLK}
N 360 -200 360 -20 {lab=CLK}
N 640 -200 640 -230 {lab=VDD}
N 640 -80 640 -50 {lab=VSS}
N 600 -200 600 -80 {lab=OL}
N 560 -140 600 -140 {lab=OL}
N 640 -170 640 -110 {lab=OLB}
N 640 -140 720 -140 {lab=OLB}
N 640 100 640 70 {lab=VDD}
N 640 220 640 250 {lab=VSS}
N 600 100 600 220 {lab=OR}
N 560 160 600 160 {lab=OR}
N 640 130 640 190 {lab=ORB}
N 640 160 720 160 {lab=ORB}
N 1020 -240 1020 -270 {lab=VDD}
N 1020 -210 1020 -180 {lab=NP}
N 1020 -120 1020 -70 {lab=OUTP}
N 1020 -95 1220 -95 {lab=OUTP}
N 1220 -95 1220 -70 {lab=OUTP}
N 1220 -95 1340 -95 {lab=OUTP}
N 1020 -40 1020 -10 {lab=VSS}
N 1020 -10 1020 20 {lab=VSS}
N 1020 20 1220 20 {lab=VSS}
N 1220 20 1220 -10 {lab=VSS}
N 1220 -10 1220 -40 {lab=VSS}
N 980 -240 920 -240 {lab=OL}
N 920 -240 920 -40 {lab=OL}
N 920 -40 980 -40 {lab=OL}
N 880 -140 920 -140 {lab=OL}
N 1020 120 1020 90 {lab=VDD}
N 1020 150 1020 180 {lab=NN}
N 1020 240 1020 290 {lab=OUTN}
N 1020 265 1220 265 {lab=OUTN}
N 1220 265 1220 290 {lab=OUTN}
N 1220 265 1340 265 {lab=OUTN}
N 1020 320 1020 350 {lab=VSS}
N 1020 350 1020 380 {lab=VSS}
N 1020 380 1220 380 {lab=VSS}
N 1220 380 1220 350 {lab=VSS}
N 1220 350 1220 320 {lab=VSS}
N 980 120 920 120 {lab=OR}
N 920 120 920 320 {lab=OR}
N 920 320 980 320 {lab=OR}
N 880 220 920 220 {lab=OR}
