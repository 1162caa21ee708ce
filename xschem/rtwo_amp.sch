v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=p}
C {iopin.sym} -700 -260 0 0 {name=p2 lab=n}
C {ipin.sym} -700 -220 0 0 {name=p3 lab=sp}
C {ipin.sym} -700 -180 0 0 {name=p4 lab=sn}
C {iopin.sym} -700 -140 0 0 {name=p5 lab=vddr}
C {iopin.sym} -700 -100 0 0 {name=p6 lab=vss}
C {ipin.sym} -700 -60 0 0 {name=p7 lab=vbn}
T {CROSS-COUPLED PAIR} -300 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=M1 l=0.13u w=13u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l8 lab=vddr}
C {lab_pin.sym} 180 -250 0 0 {name=l9 lab=n}
C {lab_pin.sym} 220 -220 0 0 {name=l10 lab=p}
C {lab_pin.sym} 220 -250 0 0 {name=l11 lab=vddr}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -50 0 0 {name=M2 l=0.13u w=9u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -80 0 0 {name=l12 lab=p}
C {lab_pin.sym} 180 -50 0 0 {name=l13 lab=gate_p}
C {lab_pin.sym} 220 -20 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 220 -50 0 0 {name=l15 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -50 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -80 0 0 {name=l16 lab=n}
C {lab_pin.sym} 0 -20 0 0 {name=l17 lab=gate_p}
C {sg13g2_pr/rhigh.sym} -150 -50 0 0 {name=R1 w=0.5u l=2.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 -80 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} -150 -20 0 0 {name=l19 lab=gate_p}
C {sg13g2_pr/cap_cpara.sym} -300 -50 0 0 {name=C3 model=cparasitic C=1.81f spiceprefix=X}
C {lab_pin.sym} -300 -80 0 0 {name=l20 lab=gate_p}
C {lab_pin.sym} -300 -20 0 0 {name=l21 lab=vss}
T {Sets the line common mode (0.39 V at tt, 0.32 V at slow)} 260 -290 0 0 0.15 0.15 {}
T {and adds its own gm. Gate DC-coupled.} 260 -275 0 0 0.15 0.15 {}
T {18 replica fingers, 18:1 from rtwo_bias} 260 -90 0 0 0.15 0.15 {}
T {150 fF, about 10x the gate node.} -60 0 0 0 0.15 0.15 {}
T {Bottom plate on the gate side,} -60 15 0 0 0.15 0.15 {}
T {so the line sees it only in series.} -60 30 0 0 0.15 0.15 {}
T {7.7 kOhm, follows vbn within 1.3 ns} -210 50 0 0 0.15 0.15 {}
T {Metal5 plate to substrate} -360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=M3 l=0.13u w=13u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l22 lab=vddr}
C {lab_pin.sym} 1180 -250 0 0 {name=l23 lab=p}
C {lab_pin.sym} 1220 -220 0 0 {name=l24 lab=n}
C {lab_pin.sym} 1220 -250 0 0 {name=l25 lab=vddr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=M4 l=0.13u w=9u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 0 {name=l26 lab=n}
C {lab_pin.sym} 1180 -50 0 0 {name=l27 lab=gate_n}
C {lab_pin.sym} 1220 -20 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1220 -50 0 0 {name=l29 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -50 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -80 0 0 {name=l30 lab=p}
C {lab_pin.sym} 1000 -20 0 0 {name=l31 lab=gate_n}
C {sg13g2_pr/rhigh.sym} 850 -50 0 0 {name=R2 w=0.5u l=2.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 -80 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 850 -20 0 0 {name=l33 lab=gate_n}
C {sg13g2_pr/cap_cpara.sym} 700 -50 0 0 {name=C4 model=cparasitic C=1.81f spiceprefix=X}
C {lab_pin.sym} 700 -80 0 0 {name=l34 lab=gate_n}
C {lab_pin.sym} 700 -20 0 0 {name=l35 lab=vss}
T {Sets the line common mode (0.39 V at tt, 0.32 V at slow)} 1260 -290 0 0 0.15 0.15 {}
T {and adds its own gm. Gate DC-coupled.} 1260 -275 0 0 0.15 0.15 {}
T {18 replica fingers, 18:1 from rtwo_bias} 1260 -90 0 0 0.15 0.15 {}
T {150 fF, about 10x the gate node.} 940 0 0 0 0.15 0.15 {}
T {Bottom plate on the gate side,} 940 15 0 0 0.15 0.15 {}
T {so the line sees it only in series.} 940 30 0 0 0.15 0.15 {}
T {7.7 kOhm, follows vbn within 1.3 ns} 790 50 0 0 0.15 0.15 {}
T {Metal5 plate to substrate} 640 0 0 0 0.15 0.15 {}
T {STEERING} -300 130 0 0 0.4 0.4 {}
T {The drain on p takes the lagged sn, so the forward wave, in which sn leads by 22.5 deg, sees gain.} -300 175 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 300 0 0 {name=R3 w=0.5u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 270 0 0 {name=l36 lab=sn}
C {lab_pin.sym} -300 330 0 0 {name=l37 lab=lag_p}
C {sg13g2_pr/cap_cmim.sym} -150 300 0 0 {name=C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} -150 270 0 0 {name=l38 lab=lag_p}
C {lab_pin.sym} -150 330 0 0 {name=l39 lab=steer_p}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R5 w=0.5u l=2.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 0 330 0 0 {name=l41 lab=steer_p}
C {sg13g2_pr/cap_cpara.sym} 120 300 0 0 {name=C7 model=cparasitic C=0.73f spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l42 lab=steer_p}
C {lab_pin.sym} 120 330 0 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M5 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l44 lab=p}
C {lab_pin.sym} 280 300 0 0 {name=l45 lab=steer_p}
C {lab_pin.sym} 320 330 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l47 lab=vss}
T {4.8 kOhm into the gate node, 53 to 63 deg} -360 350 0 0 0.15 0.15 {}
T {of lag at 14 GHz. rppd for its small spread.} -360 365 0 0 0.15 0.15 {}
T {38 fF, about 5x the gate} -210 390 0 0 0.15 0.15 {}
T {Pair density, gm about 22 % of one inverter} 260 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 300 0 0 {name=R4 w=0.5u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 270 0 0 {name=l48 lab=sp}
C {lab_pin.sym} 700 330 0 0 {name=l49 lab=lag_n}
C {sg13g2_pr/cap_cmim.sym} 850 300 0 0 {name=C6 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 850 270 0 0 {name=l50 lab=lag_n}
C {lab_pin.sym} 850 330 0 0 {name=l51 lab=steer_n}
C {sg13g2_pr/rhigh.sym} 1000 300 0 0 {name=R6 w=0.5u l=2.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 1000 330 0 0 {name=l53 lab=steer_n}
C {sg13g2_pr/cap_cpara.sym} 1120 300 0 0 {name=C8 model=cparasitic C=0.73f spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l54 lab=steer_n}
C {lab_pin.sym} 1120 330 0 0 {name=l55 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M6 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l56 lab=n}
C {lab_pin.sym} 1280 300 0 0 {name=l57 lab=steer_n}
C {lab_pin.sym} 1320 330 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1320 300 0 0 {name=l59 lab=vss}
T {4.8 kOhm into the gate node, 53 to 63 deg} 640 350 0 0 0.15 0.15 {}
T {of lag at 14 GHz. rppd for its small spread.} 640 365 0 0 0.15 0.15 {}
T {38 fF, about 5x the gate} 790 390 0 0 0.15 0.15 {}
T {Pair density, gm about 22 % of one inverter} 1260 350 0 0 0.15 0.15 {}
