v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=vddr}
C {opin.sym} -500 -160 0 0 {name=p2 lab=vbn}
C {iopin.sym} -500 -120 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l4 lab=vddr}
C {lab_pin.sym} 0 -70 0 0 {name=l5 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=46u l=46u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l10 lab=vddr}
C {lab_pin.sym} 400 30 0 0 {name=l11 lab=vbn}
T {13.5 kOhm, 33 uA at tt. rppd for its} 40 -130 0 0 0.15 0.15 {}
T {small spread over corners and temperature.} 40 -115 0 0 0.15 0.15 {}
T {One finger of the amplifier NMOS,} 160 50 0 0 0.15 0.15 {}
T {1:18 to each pair device, 1:8 to each steering device} 160 65 0 0 0.15 0.15 {}
T {3.2 pF to vddr. The supply ramp charges the} 420 -40 0 0 0.15 0.15 {}
T {coupling caps of eight amplifiers through it,} 420 -25 0 0 0.15 0.15 {}
T {which the replica current alone would take tens of ns to do.} 420 -10 0 0 0.15 0.15 {}
