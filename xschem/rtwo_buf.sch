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
T {INPUT COUPLING} -420 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -300 0 0 0 {name=C1 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} -300 30 0 0 {name=l2 lab=gate}
C {sg13g2_pr/cap_cpara.sym} -420 0 0 0 {name=C2 model=cparasitic C=2.9f spiceprefix=X}
C {lab_pin.sym} -420 -30 0 0 {name=l3 lab=gate}
C {lab_pin.sym} -420 30 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rhigh.sym} -160 0 0 0 {name=R1 w=0.5u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -30 0 0 {name=l5 lab=out}
C {lab_pin.sym} -160 30 0 0 {name=l6 lab=gate}
T {180 fF, bottom plate on the gate side.} -330 60 0 0 0.15 0.15 {}
T {Passes about 90 % of the line swing to M2.} -330 75 0 0 0.15 0.15 {}
T {Metal5 plate to substrate,} -470 60 0 0 0.15 0.15 {}
T {0.02 fF/um2 plus fringe} -470 75 0 0 0.15 0.15 {}
T {13 kOhm. The gate settles within 1.6 ns} -190 100 0 0 0.15 0.15 {}
T {of vddr or of the line swing starting.} -190 115 0 0 0.15 0.15 {}
T {OUTPUT INVERTER} 60 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -150 0 0 {name=l7 lab=vddr}
C {lab_pin.sym} 80 -120 0 0 {name=l8 lab=in}
C {lab_pin.sym} 120 -90 0 0 {name=l9 lab=out}
C {lab_pin.sym} 120 -120 0 0 {name=l10 lab=vddr}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M2 l=0.13u w=9u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l11 lab=out}
C {lab_pin.sym} 80 60 0 0 {name=l12 lab=gate}
C {lab_pin.sym} 120 90 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 120 60 0 0 {name=l14 lab=vss}
T {Gate DC-coupled to the line, which sits at vddr minus an amplifier} 170 -170 0 0 0.15 0.15 {}
T {PMOS Vsg, so M1 idles at the amplifier current density. A self-biased} 170 -155 0 0 0.15 0.15 {}
T {inverter has almost no overdrive at slow and cannot follow 15 GHz.} 170 -140 0 0 0.15 0.15 {}
T {Drive falls once the line common mode rises above 0.5 V.} 170 -120 0 0 0.15 0.15 {}
T {8 um in all with M3 to M5.} 170 -100 0 0 0.15 0.15 {}
T {AC-coupled and self-biased to carry the M1 current.} 170 40 0 0 0.15 0.15 {}
T {M1 and M2 are the smallest that reach 90 % of vddr} 170 55 0 0 0.15 0.15 {}
T {into the mixer load at tt. The output is inverted.} 170 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -120 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -150 0 0 {name=l32 lab=vddr}
C {lab_pin.sym} 680 -120 0 0 {name=l33 lab=in}
C {lab_pin.sym} 720 -90 0 0 {name=l34 lab=out}
C {lab_pin.sym} 720 -120 0 0 {name=l35 lab=vddr}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 0 {name=l36 lab=vddr}
C {lab_pin.sym} 880 -120 0 0 {name=l37 lab=in}
C {lab_pin.sym} 920 -90 0 0 {name=l38 lab=out}
C {lab_pin.sym} 920 -120 0 0 {name=l39 lab=vddr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -120 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -150 0 0 {name=l40 lab=vddr}
C {lab_pin.sym} 1080 -120 0 0 {name=l41 lab=in}
C {lab_pin.sym} 1120 -90 0 0 {name=l42 lab=out}
C {lab_pin.sym} 1120 -120 0 0 {name=l43 lab=vddr}
T {M1, M3, M4 and M5 are drawn as four devices, because the kit draws one} 700 -200 0 0 0.15 0.15 {}
T {length error a device and that error sets the delay mismatch.} 700 -185 0 0 0.15 0.15 {}
