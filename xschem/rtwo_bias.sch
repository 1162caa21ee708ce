v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=vddr}
C {opin.sym} -500 -160 0 0 {name=p2 lab=vbn}
C {iopin.sym} -500 -120 0 0 {name=p3 lab=vss}
C {opin.sym} -500 -80 0 0 {name=p4 lab=vplate}
T {CONSTANT-GM CORE} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.25u w=5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vddr}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=na}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vddr}
T {33 uA into the twin. MP1, MP2 and MP3 all see} -40 50 0 0 0.15 0.15 {}
T {vddr minus a replica Vgs, so their length} -40 65 0 0 0.15 0.15 {}
T {modulation cancels and L can stay short.} -40 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=0.25u w=5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vddr}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vddr}
T {Matched to MP1, four fingers each.} 360 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=na}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=na}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
T {Twin of the replica finger. Its gate na} -40 350 0 0 0.15 0.15 {}
T {is what vbn is regulated to.} -40 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 420 330 0 0 {name=l15 lab=ns}
C {lab_pin.sym} 420 300 0 0 {name=l16 lab=vss}
T {Four replica fingers, K = 4.} 360 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 500 0 0 {name=RS w=0.5u l=8.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 470 0 0 {name=l17 lab=ns}
C {lab_pin.sym} 420 530 0 0 {name=l18 lab=vss}
T {About 4.5 kOhm of rppd sets 33 uA at tt. Its TC is near zero,} 380 550 0 0 0.15 0.15 {}
T {so the current rises with temperature as mobility falls and holds the gain at 85 C.} 380 565 0 0 0.15 0.15 {}
T {CORE AMPLIFIER} 800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MA1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l19 lab=oa}
C {lab_pin.sym} 780 300 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 820 330 0 0 {name=l21 lab=ta}
C {lab_pin.sym} 820 300 0 0 {name=l22 lab=vss}
T {Holds nb equal to na, so MP1 and MP2 have} 760 350 0 0 0.15 0.15 {}
T {equal drains at every supply.} 760 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MB1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l23 lab=pg}
C {lab_pin.sym} 1080 300 0 0 {name=l24 lab=na}
C {lab_pin.sym} 1120 330 0 0 {name=l25 lab=ta}
C {lab_pin.sym} 1120 300 0 0 {name=l26 lab=vss}
T {Small pair keeps na and nb fast.} 1060 350 0 0 0.15 0.15 {}
T {Wider pairs made the core ring.} 1060 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=ML1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l27 lab=vddr}
C {lab_pin.sym} 780 0 0 0 {name=l28 lab=oa}
C {lab_pin.sym} 820 30 0 0 {name=l29 lab=oa}
C {lab_pin.sym} 820 0 0 0 {name=l30 lab=vddr}
T {Load density close to MP1 keeps oa near pg.} 760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=ML2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l31 lab=vddr}
C {lab_pin.sym} 1080 0 0 0 {name=l32 lab=oa}
C {lab_pin.sym} 1120 30 0 0 {name=l33 lab=pg}
C {lab_pin.sym} 1120 0 0 0 {name=l34 lab=vddr}
T {Matched to ML1.} 1060 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 550 0 0 {name=MT1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 520 0 0 {name=l35 lab=ta}
C {lab_pin.sym} 930 550 0 0 {name=l36 lab=bt}
C {lab_pin.sym} 970 580 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 970 550 0 0 {name=l38 lab=vss}
T {About 21 uA at tt.} 910 600 0 0 0.15 0.15 {}
T {TAIL BIAS} 1500 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPB l=0.25u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l39 lab=vddr}
C {lab_pin.sym} 1480 0 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 1520 30 0 0 {name=l41 lab=bt}
C {lab_pin.sym} 1520 0 0 0 {name=l42 lab=vddr}
T {One core finger, 8 uA. Tails follow the} 1460 50 0 0 0.15 0.15 {}
T {reference, not vddr, so the amplifier} 1460 65 0 0 0.15 0.15 {}
T {offsets do not move with the supply.} 1460 80 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1800 0 0 0 {name=RB w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l43 lab=vddr}
C {lab_pin.sym} 1800 30 0 0 {name=l44 lab=bt}
T {About 2.5 uA, keeps the tails alive} 1760 50 0 0 0.15 0.15 {}
T {while the core is still off.} 1760 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MBD l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l45 lab=bt}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=bt}
C {lab_pin.sym} 1520 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=vss}
T {Tail reference diode.} 1460 350 0 0 0.15 0.15 {}
T {VBN REGULATOR AND REPLICA} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 950 0 0 {name=MP3 l=0.25u w=3.75u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 0 {name=l49 lab=vddr}
C {lab_pin.sym} -20 950 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 20 980 0 0 {name=l51 lab=vbn}
C {lab_pin.sym} 20 950 0 0 {name=l52 lab=vddr}
T {Three core fingers, 25 uA, three quarters} -40 1000 0 0 0.15 0.15 {}
T {of the replica current. MH gives the rest,} -40 1015 0 0 0.15 0.15 {}
T {so it never cuts off.} -40 1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} -20 1250 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 20 1280 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 1250 0 0 {name=l56 lab=vss}
T {The replica finger. Amplifier devices 1:18,} -40 1300 0 0 0.15 0.15 {}
T {steering devices 1:8, to this finger.} -40 1315 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=MK l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1220 0 0 {name=l57 lab=vbn}
C {lab_pin.sym} 380 1250 0 0 {name=l58 lab=na}
C {lab_pin.sym} 420 1280 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 420 1250 0 0 {name=l60 lab=vss}
T {Two replica fingers at na, 66 uA. Sets the} 360 1300 0 0 0.15 0.15 {}
T {current MH must carry to its balance value,} 360 1315 0 0 0.15 0.15 {}
T {so vbn has no offset from na at any corner.} 360 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 950 0 0 {name=MH l=0.25u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 920 0 0 {name=l61 lab=vddr}
C {lab_pin.sym} 380 950 0 0 {name=l62 lab=hg}
C {lab_pin.sym} 420 980 0 0 {name=l63 lab=vbn}
C {lab_pin.sym} 420 950 0 0 {name=l64 lab=vddr}
T {Charges the 48 AC-coupled gates, up to} 360 1000 0 0 0.15 0.15 {}
T {about 1 mA. 16:5 to ML3, so it carries} 360 1015 0 0 0.15 0.15 {}
T {74 uA, MK plus the MP3 shortfall, when hg} 360 1030 0 0 0.15 0.15 {}
T {equals ob.} 360 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 950 0 0 {name=ML3 l=0.25u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 920 0 0 {name=l65 lab=vddr}
C {lab_pin.sym} 780 950 0 0 {name=l66 lab=ob}
C {lab_pin.sym} 820 980 0 0 {name=l67 lab=ob}
C {lab_pin.sym} 820 950 0 0 {name=l68 lab=vddr}
T {Same L and finger as MH, so the ratio} 760 1000 0 0 0.15 0.15 {}
T {and the zero offset hold over corners.} 760 1015 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 950 0 0 {name=ML4 l=0.25u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 920 0 0 {name=l69 lab=vddr}
C {lab_pin.sym} 1080 950 0 0 {name=l70 lab=ob}
C {lab_pin.sym} 1120 980 0 0 {name=l71 lab=hg}
C {lab_pin.sym} 1120 950 0 0 {name=l72 lab=vddr}
T {Matched to ML3.} 1060 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1250 0 0 {name=MA2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1220 0 0 {name=l73 lab=ob}
C {lab_pin.sym} 780 1250 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 820 1280 0 0 {name=l75 lab=tb}
C {lab_pin.sym} 820 1250 0 0 {name=l76 lab=vss}
T {Wide pair for gm, so hg follows} 760 1300 0 0 0.15 0.15 {}
T {the falling gate current without} 760 1315 0 0 0.15 0.15 {}
T {overshoot.} 760 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1250 0 0 {name=MB2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1220 0 0 {name=l77 lab=hg}
C {lab_pin.sym} 1080 1250 0 0 {name=l78 lab=na}
C {lab_pin.sym} 1120 1280 0 0 {name=l79 lab=tb}
C {lab_pin.sym} 1120 1250 0 0 {name=l80 lab=vss}
T {Matched to MA2.} 1060 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 1500 0 0 {name=MT2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 1470 0 0 {name=l81 lab=tb}
C {lab_pin.sym} 930 1500 0 0 {name=l82 lab=bt}
C {lab_pin.sym} 970 1530 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 970 1500 0 0 {name=l84 lab=vss}
T {About 46 uA at tt.} 910 1550 0 0 0.15 0.15 {}
T {START-UP} 1500 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 950 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 920 0 0 {name=l85 lab=pg}
C {lab_pin.sym} 1480 950 0 0 {name=l86 lab=su}
C {lab_pin.sym} 1520 980 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1520 950 0 0 {name=l88 lab=vss}
T {Pulls pg low while na is low.} 1460 1000 0 0 0.15 0.15 {}
T {Off in operation, su near 5 mV.} 1460 1015 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1250 0 0 {name=MS2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 0 {name=l89 lab=su}
C {lab_pin.sym} 1780 1250 0 0 {name=l90 lab=na}
C {lab_pin.sym} 1820 1280 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1820 1250 0 0 {name=l92 lab=vss}
T {Releases su once na passes} 1760 1300 0 0 0.15 0.15 {}
T {about 0.4 V at tt.} 1760 1315 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 950 0 0 {name=MS3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 920 0 0 {name=l93 lab=vddr}
C {lab_pin.sym} 1780 950 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1820 980 0 0 {name=l95 lab=su}
C {lab_pin.sym} 1820 950 0 0 {name=l96 lab=vddr}
T {Weak pull-up, 1.7 uA at tt,} 1760 1000 0 0 0.15 0.15 {}
T {for a slow supply ramp.} 1760 1015 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 950 0 0 {name=CS model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 920 0 0 {name=l97 lab=su}
C {lab_pin.sym} 2100 980 0 0 {name=l98 lab=vddr}
T {24 fF. Lifts su with a fast vddr} 2060 1000 0 0 0.15 0.15 {}
T {edge before MS3 could.} 2060 1015 0 0 0.15 0.15 {}
T {PLATE LEVEL} 2400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPL l=0.25u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l99 lab=vddr}
C {lab_pin.sym} 2380 0 0 0 {name=l100 lab=pg}
C {lab_pin.sym} 2420 30 0 0 {name=l101 lab=vplate}
C {lab_pin.sym} 2420 0 0 0 {name=l102 lab=vddr}
T {Two core fingers, about 16 uA. The level} 2360 50 0 0 0.15 0.15 {}
T {follows the reference, not vddr.} 2360 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MNL l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l103 lab=vplate}
C {lab_pin.sym} 2380 300 0 0 {name=l104 lab=vplate}
C {lab_pin.sym} 2420 330 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l106 lab=vss}
T {Long diode, 0.67 to 0.72 V over the corners.} 2360 350 0 0 0.15 0.15 {}
T {Keeps an off plate's 0.3 V swing clear of} 2360 365 0 0 0.15 0.15 {}
T {vss and of the mirror's headroom at slow.} 2360 380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2700 300 0 0 {name=CPL model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 270 0 0 {name=l107 lab=vplate}
C {lab_pin.sym} 2700 330 0 0 {name=l108 lab=vss}
T {0.6 pF to vss, not vddr, so supply} 2660 350 0 0 0.15 0.15 {}
T {ripple stays off the plates.} 2660 365 0 0 0.15 0.15 {}
