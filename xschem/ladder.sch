v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {5 kohm segment, 8 x 5 kohm = 40 kohm for 10 uA at 0.4 V} 430 -30 0 0 0.2 0.2 {}
T {top gate, n-well on VREFP for drive at 0.75 V} 460 -150 0 0 0.2 0.2 {}
T {bottom gate, about the on-resistance of the top one} 460 600 0 0 0.2 0.2 {}
T {EN inverter, long channel for low leakage} -60 120 0 0 0.2 0.2 {}
T {2 pF per tap, tau 19 ns, so kickback dies out within a cycle} 620 250 0 0 0.2 0.2 {}
C {devices/iopin.sym} -80 -260 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -80 740 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -40 250 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} 200 -200 0 1 {name=p4 lab=VREFP}
C {devices/iopin.sym} 200 680 0 1 {name=p5 lab=VREFN}
C {devices/opin.sym} 860 320 0 0 {name=p6 lab=VTH3}
C {devices/opin.sym} 860 160 0 0 {name=p7 lab=VTH5}
C {sg13g2_pr/rppd.sym} 400 -40 0 0 {name=R1
w=0.5e-6
l=7.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 400 40 0 0 {name=R2
w=0.5e-6
l=7.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 400 120 0 0 {name=R3
w=0.5e-6
l=7.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R4
w=0.5e-6
l=7.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 400 280 0 0 {name=R5
w=0.5e-6
l=7.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 400 360 0 0 {name=R6
w=0.5e-6
l=7.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 400 440 0 0 {name=R7
w=0.5e-6
l=7.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 400 520 0 0 {name=R8
w=0.5e-6
l=7.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -120 0 0 {name=MTOP
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 610 0 0 {name=MBOT
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MINVP
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MINVN
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 600 220 0 0 {name=C5
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 700 380 0 0 {name=C3
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
N -80 -260 860 -260 {lab=VDD}
N 120 170 120 -260 {lab=VDD}
N 120 200 130 200 {lab=VDD}
N 130 200 130 170 {lab=VDD}
N 130 170 120 170 {lab=VDD}
N -80 740 860 740 {lab=VSS}
N 400 610 410 610 {lab=VSS}
N 410 610 410 740 {lab=VSS}
N 700 410 700 740 {lab=VSS}
N 600 250 600 420 {lab=VSS}
N 600 420 700 420 {lab=VSS}
N 120 330 120 740 {lab=VSS}
N 120 300 130 300 {lab=VSS}
N 130 300 130 330 {lab=VSS}
N 130 330 120 330 {lab=VSS}
N 400 -90 400 -70 {lab=TOP}
N 400 10 400 -10 {lab=N7}
N 400 90 400 70 {lab=N6}
N 400 250 400 230 {lab=N4}
N 400 410 400 390 {lab=N2}
N 400 490 400 470 {lab=N1}
N 400 580 400 550 {lab=BOT}
N 400 640 400 680 {lab=VREFN}
N 400 680 200 680 {lab=VREFN}
N 400 -150 400 -200 {lab=VREFP}
N 400 -200 200 -200 {lab=VREFP}
N 400 -120 410 -120 {lab=VREFP}
N 410 -120 410 -150 {lab=VREFP}
N 410 -150 400 -150 {lab=VREFP}
N 600 190 600 160 {lab=VTH5}
N 600 160 860 160 {lab=VTH5}
N 400 170 600 170 {lab=VTH5}
N 400 150 400 170 {lab=VTH5}
N 700 350 700 320 {lab=VTH3}
N 700 320 860 320 {lab=VTH3}
N 400 330 700 330 {lab=VTH3}
N 400 310 400 330 {lab=VTH3}
N 120 230 350 230 {lab=ENB}
N 350 230 350 -120 {lab=ENB}
N 350 -120 360 -120 {lab=ENB}
N 120 270 120 230 {lab=ENB}
N 80 200 -40 200 {lab=EN}
N -40 200 -40 250 {lab=EN}
N 80 300 70 300 {lab=EN}
N 70 300 70 200 {lab=EN}
N 360 610 70 610 {lab=EN}
N 70 610 70 300 {lab=EN}
C {devices/lab_wire.sym} 400 -80 0 0 {name=l1 sig_type=std_logic lab=TOP}
C {devices/lab_wire.sym} 400 -10 0 0 {name=l2 sig_type=std_logic lab=N7}
C {devices/lab_wire.sym} 400 90 0 0 {name=l3 sig_type=std_logic lab=N6}
C {devices/lab_wire.sym} 400 250 0 0 {name=l4 sig_type=std_logic lab=N4}
C {devices/lab_wire.sym} 400 390 0 0 {name=l5 sig_type=std_logic lab=N2}
C {devices/lab_wire.sym} 400 480 0 0 {name=l6 sig_type=std_logic lab=N1}
C {devices/lab_wire.sym} 400 550 0 0 {name=l7 sig_type=std_logic lab=BOT}
C {devices/lab_wire.sym} 230 230 0 0 {name=l8 sig_type=std_logic lab=ENB}
