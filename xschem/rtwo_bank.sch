v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=p}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=n}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=b0}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=b1}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=b2}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=b3}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vddr}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vplate}
T {BIT 0: 1 unit} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -440 0 0 {name=Cp0 model=cap_cmim w=2.83u l=2.83u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -470 0 0 {name=l1 lab=p}
C {lab_pin.sym} 0 -410 0 0 {name=l2 lab=plate_p0}
C {sg13g2_pr/cap_cmim.sym} 400 -440 0 0 {name=Cn0 model=cap_cmim w=2.83u l=2.83u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -470 0 0 {name=l3 lab=n}
C {lab_pin.sym} 400 -410 0 0 {name=l4 lab=plate_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Msp0 l=0.13u w=15.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=plate_p0}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=gate_p0}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=Msn0 l=0.13u w=15.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=plate_n0}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=gate_n0}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 -150 0 0 {name=Rbp0 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -180 0 0 {name=l13 lab=plate_p0}
C {lab_pin.sym} 0 -120 0 0 {name=l14 lab=level0}
C {sg13g2_pr/rhigh.sym} 400 -150 0 0 {name=Rbn0 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -180 0 0 {name=l15 lab=plate_n0}
C {lab_pin.sym} 400 -120 0 0 {name=l16 lab=level0}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=Rgp0 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l17 lab=gate_p0}
C {lab_pin.sym} 0 30 0 0 {name=l18 lab=drive0}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=Rgn0 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l19 lab=gate_n0}
C {lab_pin.sym} 400 30 0 0 {name=l20 lab=drive0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=Mdp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l21 lab=vddr}
C {lab_pin.sym} -20 150 0 0 {name=l22 lab=b0}
C {lab_pin.sym} 20 180 0 0 {name=l23 lab=drive0}
C {lab_pin.sym} 20 150 0 0 {name=l24 lab=vddr}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=Mdn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 lab=drive0}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=b0}
C {lab_pin.sym} 20 280 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=Mlp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l29 lab=vplate}
C {lab_pin.sym} 380 150 0 0 {name=l30 lab=drive0}
C {lab_pin.sym} 420 180 0 0 {name=l31 lab=level0}
C {lab_pin.sym} 420 150 0 0 {name=l32 lab=vddr}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=Mln0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l33 lab=level0}
C {lab_pin.sym} 380 250 0 0 {name=l34 lab=drive0}
C {lab_pin.sym} 420 280 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 250 0 0 {name=l36 lab=vss}
T {unit 2.75u square, sized for the range from
ff at -20 C to ss at 85 C on the extracted segment;
bit 0 is 2.83u to make up its bias resistor parasitic} 40 -480 0 0 0.2 0.2 {}
T {14.4u ng 4 per unit, grown with the plate
so the unit's Q holds; bit 0 15.2u} 60 -340 0 0 0.2 0.2 {}
T {rhigh 8u, 24k: far above 1/wCoff,
short to keep plate parasitic low} 40 -190 0 0 0.2 0.2 {}
T {rhigh 8u: gate floats at RF,
so Cgd stops loading the off plate} 40 -40 0 0 0.2 0.2 {}
T {static drive, minimum size} 60 120 0 0 0.2 0.2 {}
T {level inverter from vplate, body on vddr:
an off plate sits at vplate, an on plate's
resistor at 0 V; 0 V in power-down} 460 100 0 0 0.2 0.2 {}
T {BIT 1: 2 units} 900 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -440 0 0 {name=Cp1 model=cap_cmim w=2.75u l=2.75u m=2 spiceprefix=X}
C {lab_pin.sym} 900 -470 0 0 {name=l37 lab=p}
C {lab_pin.sym} 900 -410 0 0 {name=l38 lab=plate_p1}
C {sg13g2_pr/cap_cmim.sym} 1300 -440 0 0 {name=Cn1 model=cap_cmim w=2.75u l=2.75u m=2 spiceprefix=X}
C {lab_pin.sym} 1300 -470 0 0 {name=l39 lab=n}
C {lab_pin.sym} 1300 -410 0 0 {name=l40 lab=plate_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=Msp1 l=0.13u w=28.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l41 lab=plate_p1}
C {lab_pin.sym} 880 -300 0 0 {name=l42 lab=gate_p1}
C {lab_pin.sym} 920 -270 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 -300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=Msn1 l=0.13u w=28.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l45 lab=plate_n1}
C {lab_pin.sym} 1280 -300 0 0 {name=l46 lab=gate_n1}
C {lab_pin.sym} 1320 -270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 -300 0 0 {name=l48 lab=vss}
C {sg13g2_pr/rhigh.sym} 900 -150 0 0 {name=Rbp1 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -180 0 0 {name=l49 lab=plate_p1}
C {lab_pin.sym} 900 -120 0 0 {name=l50 lab=level1}
C {sg13g2_pr/rhigh.sym} 1300 -150 0 0 {name=Rbn1 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -180 0 0 {name=l51 lab=plate_n1}
C {lab_pin.sym} 1300 -120 0 0 {name=l52 lab=level1}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=Rgp1 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l53 lab=gate_p1}
C {lab_pin.sym} 900 30 0 0 {name=l54 lab=drive1}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=Rgn1 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l55 lab=gate_n1}
C {lab_pin.sym} 1300 30 0 0 {name=l56 lab=drive1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 150 0 0 {name=Mdp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l57 lab=vddr}
C {lab_pin.sym} 880 150 0 0 {name=l58 lab=b1}
C {lab_pin.sym} 920 180 0 0 {name=l59 lab=drive1}
C {lab_pin.sym} 920 150 0 0 {name=l60 lab=vddr}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=Mdn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l61 lab=drive1}
C {lab_pin.sym} 880 250 0 0 {name=l62 lab=b1}
C {lab_pin.sym} 920 280 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 920 250 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 150 0 0 {name=Mlp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 0 {name=l65 lab=vplate}
C {lab_pin.sym} 1280 150 0 0 {name=l66 lab=drive1}
C {lab_pin.sym} 1320 180 0 0 {name=l67 lab=level1}
C {lab_pin.sym} 1320 150 0 0 {name=l68 lab=vddr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 250 0 0 {name=Mln1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 220 0 0 {name=l69 lab=level1}
C {lab_pin.sym} 1280 250 0 0 {name=l70 lab=drive1}
C {lab_pin.sym} 1320 280 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1320 250 0 0 {name=l72 lab=vss}
T {2 x unit} 940 -480 0 0 0.2 0.2 {}
T {2 x 14.4u, ng 8} 960 -340 0 0 0.2 0.2 {}
T {BIT 2: 4 units} 1800 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -440 0 0 {name=Cp2 model=cap_cmim w=2.75u l=2.75u m=4 spiceprefix=X}
C {lab_pin.sym} 1800 -470 0 0 {name=l73 lab=p}
C {lab_pin.sym} 1800 -410 0 0 {name=l74 lab=plate_p2}
C {sg13g2_pr/cap_cmim.sym} 2200 -440 0 0 {name=Cn2 model=cap_cmim w=2.75u l=2.75u m=4 spiceprefix=X}
C {lab_pin.sym} 2200 -470 0 0 {name=l75 lab=n}
C {lab_pin.sym} 2200 -410 0 0 {name=l76 lab=plate_n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=Msp2 l=0.13u w=57.6u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l77 lab=plate_p2}
C {lab_pin.sym} 1780 -300 0 0 {name=l78 lab=gate_p2}
C {lab_pin.sym} 1820 -270 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1820 -300 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -300 0 0 {name=Msn2 l=0.13u w=57.6u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 0 {name=l81 lab=plate_n2}
C {lab_pin.sym} 2180 -300 0 0 {name=l82 lab=gate_n2}
C {lab_pin.sym} 2220 -270 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2220 -300 0 0 {name=l84 lab=vss}
C {sg13g2_pr/rhigh.sym} 1800 -150 0 0 {name=Rbp2 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -180 0 0 {name=l85 lab=plate_p2}
C {lab_pin.sym} 1800 -120 0 0 {name=l86 lab=level2}
C {sg13g2_pr/rhigh.sym} 2200 -150 0 0 {name=Rbn2 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -180 0 0 {name=l87 lab=plate_n2}
C {lab_pin.sym} 2200 -120 0 0 {name=l88 lab=level2}
C {sg13g2_pr/rhigh.sym} 1800 0 0 0 {name=Rgp2 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l89 lab=gate_p2}
C {lab_pin.sym} 1800 30 0 0 {name=l90 lab=drive2}
C {sg13g2_pr/rhigh.sym} 2200 0 0 0 {name=Rgn2 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l91 lab=gate_n2}
C {lab_pin.sym} 2200 30 0 0 {name=l92 lab=drive2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 150 0 0 {name=Mdp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 120 0 0 {name=l93 lab=vddr}
C {lab_pin.sym} 1780 150 0 0 {name=l94 lab=b2}
C {lab_pin.sym} 1820 180 0 0 {name=l95 lab=drive2}
C {lab_pin.sym} 1820 150 0 0 {name=l96 lab=vddr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=Mdn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l97 lab=drive2}
C {lab_pin.sym} 1780 250 0 0 {name=l98 lab=b2}
C {lab_pin.sym} 1820 280 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1820 250 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 150 0 0 {name=Mlp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 120 0 0 {name=l101 lab=vplate}
C {lab_pin.sym} 2180 150 0 0 {name=l102 lab=drive2}
C {lab_pin.sym} 2220 180 0 0 {name=l103 lab=level2}
C {lab_pin.sym} 2220 150 0 0 {name=l104 lab=vddr}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 250 0 0 {name=Mln2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 220 0 0 {name=l105 lab=level2}
C {lab_pin.sym} 2180 250 0 0 {name=l106 lab=drive2}
C {lab_pin.sym} 2220 280 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2220 250 0 0 {name=l108 lab=vss}
T {4 x unit} 1840 -480 0 0 0.2 0.2 {}
T {4 x 14.4u, ng 16} 1860 -340 0 0 0.2 0.2 {}
T {BIT 3: 8 units} 2700 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -440 0 0 {name=Cp3 model=cap_cmim w=2.75u l=2.75u m=8 spiceprefix=X}
C {lab_pin.sym} 2700 -470 0 0 {name=l109 lab=p}
C {lab_pin.sym} 2700 -410 0 0 {name=l110 lab=plate_p3}
C {sg13g2_pr/cap_cmim.sym} 3100 -440 0 0 {name=Cn3 model=cap_cmim w=2.75u l=2.75u m=8 spiceprefix=X}
C {lab_pin.sym} 3100 -470 0 0 {name=l111 lab=n}
C {lab_pin.sym} 3100 -410 0 0 {name=l112 lab=plate_n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -300 0 0 {name=Msp3 l=0.13u w=115.2u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 0 {name=l113 lab=plate_p3}
C {lab_pin.sym} 2680 -300 0 0 {name=l114 lab=gate_p3}
C {lab_pin.sym} 2720 -270 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2720 -300 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -300 0 0 {name=Msn3 l=0.13u w=115.2u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -330 0 0 {name=l117 lab=plate_n3}
C {lab_pin.sym} 3080 -300 0 0 {name=l118 lab=gate_n3}
C {lab_pin.sym} 3120 -270 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 3120 -300 0 0 {name=l120 lab=vss}
C {sg13g2_pr/rhigh.sym} 2700 -150 0 0 {name=Rbp3 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -180 0 0 {name=l121 lab=plate_p3}
C {lab_pin.sym} 2700 -120 0 0 {name=l122 lab=level3}
C {sg13g2_pr/rhigh.sym} 3100 -150 0 0 {name=Rbn3 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 -180 0 0 {name=l123 lab=plate_n3}
C {lab_pin.sym} 3100 -120 0 0 {name=l124 lab=level3}
C {sg13g2_pr/rhigh.sym} 2700 0 0 0 {name=Rgp3 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -30 0 0 {name=l125 lab=gate_p3}
C {lab_pin.sym} 2700 30 0 0 {name=l126 lab=drive3}
C {sg13g2_pr/rhigh.sym} 3100 0 0 0 {name=Rgn3 w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 -30 0 0 {name=l127 lab=gate_n3}
C {lab_pin.sym} 3100 30 0 0 {name=l128 lab=drive3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 150 0 0 {name=Mdp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 120 0 0 {name=l129 lab=vddr}
C {lab_pin.sym} 2680 150 0 0 {name=l130 lab=b3}
C {lab_pin.sym} 2720 180 0 0 {name=l131 lab=drive3}
C {lab_pin.sym} 2720 150 0 0 {name=l132 lab=vddr}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 250 0 0 {name=Mdn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 220 0 0 {name=l133 lab=drive3}
C {lab_pin.sym} 2680 250 0 0 {name=l134 lab=b3}
C {lab_pin.sym} 2720 280 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2720 250 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 150 0 0 {name=Mlp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 120 0 0 {name=l137 lab=vplate}
C {lab_pin.sym} 3080 150 0 0 {name=l138 lab=drive3}
C {lab_pin.sym} 3120 180 0 0 {name=l139 lab=level3}
C {lab_pin.sym} 3120 150 0 0 {name=l140 lab=vddr}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 250 0 0 {name=Mln3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 220 0 0 {name=l141 lab=level3}
C {lab_pin.sym} 3080 250 0 0 {name=l142 lab=drive3}
C {lab_pin.sym} 3120 280 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 3120 250 0 0 {name=l144 lab=vss}
T {8 x unit} 2740 -480 0 0 0.2 0.2 {}
T {8 x 14.4u, ng 32} 2760 -340 0 0 0.2 0.2 {}
