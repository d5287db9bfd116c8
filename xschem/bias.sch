v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {unit NMOS} 960 220 0 0 0.2 0.2 {}
T {K = 8} 1220 220 0 0 0.2 0.2 {}
T {sets the core current, about 3.5 uA} 1240 340 0 0 0.2 0.2 {}
T {EN on the source side, so no charge reaches PB} 1220 460 0 0 0.2 0.2 {}
T {holds the off state, about 1 uA running} 1100 360 0 0 0.2 0.2 {}
T {mirror} 960 40 0 0 0.2 0.2 {}
T {mirror diode} 1220 40 0 0 0.2 0.2 {}
T {feeds the Vgs/R branch} 1420 40 0 0 0.2 0.2 {}
T {Vgs reference, takes what R3 leaves} 1420 220 0 0 0.2 0.2 {}
T {Vgs/R3 is the flat current} 1560 360 0 0 0.2 0.2 {}
T {4.6 x core current} 1680 40 0 0 0.2 0.2 {}
T {subtracts 4.5 x MW, leaves IOTA near 10 uA} 1680 220 0 0 0.2 0.2 {}
T {replica stack feed, 2.3 x core current} 1900 40 0 0 0.2 0.2 {}
T {same subtraction as IOTA, leaves 5 uA in the stack} 2080 220 0 0 0.2 0.2 {}
T {input pair replica, same current density; VR is the design value of VCMI} 1900 340 0 0 0.2 0.2 {}
T {tail headroom, about 0.2 V, so that the OTA tail stays in saturation at ss, 1.08 V, 85 C} 1920 460 0 0 0.2 0.2 {}
T {VCMI decoupling} 3260 400 0 0 0.2 0.2 {}
T {VCMI decoupling} 3340 400 0 0 0.2 0.2 {}
T {VCMI decoupling} 3420 400 0 0 0.2 0.2 {}
T {VCMI decoupling} 3500 400 0 0 0.2 0.2 {}
T {start-up injector} 600 40 0 0 0.2 0.2 {}
T {core current, releases MSU} 420 40 0 0 0.2 0.2 {}
T {weak pull-down, well under MSK} 240 220 0 0 0.2 0.2 {}
T {start-up off in standby} 240 40 0 0 0.2 0.2 {}
T {EN inverter} 40 40 0 0 0.2 0.2 {}
T {EN inverter} 40 220 0 0 0.2 0.2 {}
T {off clamp} 780 40 0 0 0.2 0.2 {}
T {off clamp} 780 360 0 0 0.2 0.2 {}
T {off clamp} 3120 400 0 0 0.2 0.2 {}
T {slow pull-up} 240 840 0 0 0.2 0.2 {}
T {POR delay} 400 940 0 0 0.2 0.2 {}
T {POR buffer} 600 840 0 0 0.2 0.2 {}
T {POR buffer} 600 1000 0 0 0.2 0.2 {}
T {POR buffer} 800 840 0 0 0.2 0.2 {}
T {POR buffer} 800 1000 0 0 0.2 0.2 {}
T {follower replica at the density of MFT} 1900 220 0 0 0.2 0.2 {}
T {follower drain switch, stops its leakage in standby} 2980 40 0 0 0.2 0.2 {}
T {VCMI source follower, about 20 uA, so that a pair swap cannot move VCMI for long} 2980 220 0 0 0.2 0.2 {}
T {follower sink, 6 x MKD} 2980 400 0 0 0.2 0.2 {}
T {sink reference feed, 1.15 x core current} 2480 40 0 0 0.2 0.2 {}
T {subtracts as for IOTA, leaves about 2.5 uA} 2480 220 0 0 0.2 0.2 {}
T {sink reference diode} 2640 220 0 0 0.2 0.2 {}
T {VCMI decoupling} 3580 400 0 0 0.2 0.2 {}
T {VCMI decoupling} 3660 400 0 0 0.2 0.2 {}
T {holds the follower gate} 2200 370 0 0 0.2 0.2 {}
T {off clamp} 2300 220 0 0 0.2 0.2 {}
T {off clamp} 2800 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 180 0 0 {name=MNA
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 180 0 0 {name=MNB
l=1u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RB
w=0.5u
l=39u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 420 0 0 {name=MENB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1060 320 0 0 {name=R2
w=0.5u
l=480u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 0 0 {name=MPA
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 0 0 0 {name=MPB
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 0 0 0 {name=MPW
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 180 0 0 {name=MW
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1520 320 0 0 {name=R3
w=0.5u
l=166u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 0 0 0 {name=MPO
l=1u
w=18.4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 180 0 0 {name=MNS
l=2u
w=36u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 0 0 0 {name=MPV
l=1u
w=9.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 180 0 0 {name=MNV
l=2u
w=18u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 300 0 0 {name=MREP
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1880 420 0 0 {name=RV
w=0.5u
l=95u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 3220 360 0 0 {name=CV1
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3300 360 0 0 {name=CV2
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3380 360 0 0 {name=CV3
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3460 360 0 0 {name=CV4
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MSU
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 0 0 0 {name=MSK
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 0 0 {name=MSL
l=80u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MSX
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MENP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MENN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 0 0 0 {name=MOFF1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 320 0 0 {name=MOFF2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 360 0 0 {name=MOFF3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MPOR
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 360 900 0 0 {name=CPOR
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 800 0 0 {name=MPI1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 960 0 0 {name=MNI1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 800 0 0 {name=MPI2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 960 0 0 {name=MNI2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 180 0 0 {name=MF
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 0 0 0 {name=MFH
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 180 0 0 {name=MFT
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 360 0 0 {name=MFK
l=2u
w=34.2u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 0 0 0 {name=MKP
l=1u
w=4.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 180 0 0 {name=MKN
l=2u
w=9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 180 0 0 {name=MKD
l=2u
w=5.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3540 360 0 0 {name=CV5
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3620 360 0 0 {name=CV6
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2160 330 0 0 {name=CVG
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 180 0 0 {name=MOFF5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 180 0 0 {name=MOFF6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/iopin.sym} -300 -160 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 560 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 100 0 0 {name=p3 lab=EN}
C {devices/opin.sym} 3800 100 0 0 {name=p4 lab=IOTA}
C {devices/opin.sym} 3800 260 0 0 {name=p5 lab=VCMI}
C {devices/opin.sym} 960 880 0 0 {name=p6 lab=PORB}
N -300 -160 3800 -160 {lab=VDD}
N 0 700 960 700 {lab=VDD}
N 220 770 220 700 {lab=VDD}
N 220 800 230 800 {lab=VDD}
N 230 800 230 770 {lab=VDD}
N 230 770 220 770 {lab=VDD}
N 580 770 580 700 {lab=VDD}
N 580 800 590 800 {lab=VDD}
N 590 800 590 770 {lab=VDD}
N 590 770 580 770 {lab=VDD}
N 780 770 780 700 {lab=VDD}
N 780 800 790 800 {lab=VDD}
N 790 800 790 770 {lab=VDD}
N 790 770 780 770 {lab=VDD}
N 940 -30 940 -160 {lab=VDD}
N 940 0 950 0 {lab=VDD}
N 950 0 950 -30 {lab=VDD}
N 950 -30 940 -30 {lab=VDD}
N 1200 -30 1200 -160 {lab=VDD}
N 1200 0 1210 0 {lab=VDD}
N 1210 0 1210 -30 {lab=VDD}
N 1210 -30 1200 -30 {lab=VDD}
N 1400 -30 1400 -160 {lab=VDD}
N 1400 0 1410 0 {lab=VDD}
N 1410 0 1410 -30 {lab=VDD}
N 1410 -30 1400 -30 {lab=VDD}
N 1660 -30 1660 -160 {lab=VDD}
N 1660 0 1670 0 {lab=VDD}
N 1670 0 1670 -30 {lab=VDD}
N 1670 -30 1660 -30 {lab=VDD}
N 1880 -30 1880 -160 {lab=VDD}
N 1880 0 1890 0 {lab=VDD}
N 1890 0 1890 -30 {lab=VDD}
N 1890 -30 1880 -30 {lab=VDD}
N 580 -30 580 -160 {lab=VDD}
N 580 0 590 0 {lab=VDD}
N 590 0 590 -30 {lab=VDD}
N 590 -30 580 -30 {lab=VDD}
N 400 -30 400 -160 {lab=VDD}
N 400 0 410 0 {lab=VDD}
N 410 0 410 -30 {lab=VDD}
N 410 -30 400 -30 {lab=VDD}
N 220 -30 220 -160 {lab=VDD}
N 220 0 230 0 {lab=VDD}
N 230 0 230 -30 {lab=VDD}
N 230 -30 220 -30 {lab=VDD}
N 20 -30 20 -160 {lab=VDD}
N 20 0 30 0 {lab=VDD}
N 30 0 30 -30 {lab=VDD}
N 30 -30 20 -30 {lab=VDD}
N 760 -30 760 -160 {lab=VDD}
N 760 0 780 0 {lab=VDD}
N 780 0 780 -40 {lab=VDD}
N 780 -40 760 -40 {lab=VDD}
N 2960 -30 2960 -160 {lab=VDD}
N 2960 0 2970 0 {lab=VDD}
N 2970 0 2970 -30 {lab=VDD}
N 2970 -30 2960 -30 {lab=VDD}
N 2460 -30 2460 -160 {lab=VDD}
N 2460 0 2470 0 {lab=VDD}
N 2470 0 2470 -30 {lab=VDD}
N 2470 -30 2460 -30 {lab=VDD}
N -300 560 3800 560 {lab=VSS}
N 0 1060 960 1060 {lab=VSS}
N 580 990 580 1060 {lab=VSS}
N 580 960 590 960 {lab=VSS}
N 590 960 590 990 {lab=VSS}
N 590 990 580 990 {lab=VSS}
N 780 990 780 1060 {lab=VSS}
N 780 960 790 960 {lab=VSS}
N 790 960 790 990 {lab=VSS}
N 790 990 780 990 {lab=VSS}
N 360 930 360 1060 {lab=VSS}
N 180 800 170 800 {lab=VSS}
N 170 800 170 1060 {lab=VSS}
N 1200 450 1200 560 {lab=VSS}
N 1200 420 1210 420 {lab=VSS}
N 1210 420 1210 450 {lab=VSS}
N 1210 450 1200 450 {lab=VSS}
N 1880 450 1880 560 {lab=VSS}
N 1880 300 1890 300 {lab=VSS}
N 1890 300 1890 450 {lab=VSS}
N 1890 450 1880 450 {lab=VSS}
N 1880 180 1890 180 {lab=VSS}
N 1890 180 1890 300 {lab=VSS}
N 3220 390 3220 560 {lab=VSS}
N 3300 390 3300 420 {lab=VSS}
N 3300 420 3220 420 {lab=VSS}
N 3380 390 3380 420 {lab=VSS}
N 3380 420 3300 420 {lab=VSS}
N 3460 390 3460 420 {lab=VSS}
N 3460 420 3380 420 {lab=VSS}
N 3540 390 3540 420 {lab=VSS}
N 3540 420 3460 420 {lab=VSS}
N 3620 390 3620 420 {lab=VSS}
N 3620 420 3540 420 {lab=VSS}
N 3100 390 3110 390 {lab=VSS}
N 3110 390 3110 560 {lab=VSS}
N 3100 360 3110 360 {lab=VSS}
N 3110 360 3110 390 {lab=VSS}
N 2960 390 2960 560 {lab=VSS}
N 2960 360 2970 360 {lab=VSS}
N 2970 360 2970 390 {lab=VSS}
N 2970 390 2960 390 {lab=VSS}
N 2060 210 2060 240 {lab=VSS}
N 2060 240 1890 240 {lab=VSS}
N 2060 180 2070 180 {lab=VSS}
N 2070 180 2070 210 {lab=VSS}
N 2070 210 2060 210 {lab=VSS}
N 2960 180 2970 180 {lab=VSS}
N 2970 180 2970 360 {lab=VSS}
N 2780 180 2790 180 {lab=VSS}
N 2790 180 2790 250 {lab=VSS}
N 2790 250 2970 250 {lab=VSS}
N 2780 210 2790 210 {lab=VSS}
N 2620 180 2630 180 {lab=VSS}
N 2630 180 2630 240 {lab=VSS}
N 2630 240 2790 240 {lab=VSS}
N 2620 210 2630 210 {lab=VSS}
N 2460 180 2470 180 {lab=VSS}
N 2470 180 2470 240 {lab=VSS}
N 2470 240 2630 240 {lab=VSS}
N 2460 210 2470 210 {lab=VSS}
N 2280 180 2330 180 {lab=VSS}
N 2330 180 2330 190 {lab=VSS}
N 2330 190 2410 190 {lab=VSS}
N 2410 190 2410 220 {lab=VSS}
N 2410 220 2470 220 {lab=VSS}
N 2280 210 2290 210 {lab=VSS}
N 2290 210 2290 180 {lab=VSS}
N 2160 360 2160 370 {lab=VSS}
N 2160 370 1890 370 {lab=VSS}
N 1060 350 1060 560 {lab=VSS}
N 1520 350 1520 560 {lab=VSS}
N 760 350 760 560 {lab=VSS}
N 760 320 770 320 {lab=VSS}
N 770 320 770 350 {lab=VSS}
N 770 350 760 350 {lab=VSS}
N 1660 180 1670 180 {lab=VSS}
N 1670 180 1670 240 {lab=VSS}
N 1670 240 1890 240 {lab=VSS}
N 1660 210 1670 210 {lab=VSS}
N 1200 180 1210 180 {lab=VSS}
N 1210 180 1210 350 {lab=VSS}
N 1210 350 1060 350 {lab=VSS}
N 1400 210 1400 240 {lab=VSS}
N 1400 240 1210 240 {lab=VSS}
N 1400 180 1410 180 {lab=VSS}
N 1410 180 1410 210 {lab=VSS}
N 1410 210 1400 210 {lab=VSS}
N 940 210 940 350 {lab=VSS}
N 940 350 1060 350 {lab=VSS}
N 940 180 950 180 {lab=VSS}
N 950 180 950 210 {lab=VSS}
N 950 210 940 210 {lab=VSS}
N 220 210 220 560 {lab=VSS}
N 220 180 230 180 {lab=VSS}
N 230 180 230 210 {lab=VSS}
N 230 210 220 210 {lab=VSS}
N 20 210 20 240 {lab=VSS}
N 20 240 220 240 {lab=VSS}
N 20 180 30 180 {lab=VSS}
N 30 180 30 240 {lab=VSS}
N 340 -90 2400 -90 {lab=PB}
N 900 0 890 0 {lab=PB}
N 890 0 890 -90 {lab=PB}
N 1160 0 1150 0 {lab=PB}
N 1150 0 1150 -90 {lab=PB}
N 1200 30 1200 40 {lab=PB}
N 1200 40 1150 40 {lab=PB}
N 1150 40 1150 0 {lab=PB}
N 1360 0 1350 0 {lab=PB}
N 1350 0 1350 -90 {lab=PB}
N 1620 0 1610 0 {lab=PB}
N 1610 0 1610 -90 {lab=PB}
N 1840 0 1830 0 {lab=PB}
N 1830 0 1830 -90 {lab=PB}
N 360 0 350 0 {lab=PB}
N 350 0 350 -90 {lab=PB}
N 2420 0 2400 0 {lab=PB}
N 2400 0 2400 -90 {lab=PB}
N 1200 150 1200 40 {lab=PB}
N 760 30 770 30 {lab=PB}
N 770 30 770 -90 {lab=PB}
N 1200 270 1200 210 {lab=RS}
N 1200 390 1200 330 {lab=RX}
N 1880 390 1880 330 {lab=RV}
N 2960 150 2960 30 {lab=VD}
N 1880 210 1880 270 {lab=VR}
N 1840 300 1830 300 {lab=VR}
N 1830 300 1830 260 {lab=VR}
N 1830 260 1880 260 {lab=VR}
N 780 830 780 880 {lab=PORB}
N 780 880 960 880 {lab=PORB}
N 780 930 780 880 {lab=PORB}
N 580 930 580 830 {lab=PDB}
N 740 800 660 800 {lab=PDB}
N 660 800 660 860 {lab=PDB}
N 660 860 580 860 {lab=PDB}
N 740 960 730 960 {lab=PDB}
N 730 960 730 800 {lab=PDB}
N 400 30 530 30 {lab=SU}
N 530 30 530 0 {lab=SU}
N 530 0 540 0 {lab=SU}
N 220 30 220 60 {lab=SU}
N 220 60 400 60 {lab=SU}
N 400 60 400 30 {lab=SU}
N 220 150 220 60 {lab=SU}
N 360 870 360 860 {lab=PD}
N 360 860 220 860 {lab=PD}
N 220 860 220 830 {lab=PD}
N 540 800 360 800 {lab=PD}
N 360 800 360 860 {lab=PD}
N 540 960 530 960 {lab=PD}
N 530 960 530 800 {lab=PD}
N 2780 150 2910 150 {lab=KD}
N 2910 150 2910 360 {lab=KD}
N 2910 360 2920 360 {lab=KD}
N 2620 150 2620 140 {lab=KD}
N 2620 140 2780 140 {lab=KD}
N 2780 140 2780 150 {lab=KD}
N 2580 180 2570 180 {lab=KD}
N 2570 180 2570 140 {lab=KD}
N 2570 140 2620 140 {lab=KD}
N 2460 150 2460 140 {lab=KD}
N 2460 140 2570 140 {lab=KD}
N 2460 30 2460 140 {lab=KD}
N 900 180 890 180 {lab=NA}
N 890 180 890 140 {lab=NA}
N 890 140 940 140 {lab=NA}
N 940 140 940 150 {lab=NA}
N 940 30 940 140 {lab=NA}
N 760 290 760 180 {lab=NA}
N 760 180 890 180 {lab=NA}
N 1160 180 1000 180 {lab=NA}
N 1000 180 1000 140 {lab=NA}
N 1000 140 940 140 {lab=NA}
N 1060 290 1060 180 {lab=NA}
N 580 30 580 180 {lab=NA}
N 580 180 760 180 {lab=NA}
N 3620 330 3620 260 {lab=VCMI}
N 3620 260 3800 260 {lab=VCMI}
N 3540 330 3540 320 {lab=VCMI}
N 3540 320 3620 320 {lab=VCMI}
N 3460 330 3460 320 {lab=VCMI}
N 3460 320 3540 320 {lab=VCMI}
N 3380 330 3380 320 {lab=VCMI}
N 3380 320 3460 320 {lab=VCMI}
N 3300 330 3300 320 {lab=VCMI}
N 3300 320 3380 320 {lab=VCMI}
N 3220 330 3220 320 {lab=VCMI}
N 3220 320 3300 320 {lab=VCMI}
N 3100 330 3100 320 {lab=VCMI}
N 3100 320 3220 320 {lab=VCMI}
N 2960 330 2960 320 {lab=VCMI}
N 2960 320 3100 320 {lab=VCMI}
N 2960 210 2960 320 {lab=VCMI}
N 1400 150 1400 30 {lab=W}
N 1360 180 1350 180 {lab=W}
N 1350 180 1350 140 {lab=W}
N 1350 140 1400 140 {lab=W}
N 1620 180 1460 180 {lab=W}
N 1460 180 1460 140 {lab=W}
N 1460 140 1400 140 {lab=W}
N 1520 290 1520 180 {lab=W}
N 2020 180 1940 180 {lab=W}
N 1940 180 1940 140 {lab=W}
N 1940 140 1610 140 {lab=W}
N 1610 140 1610 180 {lab=W}
N 2420 180 2340 180 {lab=W}
N 2340 180 2340 140 {lab=W}
N 2340 140 1940 140 {lab=W}
N 1880 150 1880 30 {lab=VG}
N 1840 180 1830 180 {lab=VG}
N 1830 180 1830 130 {lab=VG}
N 1830 130 1880 130 {lab=VG}
N 2060 150 2060 130 {lab=VG}
N 2060 130 1880 130 {lab=VG}
N 2280 150 2280 130 {lab=VG}
N 2280 130 2060 130 {lab=VG}
N 2160 300 2160 130 {lab=VG}
N 2920 180 2840 180 {lab=VG}
N 2840 180 2840 130 {lab=VG}
N 2840 130 2280 130 {lab=VG}
N -20 180 -240 180 {lab=EN}
N -240 180 -240 100 {lab=EN}
N -20 0 -30 0 {lab=EN}
N -30 0 -30 180 {lab=EN}
N 180 180 80 180 {lab=EN}
N 80 180 80 140 {lab=EN}
N 80 140 -30 140 {lab=EN}
N 180 0 170 0 {lab=EN}
N 170 0 170 180 {lab=EN}
N 720 0 640 0 {lab=EN}
N 640 0 640 -40 {lab=EN}
N 640 -40 170 -40 {lab=EN}
N 170 -40 170 0 {lab=EN}
N 1160 420 710 420 {lab=EN}
N 710 420 710 0 {lab=EN}
N 1660 150 1660 100 {lab=IOTA}
N 1660 100 3800 100 {lab=IOTA}
N 1660 30 1660 100 {lab=IOTA}
N 20 150 20 30 {lab=ENB}
N 720 320 110 320 {lab=ENB}
N 110 320 110 130 {lab=ENB}
N 110 130 20 130 {lab=ENB}
N 2240 180 2120 180 {lab=ENB}
N 2120 180 2120 250 {lab=ENB}
N 2120 250 700 250 {lab=ENB}
N 700 250 700 320 {lab=ENB}
N 2740 180 2680 180 {lab=ENB}
N 2680 180 2680 120 {lab=ENB}
N 2680 120 2230 120 {lab=ENB}
N 2230 120 2230 180 {lab=ENB}
N 2920 0 2710 0 {lab=ENB}
N 2710 0 2710 120 {lab=ENB}
N 2710 120 2680 120 {lab=ENB}
N 3060 360 3020 360 {lab=ENB}
N 3020 360 3020 240 {lab=ENB}
N 3020 240 2900 240 {lab=ENB}
N 2900 240 2900 0 {lab=ENB}
C {devices/lab_wire.sym} 1200 230 0 0 {name=l1 sig_type=std_logic lab=RS}
C {devices/lab_wire.sym} 1200 390 0 0 {name=l2 sig_type=std_logic lab=RX}
C {devices/lab_wire.sym} 1880 360 0 0 {name=l3 sig_type=std_logic lab=RV}
C {devices/lab_wire.sym} 2960 70 0 0 {name=l4 sig_type=std_logic lab=VD}
C {devices/lab_wire.sym} 1850 260 0 0 {name=l5 sig_type=std_logic lab=VR}
C {devices/lab_wire.sym} 700 800 0 0 {name=l6 sig_type=std_logic lab=PDB}
C {devices/lab_wire.sym} 310 60 0 0 {name=l7 sig_type=std_logic lab=SU}
C {devices/lab_wire.sym} 450 800 0 0 {name=l8 sig_type=std_logic lab=PD}
C {devices/lab_wire.sym} 2700 140 0 0 {name=l9 sig_type=std_logic lab=KD}
C {devices/lab_wire.sym} 670 180 0 0 {name=l10 sig_type=std_logic lab=NA}
C {devices/lab_wire.sym} 2140 140 0 0 {name=l11 sig_type=std_logic lab=W}
C {devices/lab_wire.sym} 2560 130 0 0 {name=l12 sig_type=std_logic lab=VG}
C {devices/lab_wire.sym} 1410 250 0 0 {name=l13 sig_type=std_logic lab=ENB}
C {devices/lab_wire.sym} 480 700 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 480 1060 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1370 -90 0 0 {name=l16 sig_type=std_logic lab=PB}
