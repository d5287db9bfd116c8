v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Each capacitor is four 125 fF cap_cmim units, so 0.5 pF, drawn as separate units for common-centroid placement and mismatch} -1440 -260 0 0 0.3 0.3 {}
T {Cs units 9.09 um against 9.07 um for Cf: in the drawn core the wiring adds about 0.5% more to Cf than to Cs as the summing node sees them (cap_ratio read 0.995), which gave 0.95 LSB of DNL at ff in the model} -1440 -290 0 0 0.3 0.3 {}
T {Top plate (PLUS) on the summing-node side, because the bottom plate carries the larger parasitic to substrate} -1440 -230 0 0 0.3 0.3 {}
T {Dummy load: 1 pF a side from the output switch to VCMI, standing in for the tracking pair in C9} -1440 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -1320 0 0 0 {name=C1
model=cap_cmim
w=9.09e-6
l=9.09e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1150 0 0 0 {name=C2
model=cap_cmim
w=9.09e-6
l=9.09e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -980 0 0 0 {name=C3
model=cap_cmim
w=9.09e-6
l=9.09e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -810 0 0 0 {name=C4
model=cap_cmim
w=9.09e-6
l=9.09e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -640 0 0 0 {name=C5
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -470 0 0 0 {name=C6
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -300 0 0 0 {name=C7
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -130 0 0 0 {name=C8
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1320 0 0 0 {name=C9
model=cap_cmim
w=9.09e-6
l=9.09e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1150 0 0 0 {name=C10
model=cap_cmim
w=9.09e-6
l=9.09e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 0 0 0 {name=C11
model=cap_cmim
w=9.09e-6
l=9.09e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 810 0 0 0 {name=C12
model=cap_cmim
w=9.09e-6
l=9.09e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C13
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 470 0 0 0 {name=C14
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C15
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 130 0 0 0 {name=C16
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1320 400 0 0 {name=C17
model=cap_cmim
w=9.09e-6
l=9.09e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1150 400 0 0 {name=C18
model=cap_cmim
w=9.09e-6
l=9.09e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -980 400 0 0 {name=C19
model=cap_cmim
w=9.09e-6
l=9.09e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -810 400 0 0 {name=C20
model=cap_cmim
w=9.09e-6
l=9.09e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -640 400 0 0 {name=C21
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -470 400 0 0 {name=C22
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -300 400 0 0 {name=C23
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -130 400 0 0 {name=C24
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1320 400 0 0 {name=C25
model=cap_cmim
w=9.09e-6
l=9.09e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1150 400 0 0 {name=C26
model=cap_cmim
w=9.09e-6
l=9.09e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 400 0 0 {name=C27
model=cap_cmim
w=9.09e-6
l=9.09e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 810 400 0 0 {name=C28
model=cap_cmim
w=9.09e-6
l=9.09e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 400 0 0 {name=C29
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 470 400 0 0 {name=C30
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=C31
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 130 400 0 0 {name=C32
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1320 800 0 0 {name=C33
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1150 800 0 0 {name=C34
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -980 800 0 0 {name=C35
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -810 800 0 0 {name=C36
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -640 800 0 0 {name=C37
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -470 800 0 0 {name=C38
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -300 800 0 0 {name=C39
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -130 800 0 0 {name=C40
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1320 800 0 0 {name=C41
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1150 800 0 0 {name=C42
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 800 0 0 {name=C43
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 810 800 0 0 {name=C44
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 800 0 0 {name=C45
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 470 800 0 0 {name=C46
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=C47
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 130 800 0 0 {name=C48
model=cap_cmim
w=9.07e-6
l=9.07e-6
m=1
spiceprefix=X}
C {devices/iopin.sym} -1440 -60 0 1 {name=p1 lab=ATP}
C {devices/iopin.sym} 1440 -60 0 0 {name=p2 lab=ATN}
C {devices/iopin.sym} -1440 60 0 1 {name=p3 lab=ASP}
C {devices/iopin.sym} 1440 60 0 0 {name=p4 lab=ASN}
C {devices/iopin.sym} -1440 100 0 1 {name=p5 lab=AFP}
C {devices/iopin.sym} 1440 100 0 0 {name=p6 lab=AFN}
C {devices/iopin.sym} -1440 340 0 1 {name=p7 lab=BTP}
C {devices/iopin.sym} 1440 340 0 0 {name=p8 lab=BTN}
C {devices/iopin.sym} -1440 460 0 1 {name=p9 lab=BSP}
C {devices/iopin.sym} 1440 460 0 0 {name=p10 lab=BSN}
C {devices/iopin.sym} -1440 500 0 1 {name=p11 lab=BFP}
C {devices/iopin.sym} 1440 500 0 0 {name=p12 lab=BFN}
C {devices/iopin.sym} -1440 860 0 1 {name=p13 lab=DUMP}
C {devices/iopin.sym} 1440 860 0 0 {name=p14 lab=DUMN}
C {devices/iopin.sym} 0 680 3 0 {name=p15 lab=VCMI}
N -1320 -30 -1320 -60 {lab=ATP}
N -1150 -30 -1150 -60 {lab=ATP}
N -980 -30 -980 -60 {lab=ATP}
N -810 -30 -810 -60 {lab=ATP}
N -640 -30 -640 -60 {lab=ATP}
N -470 -30 -470 -60 {lab=ATP}
N -300 -30 -300 -60 {lab=ATP}
N -130 -30 -130 -60 {lab=ATP}
N -1440 -60 -130 -60 {lab=ATP}
N -1320 30 -1320 60 {lab=ASP}
N -1150 30 -1150 60 {lab=ASP}
N -980 30 -980 60 {lab=ASP}
N -810 30 -810 60 {lab=ASP}
N -1440 60 -810 60 {lab=ASP}
N -640 30 -640 60 {lab=AFP}
N -470 30 -470 60 {lab=AFP}
N -300 30 -300 60 {lab=AFP}
N -130 30 -130 60 {lab=AFP}
N -640 60 -130 60 {lab=AFP}
N -130 60 -130 100 {lab=AFP}
N -130 100 -1440 100 {lab=AFP}
N 1320 -30 1320 -60 {lab=ATN}
N 1150 -30 1150 -60 {lab=ATN}
N 980 -30 980 -60 {lab=ATN}
N 810 -30 810 -60 {lab=ATN}
N 640 -30 640 -60 {lab=ATN}
N 470 -30 470 -60 {lab=ATN}
N 300 -30 300 -60 {lab=ATN}
N 130 -30 130 -60 {lab=ATN}
N 1440 -60 130 -60 {lab=ATN}
N 1320 30 1320 60 {lab=ASN}
N 1150 30 1150 60 {lab=ASN}
N 980 30 980 60 {lab=ASN}
N 810 30 810 60 {lab=ASN}
N 1440 60 810 60 {lab=ASN}
N 640 30 640 60 {lab=AFN}
N 470 30 470 60 {lab=AFN}
N 300 30 300 60 {lab=AFN}
N 130 30 130 60 {lab=AFN}
N 640 60 130 60 {lab=AFN}
N 130 60 130 100 {lab=AFN}
N 130 100 1440 100 {lab=AFN}
N -1320 370 -1320 340 {lab=BTP}
N -1150 370 -1150 340 {lab=BTP}
N -980 370 -980 340 {lab=BTP}
N -810 370 -810 340 {lab=BTP}
N -640 370 -640 340 {lab=BTP}
N -470 370 -470 340 {lab=BTP}
N -300 370 -300 340 {lab=BTP}
N -130 370 -130 340 {lab=BTP}
N -1440 340 -130 340 {lab=BTP}
N -1320 430 -1320 460 {lab=BSP}
N -1150 430 -1150 460 {lab=BSP}
N -980 430 -980 460 {lab=BSP}
N -810 430 -810 460 {lab=BSP}
N -1440 460 -810 460 {lab=BSP}
N -640 430 -640 460 {lab=BFP}
N -470 430 -470 460 {lab=BFP}
N -300 430 -300 460 {lab=BFP}
N -130 430 -130 460 {lab=BFP}
N -640 460 -130 460 {lab=BFP}
N -130 460 -130 500 {lab=BFP}
N -130 500 -1440 500 {lab=BFP}
N 1320 370 1320 340 {lab=BTN}
N 1150 370 1150 340 {lab=BTN}
N 980 370 980 340 {lab=BTN}
N 810 370 810 340 {lab=BTN}
N 640 370 640 340 {lab=BTN}
N 470 370 470 340 {lab=BTN}
N 300 370 300 340 {lab=BTN}
N 130 370 130 340 {lab=BTN}
N 1440 340 130 340 {lab=BTN}
N 1320 430 1320 460 {lab=BSN}
N 1150 430 1150 460 {lab=BSN}
N 980 430 980 460 {lab=BSN}
N 810 430 810 460 {lab=BSN}
N 1440 460 810 460 {lab=BSN}
N 640 430 640 460 {lab=BFN}
N 470 430 470 460 {lab=BFN}
N 300 430 300 460 {lab=BFN}
N 130 430 130 460 {lab=BFN}
N 640 460 130 460 {lab=BFN}
N 130 460 130 500 {lab=BFN}
N 130 500 1440 500 {lab=BFN}
N -1320 770 -1320 740 {lab=VCMI}
N -1150 770 -1150 740 {lab=VCMI}
N -980 770 -980 740 {lab=VCMI}
N -810 770 -810 740 {lab=VCMI}
N -640 770 -640 740 {lab=VCMI}
N -470 770 -470 740 {lab=VCMI}
N -300 770 -300 740 {lab=VCMI}
N -130 770 -130 740 {lab=VCMI}
N -1320 740 0 740 {lab=VCMI}
N -1320 830 -1320 860 {lab=DUMP}
N -1150 830 -1150 860 {lab=DUMP}
N -980 830 -980 860 {lab=DUMP}
N -810 830 -810 860 {lab=DUMP}
N -640 830 -640 860 {lab=DUMP}
N -470 830 -470 860 {lab=DUMP}
N -300 830 -300 860 {lab=DUMP}
N -130 830 -130 860 {lab=DUMP}
N -1440 860 -130 860 {lab=DUMP}
N 1320 770 1320 740 {lab=VCMI}
N 1150 770 1150 740 {lab=VCMI}
N 980 770 980 740 {lab=VCMI}
N 810 770 810 740 {lab=VCMI}
N 640 770 640 740 {lab=VCMI}
N 470 770 470 740 {lab=VCMI}
N 300 770 300 740 {lab=VCMI}
N 130 770 130 740 {lab=VCMI}
N 1320 740 0 740 {lab=VCMI}
N 1320 830 1320 860 {lab=DUMN}
N 1150 830 1150 860 {lab=DUMN}
N 980 830 980 860 {lab=DUMN}
N 810 830 810 860 {lab=DUMN}
N 640 830 640 860 {lab=DUMN}
N 470 830 470 860 {lab=DUMN}
N 300 830 300 860 {lab=DUMN}
N 130 830 130 860 {lab=DUMN}
N 1440 860 130 860 {lab=DUMN}
N 0 740 0 680 {lab=VCMI}
