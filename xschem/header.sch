v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {logic supply switch: long enough to leak little at ff 85 C; 32 um keeps the dip after each clock edge near 40 mV at ss with the logic on VDDL} 60 -80 0 0 0.2 0.2 {}
T {decoupling of the switched supply: the logic and phasegen draw about 0.35 pC in the first 2 ns after a clock edge} 260 -80 0 0 0.2 0.2 {}
T {ENL rises only once VDDL is above mid-rail, so the logic leaves reset on a full supply} 60 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPH
l=0.5u
w=32u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C1
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 260 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C2
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l7 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 360 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=C3
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l16 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 460 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=C4
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l18 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 560 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 200 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 200 0 0 {name=l9 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 40 200 0 1 {name=l10 sig_type=std_logic lab=ENB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 300 0 0 {name=l11 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 40 300 0 1 {name=l12 sig_type=std_logic lab=LOW}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 250 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 140 230 0 0 {name=l13 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 140 270 0 0 {name=l14 sig_type=std_logic lab=LOW}
C {devices/lab_pin.sym} 260 250 0 1 {name=l15 sig_type=std_logic lab=ENL}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=VDDL}
C {devices/opin.sym} -300 -120 0 0 {name=p5 lab=ENL}
