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
C {sg13g2_pr/cap_cmim.sym} -300 0 0 0 {name=Cn model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} -300 30 0 0 {name=l2 lab=gn}
C {sg13g2_pr/rhigh.sym} -160 0 0 0 {name=Rn w=0.5u l=3.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -30 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} -160 30 0 0 {name=l4 lab=gn}
C {sg13g2_pr/cap_cmim.sym} -20 0 0 0 {name=Cp model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} -20 -30 0 0 {name=l5 lab=in}
C {lab_pin.sym} -20 30 0 0 {name=l6 lab=gp}
C {sg13g2_pr/rhigh.sym} 120 0 0 0 {name=Rp1 w=0.5u l=5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -30 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 120 30 0 0 {name=l8 lab=gp}
C {sg13g2_pr/rhigh.sym} 260 0 0 0 {name=Rp2 w=0.5u l=9.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 260 30 0 0 {name=l10 lab=gp}
T {96 fF, about 8x the NMOS gate.} -340 60 0 0 0.15 0.15 {}
T {Bottom plate on the gate side.} -340 75 0 0 0.15 0.15 {}
T {11 kOhm from vbn, 1.2 ns with Cn, so the} -200 100 0 0 0.15 0.15 {}
T {NMOS runs at the replica current density.} -200 115 0 0 0.15 0.15 {}
T {96 fF, about 4x the PMOS gate.} -60 60 0 0 0.15 0.15 {}
T {15 kOhm from the replica and 28 kOhm from the output:} 80 100 0 0 0.15 0.15 {}
T {the PMOS gate sits at 0.65 vbp plus 0.35 of the output average.} 80 115 0 0 0.15 0.15 {}
T {The output share keeps the tap centred and takes out part of the PMOS offset.} 80 130 0 0 0.15 0.15 {}
T {PMOS BIAS REPLICA} 380 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=Mrn l=0.78u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 420 -70 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 -100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=Mrp l=0.13u w=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l21 lab=vddr}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 620 -70 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=vddr}
T {At vbn, about 17 uA. Long, because its offset moves the PMOS bias} 340 -40 0 0 0.15 0.15 {}
T {and so the phase of its tap: 7x the area of a 0.3 um by 0.13 um device.} 340 -25 0 0 0.15 0.15 {}
T {Diode at 1/61 of the output PMOS: at its Vsg the PMOS would carry} 540 -10 0 0 0.15 0.15 {}
T {2.5x the NMOS current, and that Vsg does not follow vddr.} 540 5 0 0 0.15 0.15 {}
T {OUTPUT INVERTER} -420 200 0 0 0.4 0.4 {}
T {Eight fingers each, of 0.9 and 2.15 um. The NMOS gives more current per fF of line capacitance} -420 230 0 0 0.15 0.15 {}
T {than the PMOS, so it takes the larger share, and the replica bias gives the PMOS its drive.} -420 245 0 0 0.15 0.15 {}
T {A single stage, because an inverter at fanout 1 has a gain below 1 at 14 GHz here.} -420 260 0 0 0.15 0.15 {}
T {The PMOS is 0.14 um long because at 0.13 um its length error alone moved its tap by about 0.5 deg.} -420 275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 450 0 0 {name=Mn1 l=0.13u w=7.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 420 0 0 {name=l11 lab=out}
C {lab_pin.sym} -320 450 0 0 {name=l12 lab=gn}
C {lab_pin.sym} -280 480 0 0 {name=l13 lab=vss}
C {lab_pin.sym} -280 450 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 320 0 0 {name=Mp1 l=0.14u w=17.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 290 0 0 {name=l15 lab=vddr}
C {lab_pin.sym} -320 320 0 0 {name=l16 lab=gp}
C {lab_pin.sym} -280 350 0 0 {name=l25 lab=out}
C {lab_pin.sym} -280 320 0 0 {name=l26 lab=vddr}
