v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=yp1}
C {ipin.sym} -600 40 0 0 {name=p2 lab=yp2}
C {ipin.sym} -600 80 0 0 {name=p3 lab=yn1}
C {ipin.sym} -600 120 0 0 {name=p4 lab=yn2}
C {ipin.sym} -600 160 0 0 {name=p5 lab=fb}
C {ipin.sym} -600 200 0 0 {name=p6 lab=ref}
C {opin.sym} -600 240 0 0 {name=p7 lab=w}
C {opin.sym} -600 280 0 0 {name=p8 lab=o}
C {iopin.sym} -600 320 0 0 {name=p9 lab=iset}
C {iopin.sym} -600 360 0 0 {name=p10 lab=ib}
C {ipin.sym} -600 400 0 0 {name=p11 lab=rst}
C {iopin.sym} -600 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 480 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l1 lab=dda_x}
C {lab_pin.sym} 170 30 0 1 {name=l2 lab=dda_s}
C {lab_pin.sym} 130 0 0 0 {name=l3 lab=dda_g1}
C {lab_pin.sym} 170 0 0 1 {name=l4 lab=vss}
T {M1 gain side, weak inversion, matches M2} 90 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 0 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 -30 0 1 {name=l5 lab=dda_a}
C {lab_pin.sym} 530 30 0 1 {name=l6 lab=dda_s}
C {lab_pin.sym} 490 0 0 0 {name=l7 lab=dda_g2}
C {lab_pin.sym} 530 0 0 1 {name=l8 lab=vss}
T {M2 follower side of the FVF, same as M1} 450 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 0 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 890 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 890 30 0 1 {name=l10 lab=dda_s}
C {lab_pin.sym} 850 0 0 0 {name=l11 lab=dda_a}
C {lab_pin.sym} 890 0 0 1 {name=l12 lab=vdd}
T {FVF feedback, about 0.7 ib, short L keeps the local loop fast} 810 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 0 0 0 {name=M4 l=4u w=1u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1250 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1250 30 0 1 {name=l14 lab=dda_a}
C {lab_pin.sym} 1210 0 0 0 {name=l15 lab=dda_pb}
C {lab_pin.sym} 1250 0 0 1 {name=l16 lab=vdd}
T {6 units, 1.5 ib, long L lowers its noise} 1170 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1590 0 0 0 {name=M5 l=4u w=1u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1610 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1610 30 0 1 {name=l18 lab=dda_x}
C {lab_pin.sym} 1570 0 0 0 {name=l19 lab=dda_pb}
C {lab_pin.sym} 1610 0 0 1 {name=l20 lab=vdd}
T {6 units, 1.5 ib, load of M1} 1530 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 0 0 0 {name=M6 l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1970 30 0 1 {name=l22 lab=w}
C {lab_pin.sym} 1930 0 0 0 {name=l23 lab=dda_x}
C {lab_pin.sym} 1970 0 0 1 {name=l24 lab=vdd}
T {class-AB PMOS, weak inversion for gm, 4 ib} 1890 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2310 0 0 0 {name=M7 l=1u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2330 -30 0 1 {name=l25 lab=w}
C {lab_pin.sym} 2330 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2290 0 0 0 {name=l27 lab=dda_g7}
C {lab_pin.sym} 2330 0 0 1 {name=l28 lab=vss}
T {7 x 2/1, 39 x M22, about 4 ib quiescent} 2250 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2670 0 0 0 {name=M8 l=4u w=4u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2690 -30 0 1 {name=l29 lab=dda_s}
C {lab_pin.sym} 2690 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2650 0 0 0 {name=l31 lab=ib}
C {lab_pin.sym} 2690 0 0 1 {name=l32 lab=vss}
T {7 units, 3.5 ib tail} 2610 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 300 0 0 {name=M9 l=4u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 270 0 1 {name=l33 lab=ib}
C {lab_pin.sym} 170 330 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 130 300 0 0 {name=l35 lab=ib}
C {lab_pin.sym} 170 300 0 1 {name=l36 lab=vss}
T {ib diode, 2 units, long L against DIBL} 90 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 300 0 0 {name=M10 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 270 0 1 {name=l37 lab=dda_pb}
C {lab_pin.sym} 530 330 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 490 300 0 0 {name=l39 lab=ib}
C {lab_pin.sym} 530 300 0 1 {name=l40 lab=vss}
T {half unit, 0.25 ib to the PMOS diode} 450 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 300 0 0 {name=M11 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 890 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 890 330 0 1 {name=l42 lab=dda_pb}
C {lab_pin.sym} 850 300 0 0 {name=l43 lab=dda_pb}
C {lab_pin.sym} 890 300 0 1 {name=l44 lab=vdd}
T {PMOS unit diode, 0.25 ib} 810 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1230 300 0 0 {name=C1 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1230 270 0 1 {name=l45 lab=dda_g1}
C {lab_pin.sym} 1230 330 0 1 {name=l46 lab=yp1}
T {0.5 pF C_G, alpha about 0.31} 1170 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1590 300 0 0 {name=M12 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1610 270 0 1 {name=l47 lab=yp1}
C {lab_pin.sym} 1610 330 0 1 {name=l48 lab=dda_g1}
C {lab_pin.sym} 1570 300 0 0 {name=l49 lab=dda_vpr}
C {lab_pin.sym} 1610 300 0 1 {name=l50 lab=ref}
T {long narrow, about 2 GOhm at tt, 0.8 GOhm at fast_hot} 1530 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1950 300 0 0 {name=C2 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1950 270 0 1 {name=l51 lab=dda_g1}
C {lab_pin.sym} 1950 330 0 1 {name=l52 lab=yp2}
T {0.5 pF C_G, alpha about 0.31} 1890 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2310 300 0 0 {name=M13 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2330 270 0 1 {name=l53 lab=yp2}
C {lab_pin.sym} 2330 330 0 1 {name=l54 lab=dda_g1}
C {lab_pin.sym} 2290 300 0 0 {name=l55 lab=dda_vpr}
C {lab_pin.sym} 2330 300 0 1 {name=l56 lab=ref}
T {long narrow, about 2 GOhm at tt, 0.8 GOhm at fast_hot} 2250 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2670 300 0 0 {name=C3 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 2670 270 0 1 {name=l57 lab=dda_g1}
C {lab_pin.sym} 2670 330 0 1 {name=l58 lab=ref}
T {0.5 pF C_G, alpha about 0.31} 2610 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 600 0 0 {name=M14 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 570 0 1 {name=l59 lab=ref}
C {lab_pin.sym} 170 630 0 1 {name=l60 lab=dda_g1}
C {lab_pin.sym} 130 600 0 0 {name=l61 lab=dda_vpr}
C {lab_pin.sym} 170 600 0 1 {name=l62 lab=ref}
T {long narrow, about 2 GOhm at tt, 0.8 GOhm at fast_hot} 90 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 510 600 0 0 {name=C4 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 510 570 0 1 {name=l63 lab=dda_g2}
C {lab_pin.sym} 510 630 0 1 {name=l64 lab=yn1}
T {0.5 pF C_G, alpha about 0.31} 450 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 600 0 0 {name=M15 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 890 570 0 1 {name=l65 lab=yn1}
C {lab_pin.sym} 890 630 0 1 {name=l66 lab=dda_g2}
C {lab_pin.sym} 850 600 0 0 {name=l67 lab=dda_vpr}
C {lab_pin.sym} 890 600 0 1 {name=l68 lab=ref}
T {long narrow, about 2 GOhm at tt, 0.8 GOhm at fast_hot} 810 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1230 600 0 0 {name=C5 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1230 570 0 1 {name=l69 lab=dda_g2}
C {lab_pin.sym} 1230 630 0 1 {name=l70 lab=yn2}
T {0.5 pF C_G, alpha about 0.31} 1170 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1590 600 0 0 {name=M16 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1610 570 0 1 {name=l71 lab=yn2}
C {lab_pin.sym} 1610 630 0 1 {name=l72 lab=dda_g2}
C {lab_pin.sym} 1570 600 0 0 {name=l73 lab=dda_vpr}
C {lab_pin.sym} 1610 600 0 1 {name=l74 lab=ref}
T {long narrow, about 2 GOhm at tt, 0.8 GOhm at fast_hot} 1530 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1950 600 0 0 {name=C6 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1950 570 0 1 {name=l75 lab=dda_g2}
C {lab_pin.sym} 1950 630 0 1 {name=l76 lab=fb}
T {0.5 pF C_G, alpha about 0.31} 1890 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2310 600 0 0 {name=M17 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2330 570 0 1 {name=l77 lab=fb}
C {lab_pin.sym} 2330 630 0 1 {name=l78 lab=dda_g2}
C {lab_pin.sym} 2290 600 0 0 {name=l79 lab=dda_vpr}
C {lab_pin.sym} 2330 600 0 1 {name=l80 lab=ref}
T {long narrow, about 2 GOhm at tt, 0.8 GOhm at fast_hot} 2250 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2670 600 0 0 {name=M18 l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2690 570 0 1 {name=l81 lab=ref}
C {lab_pin.sym} 2690 630 0 1 {name=l82 lab=dda_vpr}
C {lab_pin.sym} 2650 600 0 0 {name=l83 lab=dda_vpr}
C {lab_pin.sym} 2690 600 0 1 {name=l84 lab=ref}
T {wide replica, sets VSG of the pseudo-resistors} 2610 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 900 0 0 {name=M19 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 870 0 1 {name=l85 lab=dda_vpr}
C {lab_pin.sym} 170 930 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 130 900 0 0 {name=l87 lab=ib}
C {lab_pin.sym} 170 900 0 1 {name=l88 lab=vss}
T {long narrow, about 15 nA replica current} 90 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 510 900 0 0 {name=C7 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 510 870 0 1 {name=l89 lab=dda_g7}
C {lab_pin.sym} 510 930 0 1 {name=l90 lab=dda_x}
T {0.3 pF, about 7 x the M7 gate} 450 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 900 0 0 {name=M20 l=160u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 890 870 0 1 {name=l91 lab=dda_g7}
C {lab_pin.sym} 890 930 0 1 {name=l92 lab=dda_d2}
C {lab_pin.sym} 850 900 0 0 {name=l93 lab=dda_vnr}
C {lab_pin.sym} 890 900 0 1 {name=l94 lab=vss}
T {very long, 0.28 GOhm at fast_hot} 810 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 900 0 0 {name=M21 l=0.5u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1250 870 0 1 {name=l95 lab=dda_vnr}
C {lab_pin.sym} 1250 930 0 1 {name=l96 lab=dda_d2}
C {lab_pin.sym} 1210 900 0 0 {name=l97 lab=dda_vnr}
C {lab_pin.sym} 1250 900 0 1 {name=l98 lab=vss}
T {wide replica, sets VGS of M20} 1170 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 900 0 0 {name=M22 l=1u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1610 870 0 1 {name=l99 lab=dda_d2}
C {lab_pin.sym} 1610 930 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 1570 900 0 0 {name=l101 lab=dda_d2}
C {lab_pin.sym} 1610 900 0 1 {name=l102 lab=vss}
T {class-AB reference diode, same L as M7} 1530 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 900 0 0 {name=M23 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 870 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1970 930 0 1 {name=l104 lab=dda_vnr}
C {lab_pin.sym} 1930 900 0 0 {name=l105 lab=dda_pb}
C {lab_pin.sym} 1970 900 0 1 {name=l106 lab=vdd}
T {narrow PMOS, 0.08 ib for M21 and M22} 1890 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2310 900 0 0 {name=C8 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 2310 870 0 1 {name=l107 lab=dda_x}
C {lab_pin.sym} 2310 930 0 1 {name=l108 lab=dda_cz}
T {Cc 0.13 pF, loop UGF about 10 MHz at ib 1 uA} 2250 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2670 900 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2670 870 0 1 {name=l109 lab=dda_cz}
C {lab_pin.sym} 2670 930 0 1 {name=l110 lab=w}
T {51 kOhm, puts the Cc zero in the left half plane} 2610 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1200 0 0 {name=M24 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1170 0 1 {name=l111 lab=dda_g1}
C {lab_pin.sym} 170 1230 0 1 {name=l112 lab=ref}
C {lab_pin.sym} 130 1200 0 0 {name=l113 lab=dda_rst_g}
C {lab_pin.sym} 170 1200 0 1 {name=l114 lab=vss}
T {small; opens late on dda_rst_g, after the DDA follows ref} 90 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 510 1200 0 0 {name=M25 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 1170 0 1 {name=l115 lab=ref}
C {lab_pin.sym} 530 1230 0 1 {name=l116 lab=dda_g1}
C {lab_pin.sym} 490 1200 0 0 {name=l117 lab=rst_b}
C {lab_pin.sym} 530 1200 0 1 {name=l118 lab=vdd}
T {small, little charge injection at release} 450 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 1200 0 0 {name=M26 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 890 1170 0 1 {name=l119 lab=dda_g2}
C {lab_pin.sym} 890 1230 0 1 {name=l120 lab=fb}
C {lab_pin.sym} 850 1200 0 0 {name=l121 lab=dda_rst_g}
C {lab_pin.sym} 890 1200 0 1 {name=l122 lab=vss}
T {small; opens late on dda_rst_g, after the DDA follows ref} 810 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 1200 0 0 {name=M27 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1250 1170 0 1 {name=l123 lab=fb}
C {lab_pin.sym} 1250 1230 0 1 {name=l124 lab=dda_g2}
C {lab_pin.sym} 1210 1200 0 0 {name=l125 lab=rst_b}
C {lab_pin.sym} 1250 1200 0 1 {name=l126 lab=vdd}
T {small, little charge injection at release} 1170 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 1200 0 0 {name=M28 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1610 1170 0 1 {name=l127 lab=dda_g7}
C {lab_pin.sym} 1610 1230 0 1 {name=l128 lab=dda_d2}
C {lab_pin.sym} 1570 1200 0 0 {name=l129 lab=dda_rst_d}
C {lab_pin.sym} 1610 1200 0 1 {name=l130 lab=vss}
T {small, little charge injection at release} 1530 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 1200 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 1170 0 1 {name=l131 lab=rst_b}
C {lab_pin.sym} 1970 1230 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1930 1200 0 0 {name=l133 lab=rst_hold}
C {lab_pin.sym} 1970 1200 0 1 {name=l134 lab=vss}
T {minimum inverter, rst_b = not rst_hold} 1890 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2310 1200 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2330 1170 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2330 1230 0 1 {name=l136 lab=rst_b}
C {lab_pin.sym} 2290 1200 0 0 {name=l137 lab=rst_hold}
C {lab_pin.sym} 2330 1200 0 1 {name=l138 lab=vdd}
T {minimum inverter, rst_b = not rst_hold} 2250 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2670 1200 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2690 1170 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2690 1230 0 1 {name=l140 lab=dda_rst_d}
C {lab_pin.sym} 2650 1200 0 0 {name=l141 lab=rst_b}
C {lab_pin.sym} 2690 1200 0 1 {name=l142 lab=vdd}
T {sets dda_rst_d at once when reset asserts} 2610 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1500 0 0 {name=M32 l=120u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1470 0 1 {name=l143 lab=dda_rst_d}
C {lab_pin.sym} 170 1530 0 1 {name=l144 lab=dda_rst_s}
C {lab_pin.sym} 130 1500 0 0 {name=l145 lab=rst_b}
C {lab_pin.sym} 170 1500 0 1 {name=l146 lab=vss}
T {weak pull-down with M47, frees o then M28 about 5 and 9 us after rst_hold falls} 90 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 510 1500 0 0 {name=C9 model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 510 1470 0 1 {name=l147 lab=dda_rst_d}
C {lab_pin.sym} 510 1530 0 1 {name=l148 lab=vss}
T {1.2 pF delay cap, outlasts the spread of the four cells} 450 1560 0 0 0.2 0.2 {}
C {devices/capa.sym} 150 1900 0 0 {name=C10 value=5f m=1}
C {lab_pin.sym} 150 1870 0 1 {name=l149 lab=dda_g1}
C {lab_pin.sym} 150 1930 0 1 {name=l150 lab=vss}
T {wire load estimate} 90 1960 0 0 0.2 0.2 {}
C {devices/capa.sym} 510 1900 0 0 {name=C11 value=5f m=1}
C {lab_pin.sym} 510 1870 0 1 {name=l151 lab=dda_g2}
C {lab_pin.sym} 510 1930 0 1 {name=l152 lab=vss}
T {wire load estimate} 450 1960 0 0 0.2 0.2 {}
C {devices/capa.sym} 870 1900 0 0 {name=C12 value=5f m=1}
C {lab_pin.sym} 870 1870 0 1 {name=l153 lab=dda_x}
C {lab_pin.sym} 870 1930 0 1 {name=l154 lab=vss}
T {wire load estimate} 810 1960 0 0 0.2 0.2 {}
C {devices/capa.sym} 1230 1900 0 0 {name=C13 value=10f m=1}
C {lab_pin.sym} 1230 1870 0 1 {name=l155 lab=w}
C {lab_pin.sym} 1230 1930 0 1 {name=l156 lab=vss}
T {wire load estimate} 1170 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -1600 0 0 {name=M60 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -1630 0 1 {name=l500 lab=vdd}
C {lab_pin.sym} 4180 -1600 0 0 {name=l501 lab=ta_dw}
C {lab_pin.sym} 4220 -1570 0 1 {name=l502 lab=ta_pw1}
C {lab_pin.sym} 4220 -1600 0 1 {name=l503 lab=vdd}
T {w mirror diode, L 2u for matching} 4140 -1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -1200 0 0 {name=M61 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -1230 0 1 {name=l504 lab=ta_pw1}
C {lab_pin.sym} 4180 -1200 0 0 {name=l505 lab=ta_dw}
C {lab_pin.sym} 4220 -1170 0 1 {name=l506 lab=ta_dw}
C {lab_pin.sym} 4220 -1200 0 1 {name=l507 lab=vdd}
T {self-cascode top, 8x the squares of M60} 4140 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -1600 0 0 {name=M62 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -1630 0 1 {name=l508 lab=vdd}
C {lab_pin.sym} 4580 -1600 0 0 {name=l509 lab=ta_dw}
C {lab_pin.sym} 4620 -1570 0 1 {name=l510 lab=ta_pw2}
C {lab_pin.sym} 4620 -1600 0 1 {name=l511 lab=vdd}
T {w copy to o, as M60} 4540 -1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -1200 0 0 {name=M63 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -1230 0 1 {name=l512 lab=ta_pw2}
C {lab_pin.sym} 4580 -1200 0 0 {name=l513 lab=ta_dw}
C {lab_pin.sym} 4620 -1170 0 1 {name=l514 lab=o}
C {lab_pin.sym} 4620 -1200 0 1 {name=l515 lab=vdd}
T {self-cascode top, long for Ro} 4540 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -1600 0 0 {name=M64 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -1630 0 1 {name=l516 lab=vdd}
C {lab_pin.sym} 4980 -1600 0 0 {name=l517 lab=ta_dr}
C {lab_pin.sym} 5020 -1570 0 1 {name=l518 lab=ta_pr1}
C {lab_pin.sym} 5020 -1600 0 1 {name=l519 lab=vdd}
T {ref mirror diode, as M60} 4940 -1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -1200 0 0 {name=M65 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -1230 0 1 {name=l520 lab=ta_pr1}
C {lab_pin.sym} 4980 -1200 0 0 {name=l521 lab=ta_dr}
C {lab_pin.sym} 5020 -1170 0 1 {name=l522 lab=ta_dr}
C {lab_pin.sym} 5020 -1200 0 1 {name=l523 lab=vdd}
T {self-cascode top, as M61} 4940 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -1600 0 0 {name=M66 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -1630 0 1 {name=l524 lab=vdd}
C {lab_pin.sym} 5380 -1600 0 0 {name=l525 lab=ta_dr}
C {lab_pin.sym} 5420 -1570 0 1 {name=l526 lab=ta_pr2}
C {lab_pin.sym} 5420 -1600 0 1 {name=l527 lab=vdd}
T {ref copy, as M60} 5340 -1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -1200 0 0 {name=M67 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -1230 0 1 {name=l528 lab=ta_pr2}
C {lab_pin.sym} 5380 -1200 0 0 {name=l529 lab=ta_dr}
C {lab_pin.sym} 5420 -1170 0 1 {name=l530 lab=ta_nd}
C {lab_pin.sym} 5420 -1200 0 1 {name=l531 lab=vdd}
T {self-cascode top, as M61} 5340 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -700 0 0 {name=M54 l=1u w=4u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -730 0 1 {name=l532 lab=ta_dw}
C {lab_pin.sym} 4180 -700 0 0 {name=l533 lab=w}
C {lab_pin.sym} 4220 -670 0 1 {name=l534 lab=ta_sa}
C {lab_pin.sym} 4220 -700 0 1 {name=l535 lab=vss}
T {15 units, offset ln15 in triplet} 4140 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -700 0 0 {name=M55 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -730 0 1 {name=l536 lab=ta_dr}
C {lab_pin.sym} 4580 -700 0 0 {name=l537 lab=ref}
C {lab_pin.sym} 4620 -670 0 1 {name=l538 lab=ta_sa}
C {lab_pin.sym} 4620 -700 0 1 {name=l539 lab=vss}
T {1 unit, small side of outer pair} 4540 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -700 0 0 {name=M56 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -730 0 1 {name=l540 lab=ta_dw}
C {lab_pin.sym} 4980 -700 0 0 {name=l541 lab=w}
C {lab_pin.sym} 5020 -670 0 1 {name=l542 lab=ta_sb}
C {lab_pin.sym} 5020 -700 0 1 {name=l543 lab=vss}
T {1 unit, small side of outer pair} 4940 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -700 0 0 {name=M57 l=1u w=4u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -730 0 1 {name=l544 lab=ta_dr}
C {lab_pin.sym} 5380 -700 0 0 {name=l545 lab=ref}
C {lab_pin.sym} 5420 -670 0 1 {name=l546 lab=ta_sb}
C {lab_pin.sym} 5420 -700 0 1 {name=l547 lab=vss}
T {15 units, mirror of M54} 5340 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 -700 0 0 {name=M58 l=1u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 -730 0 1 {name=l548 lab=ta_dw}
C {lab_pin.sym} 5780 -700 0 0 {name=l549 lab=w}
C {lab_pin.sym} 5820 -670 0 1 {name=l550 lab=ta_sc}
C {lab_pin.sym} 5820 -700 0 1 {name=l551 lab=vss}
T {6 units, centre pair, same density} 5740 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -700 0 0 {name=M59 l=1u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 -730 0 1 {name=l552 lab=ta_dr}
C {lab_pin.sym} 6180 -700 0 0 {name=l553 lab=ref}
C {lab_pin.sym} 6220 -670 0 1 {name=l554 lab=ta_sc}
C {lab_pin.sym} 6220 -700 0 1 {name=l555 lab=vss}
T {6 units, centre pair} 6140 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -200 0 0 {name=M73 l=2u w=4u ng=1 m=37 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -230 0 1 {name=l556 lab=iset}
C {lab_pin.sym} 4180 -200 0 0 {name=l557 lab=iset}
C {lab_pin.sym} 4220 -170 0 1 {name=l558 lab=ta_id}
C {lab_pin.sym} 4220 -200 0 1 {name=l559 lab=vss}
T {iset diode top, 37 tail units} 4140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 200 0 0 {name=M50 l=8u w=1u ng=1 m=37 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 170 0 1 {name=l560 lab=ta_id}
C {lab_pin.sym} 4180 200 0 0 {name=l561 lab=iset}
C {lab_pin.sym} 4220 230 0 1 {name=l562 lab=ta_rs}
C {lab_pin.sym} 4220 200 0 1 {name=l563 lab=vss}
T {iset diode, the tails' own units, 1:1} 4140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -200 0 0 {name=M74 l=2u w=4u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -230 0 1 {name=l564 lab=ta_sa}
C {lab_pin.sym} 4580 -200 0 0 {name=l565 lab=iset}
C {lab_pin.sym} 4620 -170 0 1 {name=l566 lab=ta_ta}
C {lab_pin.sym} 4620 -200 0 1 {name=l567 lab=vss}
T {tail top, 14 units} 4540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 200 0 0 {name=M51 l=8u w=1u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 170 0 1 {name=l568 lab=ta_ta}
C {lab_pin.sym} 4580 200 0 0 {name=l569 lab=iset}
C {lab_pin.sym} 4620 230 0 1 {name=l570 lab=vss}
C {lab_pin.sym} 4620 200 0 1 {name=l571 lab=vss}
T {outer tail, 14/37 of iset} 4540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -200 0 0 {name=M76 l=2u w=4u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -230 0 1 {name=l572 lab=ta_sb}
C {lab_pin.sym} 4980 -200 0 0 {name=l573 lab=iset}
C {lab_pin.sym} 5020 -170 0 1 {name=l574 lab=ta_tb}
C {lab_pin.sym} 5020 -200 0 1 {name=l575 lab=vss}
T {tail top, 14 units} 4940 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 200 0 0 {name=M53 l=8u w=1u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 170 0 1 {name=l576 lab=ta_tb}
C {lab_pin.sym} 4980 200 0 0 {name=l577 lab=iset}
C {lab_pin.sym} 5020 230 0 1 {name=l578 lab=vss}
C {lab_pin.sym} 5020 200 0 1 {name=l579 lab=vss}
T {outer tail, 14/37 of iset} 4940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -200 0 0 {name=M75 l=2u w=4u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -230 0 1 {name=l580 lab=ta_sc}
C {lab_pin.sym} 5380 -200 0 0 {name=l581 lab=iset}
C {lab_pin.sym} 5420 -170 0 1 {name=l582 lab=ta_tc}
C {lab_pin.sym} 5420 -200 0 1 {name=l583 lab=vss}
T {tail top, 9 units} 5340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 200 0 0 {name=M52 l=8u w=1u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 170 0 1 {name=l584 lab=ta_tc}
C {lab_pin.sym} 5380 200 0 0 {name=l585 lab=iset}
C {lab_pin.sym} 5420 230 0 1 {name=l586 lab=vss}
C {lab_pin.sym} 5420 200 0 1 {name=l587 lab=vss}
T {centre tail, weight 9/14} 5340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 -200 0 0 {name=M69 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 -230 0 1 {name=l588 lab=ta_nd}
C {lab_pin.sym} 5780 -200 0 0 {name=l589 lab=ta_nd}
C {lab_pin.sym} 5820 -170 0 1 {name=l590 lab=ta_nd1}
C {lab_pin.sym} 5820 -200 0 1 {name=l591 lab=vss}
T {top with 64x the squares, M68 saturated} 5740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 200 0 0 {name=M68 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 170 0 1 {name=l592 lab=ta_nd1}
C {lab_pin.sym} 5780 200 0 0 {name=l593 lab=ta_nd}
C {lab_pin.sym} 5820 230 0 1 {name=l594 lab=vss}
C {lab_pin.sym} 5820 200 0 1 {name=l595 lab=vss}
T {nmos mirror diode, long and narrow} 5740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -200 0 0 {name=M71 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 -230 0 1 {name=l596 lab=o}
C {lab_pin.sym} 6180 -200 0 0 {name=l597 lab=ta_nd}
C {lab_pin.sym} 6220 -170 0 1 {name=l598 lab=ta_no1}
C {lab_pin.sym} 6220 -200 0 1 {name=l599 lab=vss}
T {self-cascode top, long for Ro} 6140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 200 0 0 {name=M70 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 170 0 1 {name=l600 lab=ta_no1}
C {lab_pin.sym} 6180 200 0 0 {name=l601 lab=ta_nd}
C {lab_pin.sym} 6220 230 0 1 {name=l602 lab=vss}
C {lab_pin.sym} 6220 200 0 1 {name=l603 lab=vss}
T {copy to o, as M68} 6140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 -700 0 0 {name=M72 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 -730 0 1 {name=l604 lab=o}
C {lab_pin.sym} 6580 -700 0 0 {name=l605 lab=dda_rst_d}
C {lab_pin.sym} 6620 -670 0 1 {name=l606 lab=ref}
C {lab_pin.sym} 6620 -700 0 1 {name=l607 lab=vss}
T {reset, off at vgs = -vcm, small charge; held on dda_rst_d until every cell has captured its gates} 6540 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6600 200 0 0 {name=R30 w=1u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6600 170 0 1 {name=l608 lab=ta_rs}
C {lab_pin.sym} 6600 230 0 1 {name=l609 lab=vss}
T {1.5 squares, lifts tails with iset, cancels gm droop} 6540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6600 -1400 0 0 {name=C30 model=cap_cmim w=13.5u l=13.5u m=1 spiceprefix=X}
C {lab_pin.sym} 6600 -1430 0 1 {name=l610 lab=w}
C {lab_pin.sym} 6600 -1370 0 1 {name=l611 lab=o}
T {290 fF phase lead, gm x mirror lag} 6540 -1350 0 0 0.2 0.2 {}
T {Triplet of offset pairs: flat gm to 86 mV at 250 kHz, gm tracks iset} 4100 -900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 3600 0 0 {name=M45 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 3570 0 1 {name=l612 lab=rst_hold}
C {lab_pin.sym} 130 3600 0 0 {name=l613 lab=ib}
C {lab_pin.sym} 170 3630 0 1 {name=l614 lab=rst}
C {lab_pin.sym} 170 3600 0 1 {name=l615 lab=vss}
T {half of M9: ib present pulls rst_hold to rst; source on rst holds it high during reset} 90 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 510 3600 0 0 {name=M46 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 3570 0 1 {name=l616 lab=vdd}
C {lab_pin.sym} 490 3600 0 0 {name=l617 lab=vss}
C {lab_pin.sym} 530 3630 0 1 {name=l618 lab=rst_hold}
C {lab_pin.sym} 530 3600 0 1 {name=l619 lab=vdd}
T {about 40 nA pull-up, long L; rst_hold stays high until ib passes about 0.1 uA} 450 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 3600 0 0 {name=M47 l=120u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 890 3570 0 1 {name=l620 lab=dda_rst_s}
C {lab_pin.sym} 850 3600 0 0 {name=l621 lab=rst_b}
C {lab_pin.sym} 890 3630 0 1 {name=l622 lab=vss}
C {lab_pin.sym} 890 3600 0 1 {name=l623 lab=vss}
T {stacked under M32, halves its current} 810 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 3600 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1250 3570 0 1 {name=l624 lab=vdd}
C {lab_pin.sym} 1210 3600 0 0 {name=l625 lab=rst_b}
C {lab_pin.sym} 1250 3630 0 1 {name=l626 lab=dda_rst_g}
C {lab_pin.sym} 1250 3600 0 1 {name=l627 lab=vdd}
T {sets dda_rst_g at once, as M31} 1170 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 3600 0 0 {name=M49 l=240u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1610 3570 0 1 {name=l628 lab=dda_rst_g}
C {lab_pin.sym} 1570 3600 0 0 {name=l629 lab=rst_b}
C {lab_pin.sym} 1610 3630 0 1 {name=l630 lab=vss}
C {lab_pin.sym} 1610 3600 0 1 {name=l631 lab=vss}
T {weak pull-down, frees the gates about 3 us after rst_hold falls} 1530 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1950 3600 0 0 {name=C26 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1950 3570 0 1 {name=l632 lab=dda_rst_g}
C {lab_pin.sym} 1950 3630 0 1 {name=l633 lab=vss}
T {0.4 pF delay cap} 1890 3660 0 0 0.2 0.2 {}
T {Reset is held inside the cell until its own ib is present, then gates, o and the class-AB gate are freed in turn} 90 3500 0 0 0.25 0.25 {}
