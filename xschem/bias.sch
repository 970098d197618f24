v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 40 0 0 {name=p2 lab=ib1}
C {opin.sym} -400 80 0 0 {name=p3 lab=ib2}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib3}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib4}
C {opin.sym} -400 200 0 0 {name=p6 lab=idac}
C {opin.sym} -400 240 0 0 {name=p7 lab=ia1}
C {opin.sym} -400 280 0 0 {name=p8 lab=ia2}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
T {nmos reference, self-cascode} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=4u w=20u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=xr}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {20x lower W/L, holds xr near 0.1 V} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MN0L l=10u w=2.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l5 lab=xr}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 460 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 460 0 0 1 {name=l8 lab=vss}
T {8 units of 125 nA, long L} 380 45 0 0 0.2 0.2 {}
C {capa.sym} 880 0 0 0 {name=CW1 value=10f m=1}
C {lab_pin.sym} 880 -30 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 880 30 0 1 {name=l10 lab=vss}
T {wire load estimate} 820 45 0 0 0.2 0.2 {}
T {nmos sinks, same stack as the reference} -60 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MNP l=4u w=20u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l11 lab=pg}
C {lab_pin.sym} -20 340 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=xp}
C {lab_pin.sym} 20 340 0 1 {name=l14 lab=vss}
T {cascode, keeps 5% to 0.15 V} -60 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 340 0 0 {name=MNPL l=10u w=2.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 310 0 1 {name=l15 lab=xp}
C {lab_pin.sym} 420 340 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} 460 370 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 460 340 0 1 {name=l18 lab=vss}
T {2 units, 0.25 uA pmos branch} 380 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 340 0 0 {name=MND l=4u w=20u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 310 0 1 {name=l19 lab=idac}
C {lab_pin.sym} 860 340 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 900 370 0 1 {name=l21 lab=xd}
C {lab_pin.sym} 900 340 0 1 {name=l22 lab=vss}
T {cascode} 820 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 340 0 0 {name=MNDL l=10u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 310 0 1 {name=l23 lab=xd}
C {lab_pin.sym} 1300 340 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} 1340 370 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1340 340 0 1 {name=l26 lab=vss}
T {6 units, idac 0.75 uA} 1260 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 340 0 0 {name=MNA1 l=4u w=18.96u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 310 0 1 {name=l27 lab=ia1}
C {lab_pin.sym} 1740 340 0 0 {name=l28 lab=ibias}
C {lab_pin.sym} 1780 370 0 1 {name=l29 lab=xa1}
C {lab_pin.sym} 1780 340 0 1 {name=l30 lab=vss}
T {cascode, scaled with its lower device} 1700 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 340 0 0 {name=MNA1L l=10u w=2.37u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 310 0 1 {name=l31 lab=xa1}
C {lab_pin.sym} 2180 340 0 0 {name=l32 lab=ibias}
C {lab_pin.sym} 2220 370 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 2220 340 0 1 {name=l34 lab=vss}
T {W trimmed in sim for 0.936 uA} 2140 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MNA2 l=4u w=18.96u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l35 lab=ia2}
C {lab_pin.sym} -20 620 0 0 {name=l36 lab=ibias}
C {lab_pin.sym} 20 650 0 1 {name=l37 lab=xa2}
C {lab_pin.sym} 20 620 0 1 {name=l38 lab=vss}
T {cascode} -60 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 620 0 0 {name=MNA2L l=10u w=2.37u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 590 0 1 {name=l39 lab=xa2}
C {lab_pin.sym} 420 620 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 460 650 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 460 620 0 1 {name=l42 lab=vss}
T {half of ia1, 0.468 uA} 380 665 0 0 0.2 0.2 {}
T {pmos sources} -60 870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MP0 l=10u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l43 lab=pg}
C {lab_pin.sym} -20 960 0 0 {name=l44 lab=pg}
C {lab_pin.sym} 20 930 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l46 lab=vdd}
T {diode, 2 units of 125 nA} -60 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 960 0 0 {name=MP1 l=10u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 990 0 1 {name=l47 lab=ib1}
C {lab_pin.sym} 420 960 0 0 {name=l48 lab=pg}
C {lab_pin.sym} 460 930 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 460 960 0 1 {name=l50 lab=vdd}
T {8 units, 1.0 uA} 380 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 960 0 0 {name=MP2 l=10u w=2u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 990 0 1 {name=l51 lab=ib2}
C {lab_pin.sym} 860 960 0 0 {name=l52 lab=pg}
C {lab_pin.sym} 900 930 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 900 960 0 1 {name=l54 lab=vdd}
T {14 units, 1.75 uA} 820 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 960 0 0 {name=MP3 l=10u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 990 0 1 {name=l55 lab=ib3}
C {lab_pin.sym} 1300 960 0 0 {name=l56 lab=pg}
C {lab_pin.sym} 1340 930 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1340 960 0 1 {name=l58 lab=vdd}
T {4 units, 0.5 uA} 1260 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 960 0 0 {name=MP4 l=10u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 990 0 1 {name=l59 lab=ib4}
C {lab_pin.sym} 1740 960 0 0 {name=l60 lab=pg}
C {lab_pin.sym} 1780 930 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1780 960 0 1 {name=l62 lab=vdd}
T {5 units, 0.625 uA} 1700 1005 0 0 0.2 0.2 {}
C {capa.sym} 2200 960 0 0 {name=CW2 value=10f m=1}
C {lab_pin.sym} 2200 930 0 1 {name=l63 lab=pg}
C {lab_pin.sym} 2200 990 0 1 {name=l64 lab=vss}
T {wire load estimate} 2140 1005 0 0 0.2 0.2 {}
