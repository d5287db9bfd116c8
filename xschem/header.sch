v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {logic supply switch: long enough to leak little at ff 85 C; 32 um keeps the dip after each clock edge near 40 mV at ss with the logic on VDDL} 0 -120 0 0 0.2 0.2 {}
T {decoupling of the switched supply: the logic and phasegen draw about 0.35 pC in the first 2 ns after a clock edge} 320 140 0 0 0.2 0.2 {}
T {ENL rises only once VDDL is above mid-rail, so the logic leaves reset on a full supply} 580 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 0 0 0 {name=MPH
l=0.5u
w=32u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 40 130 0 0 {name=C1
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 130 0 0 {name=C2
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 130 0 0 {name=C3
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 280 130 0 0 {name=C4
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -220 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 580 80 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 760 60 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/iopin.sym} -360 -160 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -360 240 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -320 0 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} 900 120 0 0 {name=p4 lab=VDDL}
C {devices/opin.sym} 900 60 0 0 {name=p5 lab=ENL}
N -360 -160 880 -160 {lab=VDD}
N -60 -30 -60 -160 {lab=VDD}
N -60 0 -50 0 {lab=VDD}
N -50 0 -50 -30 {lab=VDD}
N -50 -30 -60 -30 {lab=VDD}
N -360 240 880 240 {lab=VSS}
N 40 160 40 240 {lab=VSS}
N 120 160 120 240 {lab=VSS}
N 200 160 200 240 {lab=VSS}
N 280 160 280 240 {lab=VSS}
N -260 0 -320 0 {lab=EN}
N 700 80 620 80 {lab=LOW}
N 820 60 900 60 {lab=ENL}
N -180 0 -100 0 {lab=ENB}
N 700 40 -110 40 {lab=ENB}
N -110 40 -110 0 {lab=ENB}
N 540 80 530 80 {lab=VDDL}
N 530 80 530 120 {lab=VDDL}
N 530 120 900 120 {lab=VDDL}
N 280 100 280 90 {lab=VDDL}
N 280 90 530 90 {lab=VDDL}
N 200 100 200 90 {lab=VDDL}
N 200 90 280 90 {lab=VDDL}
N 120 100 120 90 {lab=VDDL}
N 120 90 200 90 {lab=VDDL}
N 40 100 40 90 {lab=VDDL}
N 40 90 120 90 {lab=VDDL}
N -60 30 -60 90 {lab=VDDL}
N -60 90 40 90 {lab=VDDL}
C {devices/lab_wire.sym} 660 80 0 0 {name=l1 sig_type=std_logic lab=LOW}
C {devices/lab_wire.sym} 290 40 0 0 {name=l2 sig_type=std_logic lab=ENB}
