v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=d1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=d2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=d3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=d4}
C {ipin.sym} -400 200 0 0 {name=p6 lab=d5}
C {ipin.sym} -400 240 0 0 {name=p7 lab=rnd}
C {ipin.sym} -400 280 0 0 {name=p8 lab=iref}
C {opin.sym} -400 320 0 0 {name=p9 lab=iset1}
C {opin.sym} -400 360 0 0 {name=p10 lab=iset2}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
T {reference diode} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MREF l=10u w=2u ng=1 m=30 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {30 units, takes idac 0.75 uA} -60 45 0 0 0.2 0.2 {}
C {capa.sym} 440 0 0 0 {name=CW1 value=20f m=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=vss}
T {wire load estimate} 380 45 0 0 0.2 0.2 {}
T {switch drivers} -60 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MId0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l7 lab=d0b}
C {lab_pin.sym} -20 340 0 0 {name=l8 lab=d0}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l10 lab=vss}
T {min L, lowest off current} -60 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 340 0 0 {name=MIPd0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 370 0 1 {name=l11 lab=d0b}
C {lab_pin.sym} 420 340 0 0 {name=l12 lab=d0}
C {lab_pin.sym} 460 310 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 460 340 0 1 {name=l14 lab=vdd}
T {L 0.5u, low off current} 380 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 340 0 0 {name=MJd0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 310 0 1 {name=l15 lab=d0p}
C {lab_pin.sym} 860 340 0 0 {name=l16 lab=d0b}
C {lab_pin.sym} 900 370 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 900 340 0 1 {name=l18 lab=vss}
T {min L, lowest off current} 820 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 340 0 0 {name=MJPd0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 370 0 1 {name=l19 lab=d0p}
C {lab_pin.sym} 1300 340 0 0 {name=l20 lab=d0b}
C {lab_pin.sym} 1340 310 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1340 340 0 1 {name=l22 lab=vdd}
T {L 0.5u, low off current} 1260 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 340 0 0 {name=MId1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 310 0 1 {name=l23 lab=d1b}
C {lab_pin.sym} 1740 340 0 0 {name=l24 lab=d1}
C {lab_pin.sym} 1780 370 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1780 340 0 1 {name=l26 lab=vss}
T {min L, lowest off current} 1700 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 340 0 0 {name=MIPd1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l27 lab=d1b}
C {lab_pin.sym} 2180 340 0 0 {name=l28 lab=d1}
C {lab_pin.sym} 2220 310 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2220 340 0 1 {name=l30 lab=vdd}
T {L 0.5u, low off current} 2140 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MJd1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l31 lab=d1p}
C {lab_pin.sym} -20 620 0 0 {name=l32 lab=d1b}
C {lab_pin.sym} 20 650 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 620 0 1 {name=l34 lab=vss}
T {min L, lowest off current} -60 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 620 0 0 {name=MJPd1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 650 0 1 {name=l35 lab=d1p}
C {lab_pin.sym} 420 620 0 0 {name=l36 lab=d1b}
C {lab_pin.sym} 460 590 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 460 620 0 1 {name=l38 lab=vdd}
T {L 0.5u, low off current} 380 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 620 0 0 {name=MId2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 590 0 1 {name=l39 lab=d2b}
C {lab_pin.sym} 860 620 0 0 {name=l40 lab=d2}
C {lab_pin.sym} 900 650 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 900 620 0 1 {name=l42 lab=vss}
T {min L, lowest off current} 820 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 620 0 0 {name=MIPd2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 650 0 1 {name=l43 lab=d2b}
C {lab_pin.sym} 1300 620 0 0 {name=l44 lab=d2}
C {lab_pin.sym} 1340 590 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1340 620 0 1 {name=l46 lab=vdd}
T {L 0.5u, low off current} 1260 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 620 0 0 {name=MJd2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 590 0 1 {name=l47 lab=d2p}
C {lab_pin.sym} 1740 620 0 0 {name=l48 lab=d2b}
C {lab_pin.sym} 1780 650 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1780 620 0 1 {name=l50 lab=vss}
T {min L, lowest off current} 1700 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 620 0 0 {name=MJPd2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 650 0 1 {name=l51 lab=d2p}
C {lab_pin.sym} 2180 620 0 0 {name=l52 lab=d2b}
C {lab_pin.sym} 2220 590 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2220 620 0 1 {name=l54 lab=vdd}
T {L 0.5u, low off current} 2140 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MId3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l55 lab=d3b}
C {lab_pin.sym} -20 900 0 0 {name=l56 lab=d3}
C {lab_pin.sym} 20 930 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l58 lab=vss}
T {min L, lowest off current} -60 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 900 0 0 {name=MIPd3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 930 0 1 {name=l59 lab=d3b}
C {lab_pin.sym} 420 900 0 0 {name=l60 lab=d3}
C {lab_pin.sym} 460 870 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 460 900 0 1 {name=l62 lab=vdd}
T {L 0.5u, low off current} 380 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 900 0 0 {name=MJd3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 870 0 1 {name=l63 lab=d3p}
C {lab_pin.sym} 860 900 0 0 {name=l64 lab=d3b}
C {lab_pin.sym} 900 930 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 900 900 0 1 {name=l66 lab=vss}
T {min L, lowest off current} 820 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 900 0 0 {name=MJPd3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 930 0 1 {name=l67 lab=d3p}
C {lab_pin.sym} 1300 900 0 0 {name=l68 lab=d3b}
C {lab_pin.sym} 1340 870 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1340 900 0 1 {name=l70 lab=vdd}
T {L 0.5u, low off current} 1260 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 900 0 0 {name=MId4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 870 0 1 {name=l71 lab=d4b}
C {lab_pin.sym} 1740 900 0 0 {name=l72 lab=d4}
C {lab_pin.sym} 1780 930 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1780 900 0 1 {name=l74 lab=vss}
T {min L, lowest off current} 1700 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=MIPd4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 930 0 1 {name=l75 lab=d4b}
C {lab_pin.sym} 2180 900 0 0 {name=l76 lab=d4}
C {lab_pin.sym} 2220 870 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2220 900 0 1 {name=l78 lab=vdd}
T {L 0.5u, low off current} 2140 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=MJd4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l79 lab=d4p}
C {lab_pin.sym} -20 1180 0 0 {name=l80 lab=d4b}
C {lab_pin.sym} 20 1210 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 20 1180 0 1 {name=l82 lab=vss}
T {min L, lowest off current} -60 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1180 0 0 {name=MJPd4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1210 0 1 {name=l83 lab=d4p}
C {lab_pin.sym} 420 1180 0 0 {name=l84 lab=d4b}
C {lab_pin.sym} 460 1150 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 460 1180 0 1 {name=l86 lab=vdd}
T {L 0.5u, low off current} 380 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1180 0 0 {name=MId5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1150 0 1 {name=l87 lab=d5b}
C {lab_pin.sym} 860 1180 0 0 {name=l88 lab=d5}
C {lab_pin.sym} 900 1210 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 900 1180 0 1 {name=l90 lab=vss}
T {min L, lowest off current} 820 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1180 0 0 {name=MIPd5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1210 0 1 {name=l91 lab=d5b}
C {lab_pin.sym} 1300 1180 0 0 {name=l92 lab=d5}
C {lab_pin.sym} 1340 1150 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1340 1180 0 1 {name=l94 lab=vdd}
T {L 0.5u, low off current} 1260 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1180 0 0 {name=MJd5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1150 0 1 {name=l95 lab=d5p}
C {lab_pin.sym} 1740 1180 0 0 {name=l96 lab=d5b}
C {lab_pin.sym} 1780 1210 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1780 1180 0 1 {name=l98 lab=vss}
T {min L, lowest off current} 1700 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1180 0 0 {name=MJPd5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1210 0 1 {name=l99 lab=d5p}
C {lab_pin.sym} 2180 1180 0 0 {name=l100 lab=d5b}
C {lab_pin.sym} 2220 1150 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2220 1180 0 1 {name=l102 lab=vdd}
T {L 0.5u, low off current} 2140 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1460 0 0 {name=MIrnd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l103 lab=rndb}
C {lab_pin.sym} -20 1460 0 0 {name=l104 lab=rnd}
C {lab_pin.sym} 20 1490 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 20 1460 0 1 {name=l106 lab=vss}
T {min L, lowest off current} -60 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1460 0 0 {name=MIPrnd l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1490 0 1 {name=l107 lab=rndb}
C {lab_pin.sym} 420 1460 0 0 {name=l108 lab=rnd}
C {lab_pin.sym} 460 1430 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 460 1460 0 1 {name=l110 lab=vdd}
T {L 0.5u, low off current} 380 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1460 0 0 {name=MJrnd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1430 0 1 {name=l111 lab=rndp}
C {lab_pin.sym} 860 1460 0 0 {name=l112 lab=rndb}
C {lab_pin.sym} 900 1490 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 900 1460 0 1 {name=l114 lab=vss}
T {min L, lowest off current} 820 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1460 0 0 {name=MJPrnd l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1490 0 1 {name=l115 lab=rndp}
C {lab_pin.sym} 1300 1460 0 0 {name=l116 lab=rndb}
C {lab_pin.sym} 1340 1430 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1340 1460 0 1 {name=l118 lab=vdd}
T {L 0.5u, low off current} 1260 1505 0 0 0.2 0.2 {}
T {iset1 array, 25 nA unit} -60 1710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MU1F l=10u w=2u ng=1 m=44 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l119 lab=n1f}
C {lab_pin.sym} -20 1800 0 0 {name=l120 lab=iref}
C {lab_pin.sym} 20 1770 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l122 lab=vdd}
T {44 fixed units, WL for DNL} -60 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1800 0 0 {name=MS1F l=1u w=0.3u ng=1 m=44 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1830 0 1 {name=l123 lab=iset1}
C {lab_pin.sym} 420 1800 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 460 1770 0 1 {name=l125 lab=n1f}
C {lab_pin.sym} 460 1800 0 1 {name=l126 lab=vdd}
T {always on, same drop as a switch} 380 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1800 0 0 {name=MU1d0 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1830 0 1 {name=l127 lab=n1d0}
C {lab_pin.sym} 860 1800 0 0 {name=l128 lab=iref}
C {lab_pin.sym} 900 1770 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 900 1800 0 1 {name=l130 lab=vdd}
T {1 unit, one draw per m} 820 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1800 0 0 {name=MS1d0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1830 0 1 {name=l131 lab=iset1}
C {lab_pin.sym} 1300 1800 0 0 {name=l132 lab=d0b}
C {lab_pin.sym} 1340 1770 0 1 {name=l133 lab=n1d0}
C {lab_pin.sym} 1340 1800 0 1 {name=l134 lab=vdd}
T {m scales with weight, equal vds} 1260 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1800 0 0 {name=MD1d0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1830 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1740 1800 0 0 {name=l136 lab=d0p}
C {lab_pin.sym} 1780 1770 0 1 {name=l137 lab=n1d0}
C {lab_pin.sym} 1780 1800 0 1 {name=l138 lab=vdd}
T {dump, matches the output switch} 1700 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1800 0 0 {name=MU1d1 l=10u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1830 0 1 {name=l139 lab=n1d1}
C {lab_pin.sym} 2180 1800 0 0 {name=l140 lab=iref}
C {lab_pin.sym} 2220 1770 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2220 1800 0 1 {name=l142 lab=vdd}
T {2 units, one draw per m} 2140 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MS1d1 l=1u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l143 lab=iset1}
C {lab_pin.sym} -20 2080 0 0 {name=l144 lab=d1b}
C {lab_pin.sym} 20 2050 0 1 {name=l145 lab=n1d1}
C {lab_pin.sym} 20 2080 0 1 {name=l146 lab=vdd}
T {m scales with weight, equal vds} -60 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2080 0 0 {name=MD1d1 l=1u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2110 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 420 2080 0 0 {name=l148 lab=d1p}
C {lab_pin.sym} 460 2050 0 1 {name=l149 lab=n1d1}
C {lab_pin.sym} 460 2080 0 1 {name=l150 lab=vdd}
T {dump, matches the output switch} 380 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2080 0 0 {name=MU1d2 l=10u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2110 0 1 {name=l151 lab=n1d2}
C {lab_pin.sym} 860 2080 0 0 {name=l152 lab=iref}
C {lab_pin.sym} 900 2050 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 900 2080 0 1 {name=l154 lab=vdd}
T {4 units, one draw per m} 820 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2080 0 0 {name=MS1d2 l=1u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 2110 0 1 {name=l155 lab=iset1}
C {lab_pin.sym} 1300 2080 0 0 {name=l156 lab=d2b}
C {lab_pin.sym} 1340 2050 0 1 {name=l157 lab=n1d2}
C {lab_pin.sym} 1340 2080 0 1 {name=l158 lab=vdd}
T {m scales with weight, equal vds} 1260 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2080 0 0 {name=MD1d2 l=1u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2110 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1740 2080 0 0 {name=l160 lab=d2p}
C {lab_pin.sym} 1780 2050 0 1 {name=l161 lab=n1d2}
C {lab_pin.sym} 1780 2080 0 1 {name=l162 lab=vdd}
T {dump, matches the output switch} 1700 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2080 0 0 {name=MU1d3 l=10u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2110 0 1 {name=l163 lab=n1d3}
C {lab_pin.sym} 2180 2080 0 0 {name=l164 lab=iref}
C {lab_pin.sym} 2220 2050 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 2220 2080 0 1 {name=l166 lab=vdd}
T {8 units, one draw per m} 2140 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2360 0 0 {name=MS1d3 l=1u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l167 lab=iset1}
C {lab_pin.sym} -20 2360 0 0 {name=l168 lab=d3b}
C {lab_pin.sym} 20 2330 0 1 {name=l169 lab=n1d3}
C {lab_pin.sym} 20 2360 0 1 {name=l170 lab=vdd}
T {m scales with weight, equal vds} -60 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2360 0 0 {name=MD1d3 l=1u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2390 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 420 2360 0 0 {name=l172 lab=d3p}
C {lab_pin.sym} 460 2330 0 1 {name=l173 lab=n1d3}
C {lab_pin.sym} 460 2360 0 1 {name=l174 lab=vdd}
T {dump, matches the output switch} 380 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2360 0 0 {name=MU1d4 l=10u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2390 0 1 {name=l175 lab=n1d4}
C {lab_pin.sym} 860 2360 0 0 {name=l176 lab=iref}
C {lab_pin.sym} 900 2330 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 900 2360 0 1 {name=l178 lab=vdd}
T {16 units, one draw per m} 820 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2360 0 0 {name=MS1d4 l=1u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 2390 0 1 {name=l179 lab=iset1}
C {lab_pin.sym} 1300 2360 0 0 {name=l180 lab=d4b}
C {lab_pin.sym} 1340 2330 0 1 {name=l181 lab=n1d4}
C {lab_pin.sym} 1340 2360 0 1 {name=l182 lab=vdd}
T {m scales with weight, equal vds} 1260 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2360 0 0 {name=MD1d4 l=1u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2390 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1740 2360 0 0 {name=l184 lab=d4p}
C {lab_pin.sym} 1780 2330 0 1 {name=l185 lab=n1d4}
C {lab_pin.sym} 1780 2360 0 1 {name=l186 lab=vdd}
T {dump, matches the output switch} 1700 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2360 0 0 {name=MU1d5 l=10u w=2u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2390 0 1 {name=l187 lab=n1d5}
C {lab_pin.sym} 2180 2360 0 0 {name=l188 lab=iref}
C {lab_pin.sym} 2220 2330 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 2220 2360 0 1 {name=l190 lab=vdd}
T {32 units, one draw per m} 2140 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2640 0 0 {name=MS1d5 l=1u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l191 lab=iset1}
C {lab_pin.sym} -20 2640 0 0 {name=l192 lab=d5b}
C {lab_pin.sym} 20 2610 0 1 {name=l193 lab=n1d5}
C {lab_pin.sym} 20 2640 0 1 {name=l194 lab=vdd}
T {m scales with weight, equal vds} -60 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2640 0 0 {name=MD1d5 l=1u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2670 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 420 2640 0 0 {name=l196 lab=d5p}
C {lab_pin.sym} 460 2610 0 1 {name=l197 lab=n1d5}
C {lab_pin.sym} 460 2640 0 1 {name=l198 lab=vdd}
T {dump, matches the output switch} 380 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2640 0 0 {name=MU1rnd l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2670 0 1 {name=l199 lab=n1rnd}
C {lab_pin.sym} 860 2640 0 0 {name=l200 lab=iref}
C {lab_pin.sym} 900 2610 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 900 2640 0 1 {name=l202 lab=vdd}
T {half unit} 820 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2640 0 0 {name=MS1rnd l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 2670 0 1 {name=l203 lab=iset1}
C {lab_pin.sym} 1300 2640 0 0 {name=l204 lab=rndb}
C {lab_pin.sym} 1340 2610 0 1 {name=l205 lab=n1rnd}
C {lab_pin.sym} 1340 2640 0 1 {name=l206 lab=vdd}
T {half width, same density} 1260 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2640 0 0 {name=MD1rnd l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2670 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1740 2640 0 0 {name=l208 lab=rndp}
C {lab_pin.sym} 1780 2610 0 1 {name=l209 lab=n1rnd}
C {lab_pin.sym} 1780 2640 0 1 {name=l210 lab=vdd}
T {dump, matches the output switch} 1700 2685 0 0 0.2 0.2 {}
C {capa.sym} 2200 2640 0 0 {name=CW2 value=10f m=1}
C {lab_pin.sym} 2200 2610 0 1 {name=l211 lab=iset1}
C {lab_pin.sym} 2200 2670 0 1 {name=l212 lab=vss}
T {wire load estimate} 2140 2685 0 0 0.2 0.2 {}
T {iset2 array, 100 nA unit} -60 2890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2980 0 0 {name=MU2F l=10u w=2u ng=1 m=176 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3010 0 1 {name=l213 lab=n2f}
C {lab_pin.sym} -20 2980 0 0 {name=l214 lab=iref}
C {lab_pin.sym} 20 2950 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 20 2980 0 1 {name=l216 lab=vdd}
T {44 fixed units, WL for DNL} -60 3025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2980 0 0 {name=MS2F l=1u w=1.2u ng=1 m=44 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 3010 0 1 {name=l217 lab=iset2}
C {lab_pin.sym} 420 2980 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 460 2950 0 1 {name=l219 lab=n2f}
C {lab_pin.sym} 460 2980 0 1 {name=l220 lab=vdd}
T {always on, same drop as a switch} 380 3025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2980 0 0 {name=MU2d0 l=10u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 3010 0 1 {name=l221 lab=n2d0}
C {lab_pin.sym} 860 2980 0 0 {name=l222 lab=iref}
C {lab_pin.sym} 900 2950 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 900 2980 0 1 {name=l224 lab=vdd}
T {1 unit, one draw per m} 820 3025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2980 0 0 {name=MS2d0 l=1u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 3010 0 1 {name=l225 lab=iset2}
C {lab_pin.sym} 1300 2980 0 0 {name=l226 lab=d0b}
C {lab_pin.sym} 1340 2950 0 1 {name=l227 lab=n2d0}
C {lab_pin.sym} 1340 2980 0 1 {name=l228 lab=vdd}
T {m scales with weight, equal vds} 1260 3025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2980 0 0 {name=MD2d0 l=1u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 3010 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 1740 2980 0 0 {name=l230 lab=d0p}
C {lab_pin.sym} 1780 2950 0 1 {name=l231 lab=n2d0}
C {lab_pin.sym} 1780 2980 0 1 {name=l232 lab=vdd}
T {dump, matches the output switch} 1700 3025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2980 0 0 {name=MU2d1 l=10u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3010 0 1 {name=l233 lab=n2d1}
C {lab_pin.sym} 2180 2980 0 0 {name=l234 lab=iref}
C {lab_pin.sym} 2220 2950 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 2220 2980 0 1 {name=l236 lab=vdd}
T {2 units, one draw per m} 2140 3025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3260 0 0 {name=MS2d1 l=1u w=1.2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3290 0 1 {name=l237 lab=iset2}
C {lab_pin.sym} -20 3260 0 0 {name=l238 lab=d1b}
C {lab_pin.sym} 20 3230 0 1 {name=l239 lab=n2d1}
C {lab_pin.sym} 20 3260 0 1 {name=l240 lab=vdd}
T {m scales with weight, equal vds} -60 3305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 3260 0 0 {name=MD2d1 l=1u w=1.2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 3290 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 420 3260 0 0 {name=l242 lab=d1p}
C {lab_pin.sym} 460 3230 0 1 {name=l243 lab=n2d1}
C {lab_pin.sym} 460 3260 0 1 {name=l244 lab=vdd}
T {dump, matches the output switch} 380 3305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3260 0 0 {name=MU2d2 l=10u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 3290 0 1 {name=l245 lab=n2d2}
C {lab_pin.sym} 860 3260 0 0 {name=l246 lab=iref}
C {lab_pin.sym} 900 3230 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 900 3260 0 1 {name=l248 lab=vdd}
T {4 units, one draw per m} 820 3305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 3260 0 0 {name=MS2d2 l=1u w=1.2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 3290 0 1 {name=l249 lab=iset2}
C {lab_pin.sym} 1300 3260 0 0 {name=l250 lab=d2b}
C {lab_pin.sym} 1340 3230 0 1 {name=l251 lab=n2d2}
C {lab_pin.sym} 1340 3260 0 1 {name=l252 lab=vdd}
T {m scales with weight, equal vds} 1260 3305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 3260 0 0 {name=MD2d2 l=1u w=1.2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 3290 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 1740 3260 0 0 {name=l254 lab=d2p}
C {lab_pin.sym} 1780 3230 0 1 {name=l255 lab=n2d2}
C {lab_pin.sym} 1780 3260 0 1 {name=l256 lab=vdd}
T {dump, matches the output switch} 1700 3305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 3260 0 0 {name=MU2d3 l=10u w=2u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3290 0 1 {name=l257 lab=n2d3}
C {lab_pin.sym} 2180 3260 0 0 {name=l258 lab=iref}
C {lab_pin.sym} 2220 3230 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 2220 3260 0 1 {name=l260 lab=vdd}
T {8 units, one draw per m} 2140 3305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3540 0 0 {name=MS2d3 l=1u w=1.2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l261 lab=iset2}
C {lab_pin.sym} -20 3540 0 0 {name=l262 lab=d3b}
C {lab_pin.sym} 20 3510 0 1 {name=l263 lab=n2d3}
C {lab_pin.sym} 20 3540 0 1 {name=l264 lab=vdd}
T {m scales with weight, equal vds} -60 3585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 3540 0 0 {name=MD2d3 l=1u w=1.2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 3570 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 420 3540 0 0 {name=l266 lab=d3p}
C {lab_pin.sym} 460 3510 0 1 {name=l267 lab=n2d3}
C {lab_pin.sym} 460 3540 0 1 {name=l268 lab=vdd}
T {dump, matches the output switch} 380 3585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3540 0 0 {name=MU2d4 l=10u w=2u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 3570 0 1 {name=l269 lab=n2d4}
C {lab_pin.sym} 860 3540 0 0 {name=l270 lab=iref}
C {lab_pin.sym} 900 3510 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 900 3540 0 1 {name=l272 lab=vdd}
T {16 units, one draw per m} 820 3585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 3540 0 0 {name=MS2d4 l=1u w=1.2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 3570 0 1 {name=l273 lab=iset2}
C {lab_pin.sym} 1300 3540 0 0 {name=l274 lab=d4b}
C {lab_pin.sym} 1340 3510 0 1 {name=l275 lab=n2d4}
C {lab_pin.sym} 1340 3540 0 1 {name=l276 lab=vdd}
T {m scales with weight, equal vds} 1260 3585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 3540 0 0 {name=MD2d4 l=1u w=1.2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 3570 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 1740 3540 0 0 {name=l278 lab=d4p}
C {lab_pin.sym} 1780 3510 0 1 {name=l279 lab=n2d4}
C {lab_pin.sym} 1780 3540 0 1 {name=l280 lab=vdd}
T {dump, matches the output switch} 1700 3585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 3540 0 0 {name=MU2d5 l=10u w=2u ng=1 m=128 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3570 0 1 {name=l281 lab=n2d5}
C {lab_pin.sym} 2180 3540 0 0 {name=l282 lab=iref}
C {lab_pin.sym} 2220 3510 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 2220 3540 0 1 {name=l284 lab=vdd}
T {32 units, one draw per m} 2140 3585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3820 0 0 {name=MS2d5 l=1u w=1.2u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3850 0 1 {name=l285 lab=iset2}
C {lab_pin.sym} -20 3820 0 0 {name=l286 lab=d5b}
C {lab_pin.sym} 20 3790 0 1 {name=l287 lab=n2d5}
C {lab_pin.sym} 20 3820 0 1 {name=l288 lab=vdd}
T {m scales with weight, equal vds} -60 3865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 3820 0 0 {name=MD2d5 l=1u w=1.2u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 3850 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 420 3820 0 0 {name=l290 lab=d5p}
C {lab_pin.sym} 460 3790 0 1 {name=l291 lab=n2d5}
C {lab_pin.sym} 460 3820 0 1 {name=l292 lab=vdd}
T {dump, matches the output switch} 380 3865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3820 0 0 {name=MU2rnd l=10u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 3850 0 1 {name=l293 lab=n2rnd}
C {lab_pin.sym} 860 3820 0 0 {name=l294 lab=iref}
C {lab_pin.sym} 900 3790 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 900 3820 0 1 {name=l296 lab=vdd}
T {half unit} 820 3865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 3820 0 0 {name=MS2rnd l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 3850 0 1 {name=l297 lab=iset2}
C {lab_pin.sym} 1300 3820 0 0 {name=l298 lab=rndb}
C {lab_pin.sym} 1340 3790 0 1 {name=l299 lab=n2rnd}
C {lab_pin.sym} 1340 3820 0 1 {name=l300 lab=vdd}
T {half width, same density} 1260 3865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 3820 0 0 {name=MD2rnd l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 3850 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 1740 3820 0 0 {name=l302 lab=rndp}
C {lab_pin.sym} 1780 3790 0 1 {name=l303 lab=n2rnd}
C {lab_pin.sym} 1780 3820 0 1 {name=l304 lab=vdd}
T {dump, matches the output switch} 1700 3865 0 0 0.2 0.2 {}
C {capa.sym} 2200 3820 0 0 {name=CW3 value=10f m=1}
C {lab_pin.sym} 2200 3790 0 1 {name=l305 lab=iset2}
C {lab_pin.sym} 2200 3850 0 1 {name=l306 lab=vss}
T {wire load estimate} 2140 3865 0 0 0.2 0.2 {}
