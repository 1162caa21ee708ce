v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -200 0 0 {name=p1 lab=in}
C {opin.sym} -700 -160 0 0 {name=p2 lab=out}
C {iopin.sym} -700 -120 0 0 {name=p3 lab=vddr}
C {iopin.sym} -700 -80 0 0 {name=p4 lab=vss}
C {ipin.sym} -700 -40 0 0 {name=p5 lab=vbn}
T {INPUT COUPLING} -420 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -300 0 0 0 {name=Cn model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} -300 30 0 0 {name=l2 lab=gn}
C {sg13g2_pr/rhigh.sym} -160 0 0 0 {name=Rn w=0.5u l=2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -30 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} -160 30 0 0 {name=l4 lab=gn}
C {sg13g2_pr/cap_cmim.sym} -20 0 0 0 {name=Cp model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} -20 -30 0 0 {name=l5 lab=in}
C {lab_pin.sym} -20 30 0 0 {name=l6 lab=gp}
C {sg13g2_pr/rhigh.sym} 120 0 0 0 {name=Rp w=0.5u l=2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -30 0 0 {name=l7 lab=out}
C {lab_pin.sym} 120 30 0 0 {name=l8 lab=gp}
T {216 fF, about 15x the NMOS gate.} -340 60 0 0 0.15 0.15 {}
T {Bottom plate on the gate side.} -340 75 0 0 0.15 0.15 {}
T {6.5 kOhm from vbn, 1.4 ns with Cn, so the NMOS} -200 100 0 0 0.15 0.15 {}
T {runs at the replica current density.} -200 115 0 0 0.15 0.15 {}
T {216 fF, about 10x the PMOS gate.} -60 60 0 0 0.15 0.15 {}
T {6.5 kOhm from the output, so the PMOS} 80 100 0 0 0.15 0.15 {}
T {carries the NMOS current at a 50 % duty cycle.} 80 115 0 0 0.15 0.15 {}
T {OUTPUT INVERTER} -420 200 0 0 0.4 0.4 {}
T {Six and twelve fingers of 0.8 and 1.75 um. PMOS 4.4x NMOS width, so the drawn tap reaches 90 % of vdd at tt.} -420 230 0 0 0.15 0.15 {}
T {The NMOS runs at the replica current density.} -420 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 450 0 0 {name=Mn1 l=0.13u w=4.8u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 420 0 0 {name=l9 lab=out}
C {lab_pin.sym} -320 450 0 0 {name=l10 lab=gn}
C {lab_pin.sym} -280 480 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -280 450 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 300 0 0 {name=Mp1 l=0.13u w=21u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 0 {name=l13 lab=vddr}
C {lab_pin.sym} -320 300 0 0 {name=l14 lab=gp}
C {lab_pin.sym} -280 330 0 0 {name=l15 lab=out}
C {lab_pin.sym} -280 300 0 0 {name=l16 lab=vddr}
