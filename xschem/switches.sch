v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 1 {name=MP
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/iopin.sym} -120 -60 0 1 {name=p1 lab=A}
C {devices/iopin.sym} 240 60 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -120 0 0 0 {name=p3 lab=ON}
C {devices/ipin.sym} -120 -100 0 0 {name=p4 lab=ONB}
C {devices/iopin.sym} -120 120 0 1 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
N -120 -60 20 -60 {lab=A}
N 20 -60 20 -30 {lab=A}
N 20 -60 100 -60 {lab=A}
N 100 -60 100 -30 {lab=A}
N 100 -30 100 0 {lab=A}
N 20 30 20 60 {lab=B}
N 20 60 240 60 {lab=B}
N 100 30 100 60 {lab=B}
N -120 0 -20 0 {lab=ON}
N -120 -100 180 -100 {lab=ONB}
N 180 -100 180 0 {lab=ONB}
N 180 0 140 0 {lab=ONB}
