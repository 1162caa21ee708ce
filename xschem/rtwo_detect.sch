v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=p}
C {ipin.sym} -200 40 0 0 {name=p2 lab=n}
C {ipin.sym} -200 80 0 0 {name=p3 lab=vref}
C {ipin.sym} -200 120 0 0 {name=p4 lab=en}
C {opin.sym} -200 160 0 0 {name=p5 lab=ready}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
T {ENABLE AND GATED SUPPLY} 0 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Menb_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=Menb_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=Mswitch l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {cuts every bias current with en low, 8 um for the larger replica and tail currents} 500 75 0 0 0.2 0.2 {}
T {BIAS} 0 150 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 220 0 0 {name=Rbias w=0.5u l=64u m=1 b=0 model=rhigh spiceprefix=X body=vss}
C {lab_pin.sym} 0 190 0 0 {name=l13 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 0 250 0 0 {name=l14 sig_type=std_logic lab=nbias}
T {sets the 3 uA bias unit} -20 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=Mbias l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l15 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 220 0 0 {name=l16 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 250 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 220 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=Mbias_clamp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l19 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 500 220 0 0 {name=l20 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 250 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 220 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=Mpbias_n l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l23 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 760 220 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 800 250 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 220 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=Mpbias_p l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l27 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1020 220 0 0 {name=l28 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1060 250 0 0 {name=l29 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1060 220 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=Mpbias_clamp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l31 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1280 220 0 0 {name=l32 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 250 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 220 0 0 {name=l34 sig_type=std_logic lab=vss}
T {parked low, so pbias recovers within a nanosecond at release} 1280 295 0 0 0.2 0.2 {}
T {RECTIFIER} 0 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=Mrect_p l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l35 sig_type=std_logic lab=vdds}
C {lab_pin.sym} -20 440 0 0 {name=l36 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 470 0 0 {name=l37 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 440 0 0 {name=l38 sig_type=std_logic lab=vss}
T {0.2 um2 for 8.7 mV of Vt sigma, 2.6 fF per conductor through Cc_p} -20 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=Mrect_n l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l39 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 240 440 0 0 {name=l40 sig_type=std_logic lab=gn}
C {lab_pin.sym} 280 470 0 0 {name=l41 sig_type=std_logic lab=hold}
C {lab_pin.sym} 280 440 0 0 {name=l42 sig_type=std_logic lab=vss}
T {same as Mrect_p} 240 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=Msink_hold1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l43 sig_type=std_logic lab=hold}
C {lab_pin.sym} 500 440 0 0 {name=l44 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 470 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 440 0 0 {name=l46 sig_type=std_logic lab=vss}
T {one bias unit each} 500 485 0 0 0.2 0.2 {}
T {two units against four on four times the width, so hold sits below rep with no swing} 500 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=Msink_hold2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l47 sig_type=std_logic lab=hold}
C {lab_pin.sym} 760 440 0 0 {name=l48 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 800 470 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 440 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 440 0 0 {name=Chold w=5.7u l=5.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1560 410 0 0 {name=l59 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1560 470 0 0 {name=l60 sig_type=std_logic lab=vss}
T {49 fF, 13 mV ripple at 28 GHz} 1540 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 440 0 0 {name=Mhold_clamp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 410 0 0 {name=l61 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1800 440 0 0 {name=l62 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1840 470 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 440 0 0 {name=l64 sig_type=std_logic lab=vss}
T {REPLICA} 0 590 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 660 0 0 {name=Rtap_p w=0.5u l=6.8u m=1 b=0 model=rhigh spiceprefix=X body=vss}
C {lab_pin.sym} 0 630 0 0 {name=l65 sig_type=std_logic lab=p}
C {lab_pin.sym} 0 690 0 0 {name=l66 sig_type=std_logic lab=tap}
T {20 kOhm, senses the line common mode, line loss negligible} -20 705 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 660 0 0 {name=Rtap_n w=0.5u l=6.8u m=1 b=0 model=rhigh spiceprefix=X body=vss}
C {lab_pin.sym} 260 630 0 0 {name=l67 sig_type=std_logic lab=n}
C {lab_pin.sym} 260 690 0 0 {name=l68 sig_type=std_logic lab=tap}
C {sg13g2_pr/cap_cmim.sym} 520 660 0 0 {name=Ctap w=3.65u l=3.65u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l69 sig_type=std_logic lab=tap}
C {lab_pin.sym} 520 690 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=Mrep_a l=0.2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l71 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 760 660 0 0 {name=l72 sig_type=std_logic lab=gt}
C {lab_pin.sym} 800 690 0 0 {name=l73 sig_type=std_logic lab=rep}
C {lab_pin.sym} 800 660 0 0 {name=l74 sig_type=std_logic lab=vss}
T {four rectifier fingers each, 3.1 mV of sigma for the pair} 760 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=Mrep_b l=0.2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l75 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1020 660 0 0 {name=l76 sig_type=std_logic lab=gt}
C {lab_pin.sym} 1060 690 0 0 {name=l77 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1060 660 0 0 {name=l78 sig_type=std_logic lab=vss}
T {same as Mrep_a} 1020 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=Msink_rep1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l79 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1280 660 0 0 {name=l80 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1320 690 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 660 0 0 {name=l82 sig_type=std_logic lab=vss}
T {two bias units each} 1280 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 660 0 0 {name=Msink_rep2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l83 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1540 660 0 0 {name=l84 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1580 690 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 660 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 660 0 0 {name=Crep w=5.7u l=5.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l87 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1820 690 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 660 0 0 {name=Mrep_clamp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 630 0 0 {name=l89 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2060 660 0 0 {name=l90 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2100 690 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 660 0 0 {name=l92 sig_type=std_logic lab=vss}
T {THRESHOLD} 0 810 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 880 0 0 {name=Rhold_top w=2u l=68u m=1 b=0 model=rhigh spiceprefix=X body=vss}
C {lab_pin.sym} 0 850 0 0 {name=l93 sig_type=std_logic lab=hold}
C {lab_pin.sym} 0 910 0 0 {name=l94 sig_type=std_logic lab=x}
T {matched 47 kOhm units, trip where hold - rep = vref, 136 um2 for a 0.15 % ratio error} -20 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 880 0 0 {name=Rhold_bottom w=2u l=68u m=1 b=0 model=rhigh spiceprefix=X body=vss}
C {lab_pin.sym} 260 850 0 0 {name=l95 sig_type=std_logic lab=x}
C {lab_pin.sym} 260 910 0 0 {name=l96 sig_type=std_logic lab=vss}
T {same as Rhold_top} 240 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 880 0 0 {name=Rrep_top w=2u l=68u m=1 b=0 model=rhigh spiceprefix=X body=vss}
C {lab_pin.sym} 520 850 0 0 {name=l97 sig_type=std_logic lab=rep}
C {lab_pin.sym} 520 910 0 0 {name=l98 sig_type=std_logic lab=y}
T {same as Rhold_top} 500 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 880 0 0 {name=Rrep_bottom w=2u l=68u m=1 b=0 model=rhigh spiceprefix=X body=vss}
C {lab_pin.sym} 780 850 0 0 {name=l99 sig_type=std_logic lab=y}
C {lab_pin.sym} 780 910 0 0 {name=l100 sig_type=std_logic lab=vref}
T {same as Rhold_top} 760 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 880 0 0 {name=Rpullup w=0.5u l=34u m=1 b=0 model=rhigh spiceprefix=X body=vss}
C {lab_pin.sym} 1040 850 0 0 {name=l101 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1040 910 0 0 {name=l102 sig_type=std_logic lab=vref}
T {open vref rises above any reachable threshold} 1020 940 0 0 0.2 0.2 {}
T {COMPARATOR} 0 1030 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=Mtail l=1u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l107 sig_type=std_logic lab=vdds}
C {lab_pin.sym} -20 1100 0 0 {name=l108 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 1130 0 0 {name=l109 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 1100 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {ten bias units for a 4 ns delay at slow with the larger pair} -20 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1100 0 0 {name=Minput_x l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=l111 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 1100 0 0 {name=l112 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 1130 0 0 {name=l113 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 280 1100 0 0 {name=l114 sig_type=std_logic lab=tail}
T {4 um2 for 1.1 mV, which counts twice behind the divider} 240 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1100 0 0 {name=Minput_y l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l115 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 1100 0 0 {name=l116 sig_type=std_logic lab=y}
C {lab_pin.sym} 540 1130 0 0 {name=l117 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 540 1100 0 0 {name=l118 sig_type=std_logic lab=tail}
T {same as Minput_x} 500 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1100 0 0 {name=Mload_a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l119 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 760 1100 0 0 {name=l120 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 800 1130 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1100 0 0 {name=l122 sig_type=std_logic lab=vss}
T {below the input pair in the offset} 760 1160 0 0 0.2 0.2 {}
T {2 um square, so its low gm keeps its 2 mV} 760 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1100 0 0 {name=Mload_b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l123 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1020 1100 0 0 {name=l124 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1060 1130 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1100 0 0 {name=l126 sig_type=std_logic lab=vss}
T {same as Mload_a} 1020 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=Mstage1_clamp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=l127 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1280 1100 0 0 {name=l128 sig_type=std_logic lab=enb_late}
C {lab_pin.sym} 1320 1130 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1100 0 0 {name=l130 sig_type=std_logic lab=vss}
T {held about 3 ns past release, while the mirror settles} 1280 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1100 0 0 {name=Mgain_n l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=l131 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1540 1100 0 0 {name=l132 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1580 1130 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1100 0 0 {name=l134 sig_type=std_logic lab=vss}
T {short enough to pull stage2 down fast against half a bias unit} 1540 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1100 0 0 {name=Mgain_p l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1070 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 1100 0 0 {name=l136 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1840 1130 0 0 {name=l137 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1840 1100 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {from vdd, so it holds stage2 high in power-down and ready cannot glitch at release} 1800 1160 0 0 0.2 0.2 {}
T {OUTPUT} 0 1250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=Mnor_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l140 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1350 0 0 {name=l141 sig_type=std_logic lab=nor}
C {lab_pin.sym} 20 1320 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1320 0 0 {name=Mnor_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 0 {name=l143 sig_type=std_logic lab=nor}
C {lab_pin.sym} 240 1320 0 0 {name=l144 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 280 1350 0 0 {name=l145 sig_type=std_logic lab=ready}
C {lab_pin.sym} 280 1320 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=Mnor_c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 0 {name=l147 sig_type=std_logic lab=ready}
C {lab_pin.sym} 500 1320 0 0 {name=l148 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 1350 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1320 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1320 0 0 {name=Mnor_d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1290 0 0 {name=l151 sig_type=std_logic lab=ready}
C {lab_pin.sym} 760 1320 0 0 {name=l152 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 800 1350 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1320 0 0 {name=l154 sig_type=std_logic lab=vss}
T {COUPLING} 0 1470 0 0 0.3 0.3 {}
T {Rectifier and replica gates are AC-coupled and share one bias, so the trip follows the swing and not the line common mode.} 0 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1600 0 0 {name=Rvb_top w=1u l=4u m=1 b=0 model=rhigh spiceprefix=X body=vss}
C {lab_pin.sym} 0 1570 0 0 {name=l155 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 0 1630 0 0 {name=l156 sig_type=std_logic lab=vb}
T {vb at 0.8 vdds keeps every follower source above the sinks' knee at slow,} -20 1645 0 0 0.2 0.2 {}
T {and 4 kOhm charges the coupling caps in 2 ns} -20 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 1600 0 0 {name=Rvb_bottom w=1u l=16u m=1 b=0 model=rhigh spiceprefix=X body=vss}
C {lab_pin.sym} 260 1570 0 0 {name=l157 sig_type=std_logic lab=vb}
C {lab_pin.sym} 260 1630 0 0 {name=l158 sig_type=std_logic lab=vss}
T {44 uA with en high only} 240 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1600 0 0 {name=Cc_p w=5.16u l=5.16u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l159 sig_type=std_logic lab=p}
C {lab_pin.sym} 520 1630 0 0 {name=l160 sig_type=std_logic lab=gp}
T {40 fF, 0.93 of the swing reaches the gate, bottom plate on the gate} 500 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 1600 0 0 {name=Rc_p w=0.5u l=10u m=1 b=0 model=rhigh spiceprefix=X body=vss}
C {lab_pin.sym} 780 1570 0 0 {name=l161 sig_type=std_logic lab=vb}
C {lab_pin.sym} 780 1630 0 0 {name=l162 sig_type=std_logic lab=gp}
T {30 kOhm, 1.3 ns with the cap, less body capacitance on the gate} 760 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1600 0 0 {name=Cc_n w=5.16u l=5.16u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 0 {name=l163 sig_type=std_logic lab=n}
C {lab_pin.sym} 1040 1630 0 0 {name=l164 sig_type=std_logic lab=gn}
T {same as Cc_p} 1020 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 1600 0 0 {name=Rc_n w=0.5u l=10u m=1 b=0 model=rhigh spiceprefix=X body=vss}
C {lab_pin.sym} 1300 1570 0 0 {name=l165 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1300 1630 0 0 {name=l166 sig_type=std_logic lab=gn}
T {same as Rc_p} 1280 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1600 0 0 {name=Cc_t w=7.3u l=7.3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1560 1570 0 0 {name=l167 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1560 1630 0 0 {name=l168 sig_type=std_logic lab=gt}
T {80 fF and 13 kOhm, the rectifier gate time constant with eight gates behind it,} 1540 1645 0 0 0.2 0.2 {}
T {so a common-mode step settles at hold and rep alike} 1540 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1820 1600 0 0 {name=Rc_t w=0.5u l=4.4u m=1 b=0 model=rhigh spiceprefix=X body=vss}
C {lab_pin.sym} 1820 1570 0 0 {name=l169 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1820 1630 0 0 {name=l170 sig_type=std_logic lab=gt}
T {same as Rc_p} 1800 1645 0 0 0.2 0.2 {}
T {STAGE1 CLAMP DELAY} 0 1770 0 0 0.3 0.3 {}
T {Without it the input pair lifts stage1 before the long mirror settles, and ready pulses high at release with no swing.} 0 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1900 0 0 {name=Rdelay w=0.5u l=34u m=1 b=0 model=rhigh spiceprefix=X body=vss}
C {lab_pin.sym} 0 1870 0 0 {name=l171 sig_type=std_logic lab=enb}
C {lab_pin.sym} 0 1930 0 0 {name=l172 sig_type=std_logic lab=enb_slow}
T {100 kOhm with Cdelay, about 3 ns to the inverter threshold} -20 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1900 0 0 {name=Cdelay w=3.6u l=3.6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 1870 0 0 {name=l173 sig_type=std_logic lab=enb_slow}
C {lab_pin.sym} 260 1930 0 0 {name=l174 sig_type=std_logic lab=vss}
T {19 fF} 240 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1900 0 0 {name=Mdelay_set l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1870 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1900 0 0 {name=l176 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 1930 0 0 {name=l177 sig_type=std_logic lab=enb_slow}
C {lab_pin.sym} 540 1900 0 0 {name=l178 sig_type=std_logic lab=vdd}
T {charges Cdelay within 0.2 ns of en falling, so the clamp is back before power-down} 500 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1900 0 0 {name=Mdelay1_p l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1870 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1900 0 0 {name=l180 sig_type=std_logic lab=enb_slow}
C {lab_pin.sym} 800 1930 0 0 {name=l181 sig_type=std_logic lab=enb_early}
C {lab_pin.sym} 800 1900 0 0 {name=l182 sig_type=std_logic lab=vdd}
T {long, so the slow input costs under 1 uA of crowbar} 760 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1900 0 0 {name=Mdelay1_n l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1870 0 0 {name=l183 sig_type=std_logic lab=enb_early}
C {lab_pin.sym} 1020 1900 0 0 {name=l184 sig_type=std_logic lab=enb_slow}
C {lab_pin.sym} 1060 1930 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1900 0 0 {name=l186 sig_type=std_logic lab=vss}
T {same as Mdelay1_p} 1020 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1900 0 0 {name=Mdelay2_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1870 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1900 0 0 {name=l188 sig_type=std_logic lab=enb_early}
C {lab_pin.sym} 1320 1930 0 0 {name=l189 sig_type=std_logic lab=enb_late}
C {lab_pin.sym} 1320 1900 0 0 {name=l190 sig_type=std_logic lab=vdd}
T {squares the edge for the clamp gate} 1280 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1900 0 0 {name=Mdelay2_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1870 0 0 {name=l191 sig_type=std_logic lab=enb_late}
C {lab_pin.sym} 1540 1900 0 0 {name=l192 sig_type=std_logic lab=enb_early}
C {lab_pin.sym} 1580 1930 0 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1900 0 0 {name=l194 sig_type=std_logic lab=vss}
T {same as Mdelay2_p} 1540 1945 0 0 0.2 0.2 {}
