v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MP 16u/0.13u in 8 fingers, well on W: VDD where a terminal swings with the signal, VCMI where both stay near VCMI.} -60 -260 0 0 0.25 0.25 {}
T {No well hangs on a summing node. An over-range cycle still lifts a VCMI-well terminal up to 0.43 V over it.} -60 -235 0 0 0.25 0.25 {}
T {MN 8u/0.13u in 4 fingers: 2.06 kohm at worst (0.55 V) at ss, 1.08 V, 0 C with W on VCMI, 4.9 kohm with W on VDD,} -60 120 0 0 0.25 0.25 {}
T {so the swinging positions use more units in parallel (the core's sw2 and sw4).} -60 145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 1 {name=MP
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/iopin.sym} -160 -80 0 1 {name=p1 lab=A}
C {devices/iopin.sym} 400 80 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -160 0 0 0 {name=p3 lab=ON}
C {devices/ipin.sym} -160 -160 0 0 {name=p4 lab=ONB}
C {devices/iopin.sym} -160 -240 0 1 {name=p6 lab=W}
C {devices/iopin.sym} -160 160 0 1 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l2 sig_type=std_logic lab=W}
N -160 -80 220 -80 {lab=A}
N 20 -80 20 -30 {lab=A}
N 220 -80 220 -30 {lab=A}
N 20 30 20 80 {lab=B}
N 220 30 220 80 {lab=B}
N 20 80 400 80 {lab=B}
N -160 0 -20 0 {lab=ON}
N -160 -160 300 -160 {lab=ONB}
N 300 -160 300 0 {lab=ONB}
N 300 0 260 0 {lab=ONB}
