v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 40 0 0 {name=p2 lab=en}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vddr}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
T {ENABLE DRIVER} 0 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Men_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=en1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=Men_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=en1}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=Mbuf_p l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=en1}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=en2}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=Mbuf_n l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=en2}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=en1}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=Mdrv_p l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=en2}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {pulls the 36 pF gate to vdd in a few ns} 1020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Mdrv_n l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=en2}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {with Rsoft sets the gate fall and so the inrush} 1280 75 0 0 0.2 0.2 {}
T {SOFT START AND HEADER} 0 150 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 220 0 0 {name=Rsoft w=2u l=6u m=1 b=0 model=rsil spiceprefix=X body=vss}
C {lab_pin.sym} 0 190 0 0 {name=l25 sig_type=std_logic lab=drive}
C {lab_pin.sym} 0 250 0 0 {name=l26 sig_type=std_logic lab=gate}
T {about 21 ohm against the header gate, 2.5 ns to 90 % at slow} -20 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 220 0 0 {name=Mheader l=0.45u w=160u ng=16 m=120 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 220 0 0 {name=l28 sig_type=std_logic lab=gate}
C {lab_pin.sym} 280 250 0 0 {name=l29 sig_type=std_logic lab=vddr}
C {lab_pin.sym} 280 220 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {thick oxide, since lv leaks 14 to 60 uA at fast, 19.2 mm for 24 mV at 20 mA at slow} 240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 220 0 0 {name=Cdecap w=25u l=25u m=54 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=l31 sig_type=std_logic lab=vddr}
C {lab_pin.sym} 520 250 0 0 {name=l32 sig_type=std_logic lab=vss}
T {50 pF bulk decap} 500 295 0 0 0.2 0.2 {}
