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
T {CONDUCTOR P} -300 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -50 0 0 {name=MN1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -80 0 0 {name=l1 lab=p}
C {lab_pin.sym} 180 -50 0 0 {name=l2 lab=sn}
C {lab_pin.sym} 220 -20 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 -50 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=MP1 l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l5 lab=vddr}
C {lab_pin.sym} 180 -250 0 0 {name=l6 lab=gate_p}
C {lab_pin.sym} 220 -220 0 0 {name=l7 lab=p}
C {lab_pin.sym} 220 -250 0 0 {name=l8 lab=vddr}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=CC1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=l9 lab=sn}
C {lab_pin.sym} 0 -220 0 0 {name=l10 lab=gate_p}
C {sg13g2_pr/rhigh.sym} -150 -250 0 0 {name=RB1 w=0.5u l=1.0u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 -280 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} -150 -220 0 0 {name=l12 lab=gate_p}
T {Mirror of the local vbp diode, 8:1,} 260 -290 0 0 0.15 0.15 {}
T {sets the pair current. Gate AC-coupled} 260 -275 0 0 0.15 0.15 {}
T {from the lagged upstream node.} 260 -260 0 0 0.15 0.15 {}
T {Gate DC-coupled to the upstream node, so the} 260 -90 0 0 0.15 0.15 {}
T {Moebius line makes it a diode at DC and its} 260 -75 0 0 0.15 0.15 {}
T {Vgs sets the line common mode near vddr/2.} 260 -60 0 0 0.15 0.15 {}
T {150 fF, about 5x the PMOS gate} -60 -200 0 0 0.15 0.15 {}
T {3 kOhm, settles the gate in 0.5 ns} -210 -200 0 0 0.15 0.15 {}
T {CONDUCTOR N} 700 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=MN2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 0 {name=l13 lab=n}
C {lab_pin.sym} 1180 -50 0 0 {name=l14 lab=sp}
C {lab_pin.sym} 1220 -20 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 -50 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=MP2 l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l17 lab=vddr}
C {lab_pin.sym} 1180 -250 0 0 {name=l18 lab=gate_n}
C {lab_pin.sym} 1220 -220 0 0 {name=l19 lab=n}
C {lab_pin.sym} 1220 -250 0 0 {name=l20 lab=vddr}
C {sg13g2_pr/cap_cmim.sym} 1000 -250 0 0 {name=CC2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -280 0 0 {name=l21 lab=sp}
C {lab_pin.sym} 1000 -220 0 0 {name=l22 lab=gate_n}
C {sg13g2_pr/rhigh.sym} 850 -250 0 0 {name=RB2 w=0.5u l=1.0u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 -280 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 850 -220 0 0 {name=l24 lab=gate_n}
T {Mirror of the local vbp diode, 8:1,} 1260 -290 0 0 0.15 0.15 {}
T {sets the pair current. Gate AC-coupled} 1260 -275 0 0 0.15 0.15 {}
T {from the lagged upstream node.} 1260 -260 0 0 0.15 0.15 {}
T {Gate DC-coupled to the upstream node, so the} 1260 -90 0 0 0.15 0.15 {}
T {Moebius line makes it a diode at DC and its} 1260 -75 0 0 0.15 0.15 {}
T {Vgs sets the line common mode near vddr/2.} 1260 -60 0 0 0.15 0.15 {}
T {150 fF, about 5x the PMOS gate} 940 -200 0 0 0.15 0.15 {}
T {3 kOhm, settles the gate in 0.5 ns} 790 -200 0 0 0.15 0.15 {}
T {LOCAL PMOS BIAS} -300 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MB1 l=0.13u w=2.52u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 20 280 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MB2 l=0.13u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l29 lab=vddr}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 320 280 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 320 250 0 0 {name=l32 lab=vddr}
C {sg13g2_pr/cap_cmim.sym} 500 250 0 0 {name=CB model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 500 220 0 0 {name=l33 lab=vddr}
C {lab_pin.sym} 500 280 0 0 {name=l34 lab=vbp}
T {Four fingers of 0.63 um, 5 times the bias current, within 28.5 mW at typical} -60 300 0 0 0.15 0.15 {}
T {Three fingers of the pair PMOS} 260 300 0 0 0.15 0.15 {}
T {54 fF to vddr, so vbp follows the supply} 460 300 0 0 0.15 0.15 {}
T {Both devices of a side take their gate from the node two segments upstream through the route,} -300 170 0 0 0.15 0.15 {}
T {whose RC lags it by about 40 deg, so the forward wave sees gain and the backward wave almost none.} -300 185 0 0 0.15 0.15 {}
