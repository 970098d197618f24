v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=c0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=c1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=c2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=iref}
C {opin.sym} -400 160 0 0 {name=p5 lab=iout}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {reference diode} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MREF l=10u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {8 sub-units, one iref unit} -60 45 0 0 0.2 0.2 {}
C {capa.sym} 440 0 0 0 {name=CW1 value=5f m=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=vss}
T {wire load estimate} 380 45 0 0 0.2 0.2 {}
T {switch drivers} -60 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MI0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l7 lab=c0b}
C {lab_pin.sym} -20 340 0 0 {name=l8 lab=c0}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l10 lab=vss}
T {min L, lowest off current} -60 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 340 0 0 {name=MI0P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 370 0 1 {name=l11 lab=c0b}
C {lab_pin.sym} 420 340 0 0 {name=l12 lab=c0}
C {lab_pin.sym} 460 310 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 460 340 0 1 {name=l14 lab=vdd}
T {L 0.5u, low off current} 380 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 340 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 310 0 1 {name=l15 lab=c1b}
C {lab_pin.sym} 860 340 0 0 {name=l16 lab=c1}
C {lab_pin.sym} 900 370 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 900 340 0 1 {name=l18 lab=vss}
T {min L, lowest off current} 820 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 340 0 0 {name=MI1P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 370 0 1 {name=l19 lab=c1b}
C {lab_pin.sym} 1300 340 0 0 {name=l20 lab=c1}
C {lab_pin.sym} 1340 310 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1340 340 0 1 {name=l22 lab=vdd}
T {L 0.5u, low off current} 1260 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 340 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 310 0 1 {name=l23 lab=c2b}
C {lab_pin.sym} 1740 340 0 0 {name=l24 lab=c2}
C {lab_pin.sym} 1780 370 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1780 340 0 1 {name=l26 lab=vss}
T {min L, lowest off current} 1700 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 340 0 0 {name=MI2P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l27 lab=c2b}
C {lab_pin.sym} 2180 340 0 0 {name=l28 lab=c2}
C {lab_pin.sym} 2220 310 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2220 340 0 1 {name=l30 lab=vdd}
T {L 0.5u, low off current} 2140 385 0 0 0.2 0.2 {}
T {binary sources} -60 590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=MU0 l=10u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l31 lab=n0}
C {lab_pin.sym} -20 680 0 0 {name=l32 lab=iref}
C {lab_pin.sym} 20 650 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 680 0 1 {name=l34 lab=vdd}
T {1x iref, matches the diode} -60 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 680 0 0 {name=MU1 l=10u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 710 0 1 {name=l35 lab=n1}
C {lab_pin.sym} 420 680 0 0 {name=l36 lab=iref}
C {lab_pin.sym} 460 650 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 460 680 0 1 {name=l38 lab=vdd}
T {2x iref} 380 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 680 0 0 {name=MU2 l=10u w=2u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 710 0 1 {name=l39 lab=n2}
C {lab_pin.sym} 860 680 0 0 {name=l40 lab=iref}
C {lab_pin.sym} 900 650 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 900 680 0 1 {name=l42 lab=vdd}
T {4x iref} 820 725 0 0 0.2 0.2 {}
T {series switches, static code so no dump path} -60 930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=MS0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l43 lab=iout}
C {lab_pin.sym} -20 1020 0 0 {name=l44 lab=c0b}
C {lab_pin.sym} 20 990 0 1 {name=l45 lab=n0}
C {lab_pin.sym} 20 1020 0 1 {name=l46 lab=vdd}
T {L 0.5u, nA off current at code 0} -60 1065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1020 0 0 {name=MS1 l=0.5u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1050 0 1 {name=l47 lab=iout}
C {lab_pin.sym} 420 1020 0 0 {name=l48 lab=c1b}
C {lab_pin.sym} 460 990 0 1 {name=l49 lab=n1}
C {lab_pin.sym} 460 1020 0 1 {name=l50 lab=vdd}
T {m scales with weight} 380 1065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1020 0 0 {name=MS2 l=0.5u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1050 0 1 {name=l51 lab=iout}
C {lab_pin.sym} 860 1020 0 0 {name=l52 lab=c2b}
C {lab_pin.sym} 900 990 0 1 {name=l53 lab=n2}
C {lab_pin.sym} 900 1020 0 1 {name=l54 lab=vdd}
T {m scales with weight} 820 1065 0 0 0.2 0.2 {}
C {capa.sym} 1320 1020 0 0 {name=CW2 value=5f m=1}
C {lab_pin.sym} 1320 990 0 1 {name=l55 lab=iout}
C {lab_pin.sym} 1320 1050 0 1 {name=l56 lab=vss}
T {wire load estimate} 1260 1065 0 0 0.2 0.2 {}
