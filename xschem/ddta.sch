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
C {sg13g2_pr/rppd.sym} 6600 200 0 0 {name=R30 w=1u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6600 170 0 1 {name=l608 lab=ta_rs}
C {lab_pin.sym} 6600 230 0 1 {name=l609 lab=vss}
T {1.5 squares, lifts tails with iset, cancels gm droop} 6540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6600 -1400 0 0 {name=C30 model=cap_cmim w=13.5u l=13.5u m=1 spiceprefix=X}
C {lab_pin.sym} 6600 -1430 0 1 {name=l610 lab=w}
C {lab_pin.sym} 6600 -1370 0 1 {name=l611 lab=o}
T {290 fF phase lead, gm x mirror lag} 6540 -1350 0 0 0.2 0.2 {}
T {Triplet of offset pairs: flat gm to 86 mV at 250 kHz, gm tracks iset} 4100 -900 0 0 0.25 0.25 {}
T {Input pair and folded flipped-voltage follower} 90 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=M1 l=1u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l1 lab=dda_x}
C {lab_pin.sym} 130 0 0 0 {name=l2 lab=dda_g1}
C {lab_pin.sym} 170 30 0 1 {name=l3 lab=dda_s}
C {lab_pin.sym} 170 0 0 1 {name=l4 lab=vss}
T {four 8/1 units, common centroid with M2} 90 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 0 0 0 {name=M2 l=1u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 -30 0 1 {name=l5 lab=dda_a}
C {lab_pin.sym} 490 0 0 0 {name=l6 lab=dda_g2}
C {lab_pin.sym} 530 30 0 1 {name=l7 lab=dda_s}
C {lab_pin.sym} 530 0 0 1 {name=l8 lab=vss}
T {four 8/1 units, as M1} 450 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 0 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 890 30 0 1 {name=l9 lab=dda_s}
C {lab_pin.sym} 850 0 0 0 {name=l10 lab=dda_a}
C {lab_pin.sym} 890 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 890 0 0 1 {name=l12 lab=vdd}
T {FVF feedback, 0.5 ib, short L keeps the local loop fast} 810 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 0 0 0 {name=M4 l=4u w=1u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1250 30 0 1 {name=l13 lab=dda_a}
C {lab_pin.sym} 1210 0 0 0 {name=l14 lab=dda_pb}
C {lab_pin.sym} 1250 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1250 0 0 1 {name=l16 lab=vdd}
T {6 units, 1.5 ib, long L lowers its noise} 1170 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1590 0 0 0 {name=M5 l=4u w=1u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1610 30 0 1 {name=l17 lab=dda_x}
C {lab_pin.sym} 1570 0 0 0 {name=l18 lab=dda_pb}
C {lab_pin.sym} 1610 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1610 0 0 1 {name=l20 lab=vdd}
T {6 units, 1.5 ib, load of M1} 1530 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 0 0 0 {name=M8 l=4u w=4u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 -30 0 1 {name=l21 lab=dda_s}
C {lab_pin.sym} 1930 0 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1970 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1970 0 0 1 {name=l24 lab=vss}
T {7 units, 3.5 ib tail} 1890 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2310 0 0 0 {name=M9 l=4u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2330 -30 0 1 {name=l25 lab=ib}
C {lab_pin.sym} 2290 0 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 2330 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2330 0 0 1 {name=l28 lab=vss}
T {ib diode, 2 units, long L against DIBL} 2250 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2670 0 0 0 {name=M10 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2690 -30 0 1 {name=l29 lab=dda_pb}
C {lab_pin.sym} 2650 0 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 2690 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2690 0 0 1 {name=l32 lab=vss}
T {half unit, 0.25 ib to the PMOS diode} 2610 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 300 0 0 {name=M11 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 330 0 1 {name=l33 lab=dda_pb}
C {lab_pin.sym} 130 300 0 0 {name=l34 lab=dda_pb}
C {lab_pin.sym} 170 270 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 170 300 0 1 {name=l36 lab=vdd}
T {PMOS unit diode, 0.25 ib} 90 360 0 0 0.2 0.2 {}
T {Class-AB output, quiescent current from units of M7} 90 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 800 0 0 {name=M6 l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 830 0 1 {name=l37 lab=w}
C {lab_pin.sym} 130 800 0 0 {name=l38 lab=dda_x}
C {lab_pin.sym} 170 770 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 170 800 0 1 {name=l40 lab=vdd}
T {class-AB PMOS, weak inversion for gm, 4 ib} 90 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 800 0 0 {name=M7 l=1u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 770 0 1 {name=l41 lab=w}
C {lab_pin.sym} 490 800 0 0 {name=l42 lab=dda_g7}
C {lab_pin.sym} 530 830 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 530 800 0 1 {name=l44 lab=vss}
T {7 units of M22, about 4 ib quiescent} 450 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 800 0 0 {name=M22 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 890 770 0 1 {name=l45 lab=dda_d2}
C {lab_pin.sym} 850 800 0 0 {name=l46 lab=dda_d2}
C {lab_pin.sym} 890 830 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 890 800 0 1 {name=l48 lab=vss}
T {one unit of M7, 0.5 ib} 810 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 800 0 0 {name=M23 l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1250 830 0 1 {name=l49 lab=dda_vnr}
C {lab_pin.sym} 1210 800 0 0 {name=l50 lab=dda_pb}
C {lab_pin.sym} 1250 770 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1250 800 0 1 {name=l52 lab=vdd}
T {two units of M11, 0.5 ib into M21 and M22} 1170 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 800 0 0 {name=M21 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1610 770 0 1 {name=l53 lab=dda_vnr}
C {lab_pin.sym} 1570 800 0 0 {name=l54 lab=dda_vnr}
C {lab_pin.sym} 1610 830 0 1 {name=l55 lab=dda_d2}
C {lab_pin.sym} 1610 800 0 1 {name=l56 lab=vss}
T {replica, sets VGS of M20} 1530 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 800 0 0 {name=M20 l=7.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 770 0 1 {name=l57 lab=dda_g7}
C {lab_pin.sym} 1930 800 0 0 {name=l58 lab=dda_vnr}
C {lab_pin.sym} 1970 830 0 1 {name=l59 lab=dda_d2}
C {lab_pin.sym} 1970 800 0 1 {name=l60 lab=vss}
T {about 1/1000 of M21, 0.5 nA, near 100 MOhm} 1890 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2310 800 0 0 {name=C7 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 2310 770 0 1 {name=l61 lab=dda_g7}
C {lab_pin.sym} 2310 830 0 1 {name=l62 lab=dda_x}
T {0.3 pF, about 3 x the M7 gate} 2250 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2670 800 0 0 {name=C8 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 2670 770 0 1 {name=l63 lab=dda_x}
C {lab_pin.sym} 2670 830 0 1 {name=l64 lab=dda_cz}
T {Cc 0.19 pF, margin at slow_cold} 2610 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 1100 0 0 {name=R1 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 1070 0 1 {name=l65 lab=dda_cz}
C {lab_pin.sym} 150 1130 0 1 {name=l66 lab=dda_rz1}
T {first of 8} 90 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 510 1100 0 0 {name=R2 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 510 1070 0 1 {name=l67 lab=dda_rz1}
C {lab_pin.sym} 510 1130 0 1 {name=l68 lab=dda_rz2}
T {second of 8} 450 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 870 1100 0 0 {name=R3 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 870 1070 0 1 {name=l69 lab=dda_rz2}
C {lab_pin.sym} 870 1130 0 1 {name=l70 lab=dda_rz3}
T {third of 8} 810 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1230 1100 0 0 {name=R4 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1230 1070 0 1 {name=l71 lab=dda_rz3}
C {lab_pin.sym} 1230 1130 0 1 {name=l72 lab=dda_rz4}
T {fourth of 8} 1170 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1590 1100 0 0 {name=R5 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1590 1070 0 1 {name=l73 lab=dda_rz4}
C {lab_pin.sym} 1590 1130 0 1 {name=l74 lab=dda_rz5}
T {fifth of 8} 1530 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1950 1100 0 0 {name=R6 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 1070 0 1 {name=l75 lab=dda_rz5}
C {lab_pin.sym} 1950 1130 0 1 {name=l76 lab=dda_rz6}
T {sixth of 8} 1890 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2310 1100 0 0 {name=R7 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2310 1070 0 1 {name=l77 lab=dda_rz6}
C {lab_pin.sym} 2310 1130 0 1 {name=l78 lab=dda_rz7}
T {seventh of 8} 2250 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2670 1100 0 0 {name=R8 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2670 1070 0 1 {name=l79 lab=dda_rz7}
C {lab_pin.sym} 2670 1130 0 1 {name=l80 lab=w}
T {eighth of 8} 2610 1160 0 0 0.2 0.2 {}
T {Divider capacitors and odd biased elements, well on the midpoint} 90 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 150 1600 0 0 {name=C1 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 150 1570 0 1 {name=l81 lab=dda_g1}
C {lab_pin.sym} 150 1630 0 1 {name=l82 lab=yp1}
T {0.5 pF C_G} 90 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 510 1600 0 0 {name=M12 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 1630 0 1 {name=l83 lab=yp1}
C {lab_pin.sym} 490 1600 0 0 {name=l84 lab=dda_bias1}
C {lab_pin.sym} 530 1570 0 1 {name=l85 lab=dda_m1}
C {lab_pin.sym} 530 1600 0 1 {name=l86 lab=dda_m1}
T {biased half, 0.4 to 1.1 GOhm with its twin at tt} 450 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 1600 0 0 {name=M33 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 890 1630 0 1 {name=l87 lab=dda_g1}
C {lab_pin.sym} 850 1600 0 0 {name=l88 lab=dda_bias1}
C {lab_pin.sym} 890 1570 0 1 {name=l89 lab=dda_m1}
C {lab_pin.sym} 890 1600 0 1 {name=l90 lab=dda_m1}
T {other half, same as M12} 810 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1230 1600 0 0 {name=C2 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1230 1570 0 1 {name=l91 lab=dda_g1}
C {lab_pin.sym} 1230 1630 0 1 {name=l92 lab=yp2}
T {0.5 pF C_G} 1170 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1590 1600 0 0 {name=M13 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1610 1630 0 1 {name=l93 lab=yp2}
C {lab_pin.sym} 1570 1600 0 0 {name=l94 lab=dda_bias2}
C {lab_pin.sym} 1610 1570 0 1 {name=l95 lab=dda_m2}
C {lab_pin.sym} 1610 1600 0 1 {name=l96 lab=dda_m2}
T {as M12} 1530 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 1600 0 0 {name=M34 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 1630 0 1 {name=l97 lab=dda_g1}
C {lab_pin.sym} 1930 1600 0 0 {name=l98 lab=dda_bias2}
C {lab_pin.sym} 1970 1570 0 1 {name=l99 lab=dda_m2}
C {lab_pin.sym} 1970 1600 0 1 {name=l100 lab=dda_m2}
T {as M12} 1890 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2310 1600 0 0 {name=C3 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 2310 1570 0 1 {name=l101 lab=dda_g1}
C {lab_pin.sym} 2310 1630 0 1 {name=l102 lab=ref}
T {0.5 pF C_G} 2250 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2670 1600 0 0 {name=M14 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2690 1630 0 1 {name=l103 lab=ref}
C {lab_pin.sym} 2650 1600 0 0 {name=l104 lab=dda_bias3}
C {lab_pin.sym} 2690 1570 0 1 {name=l105 lab=dda_m3}
C {lab_pin.sym} 2690 1600 0 1 {name=l106 lab=dda_m3}
T {as M12} 2610 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1900 0 0 {name=M35 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 1930 0 1 {name=l107 lab=dda_g1}
C {lab_pin.sym} 130 1900 0 0 {name=l108 lab=dda_bias3}
C {lab_pin.sym} 170 1870 0 1 {name=l109 lab=dda_m3}
C {lab_pin.sym} 170 1900 0 1 {name=l110 lab=dda_m3}
T {as M12} 90 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 510 1900 0 0 {name=C4 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 510 1870 0 1 {name=l111 lab=dda_g2}
C {lab_pin.sym} 510 1930 0 1 {name=l112 lab=yn1}
T {0.5 pF C_G} 450 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 1900 0 0 {name=M15 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 890 1930 0 1 {name=l113 lab=yn1}
C {lab_pin.sym} 850 1900 0 0 {name=l114 lab=dda_bias4}
C {lab_pin.sym} 890 1870 0 1 {name=l115 lab=dda_m4}
C {lab_pin.sym} 890 1900 0 1 {name=l116 lab=dda_m4}
T {as M12} 810 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 1900 0 0 {name=M36 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1250 1930 0 1 {name=l117 lab=dda_g2}
C {lab_pin.sym} 1210 1900 0 0 {name=l118 lab=dda_bias4}
C {lab_pin.sym} 1250 1870 0 1 {name=l119 lab=dda_m4}
C {lab_pin.sym} 1250 1900 0 1 {name=l120 lab=dda_m4}
T {as M12} 1170 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1590 1900 0 0 {name=C5 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1590 1870 0 1 {name=l121 lab=dda_g2}
C {lab_pin.sym} 1590 1930 0 1 {name=l122 lab=yn2}
T {0.5 pF C_G} 1530 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 1900 0 0 {name=M16 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 1930 0 1 {name=l123 lab=yn2}
C {lab_pin.sym} 1930 1900 0 0 {name=l124 lab=dda_bias5}
C {lab_pin.sym} 1970 1870 0 1 {name=l125 lab=dda_m5}
C {lab_pin.sym} 1970 1900 0 1 {name=l126 lab=dda_m5}
T {as M12} 1890 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2310 1900 0 0 {name=M37 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2330 1930 0 1 {name=l127 lab=dda_g2}
C {lab_pin.sym} 2290 1900 0 0 {name=l128 lab=dda_bias5}
C {lab_pin.sym} 2330 1870 0 1 {name=l129 lab=dda_m5}
C {lab_pin.sym} 2330 1900 0 1 {name=l130 lab=dda_m5}
T {as M12} 2250 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2670 1900 0 0 {name=C6 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 2670 1870 0 1 {name=l131 lab=dda_g2}
C {lab_pin.sym} 2670 1930 0 1 {name=l132 lab=fb}
T {0.5 pF C_G} 2610 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 2200 0 0 {name=M17 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 2230 0 1 {name=l133 lab=fb}
C {lab_pin.sym} 130 2200 0 0 {name=l134 lab=dda_bias6}
C {lab_pin.sym} 170 2170 0 1 {name=l135 lab=dda_m6}
C {lab_pin.sym} 170 2200 0 1 {name=l136 lab=dda_m6}
T {as M12} 90 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 510 2200 0 0 {name=M38 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 2230 0 1 {name=l137 lab=dda_g2}
C {lab_pin.sym} 490 2200 0 0 {name=l138 lab=dda_bias6}
C {lab_pin.sym} 530 2170 0 1 {name=l139 lab=dda_m6}
C {lab_pin.sym} 530 2200 0 1 {name=l140 lab=dda_m6}
T {as M12} 450 2260 0 0 0.2 0.2 {}
T {Reset held until ib exists; gates free on rst, o and the class-AB gate one ramp later} 90 2600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 2700 0 0 {name=M45 l=4u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 2670 0 1 {name=l141 lab=rst_hold}
C {lab_pin.sym} 130 2700 0 0 {name=l142 lab=ib}
C {lab_pin.sym} 170 2730 0 1 {name=l143 lab=rst}
C {lab_pin.sym} 170 2700 0 1 {name=l144 lab=vss}
T {copy of ib, pulls rst_hold to rst once ib exists} 90 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 510 2700 0 0 {name=M46 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 2730 0 1 {name=l145 lab=rst_hold}
C {lab_pin.sym} 490 2700 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 530 2670 0 1 {name=l147 lab=rst_pu}
C {lab_pin.sym} 530 2700 0 1 {name=l148 lab=vdd}
T {with M47 about 90 nA, holds reset while ib is missing} 450 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 2700 0 0 {name=M47 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 890 2730 0 1 {name=l149 lab=rst_pu}
C {lab_pin.sym} 850 2700 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 890 2670 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 890 2700 0 1 {name=l152 lab=vdd}
T {second half of the pull-up} 810 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 2700 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1250 2730 0 1 {name=l153 lab=rst_p1}
C {lab_pin.sym} 1210 2700 0 0 {name=l154 lab=rst_hold}
C {lab_pin.sym} 1250 2670 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1250 2700 0 1 {name=l156 lab=vdd}
T {Schmitt, sharp edge from a slow ib} 1170 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1590 2700 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1610 2730 0 1 {name=l157 lab=rst_go}
C {lab_pin.sym} 1570 2700 0 0 {name=l158 lab=rst_hold}
C {lab_pin.sym} 1610 2670 0 1 {name=l159 lab=rst_p1}
C {lab_pin.sym} 1610 2700 0 1 {name=l160 lab=vdd}
T {Schmitt} 1530 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 2700 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 2730 0 1 {name=l161 lab=rst_p1}
C {lab_pin.sym} 1930 2700 0 0 {name=l162 lab=rst_go}
C {lab_pin.sym} 1970 2670 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1970 2700 0 1 {name=l164 lab=vdd}
T {Schmitt feedback} 1890 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2310 2700 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2330 2670 0 1 {name=l165 lab=rst_n1}
C {lab_pin.sym} 2290 2700 0 0 {name=l166 lab=rst_hold}
C {lab_pin.sym} 2330 2730 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2330 2700 0 1 {name=l168 lab=vss}
T {Schmitt} 2250 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2670 2700 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2690 2670 0 1 {name=l169 lab=rst_go}
C {lab_pin.sym} 2650 2700 0 0 {name=l170 lab=rst_hold}
C {lab_pin.sym} 2690 2730 0 1 {name=l171 lab=rst_n1}
C {lab_pin.sym} 2690 2700 0 1 {name=l172 lab=vss}
T {Schmitt} 2610 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 3000 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 2970 0 1 {name=l173 lab=rst_n1}
C {lab_pin.sym} 130 3000 0 0 {name=l174 lab=rst_go}
C {lab_pin.sym} 170 3030 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 170 3000 0 1 {name=l176 lab=vss}
T {Schmitt feedback} 90 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 3000 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 2970 0 1 {name=l177 lab=rst_gate}
C {lab_pin.sym} 490 3000 0 0 {name=l178 lab=rst_go}
C {lab_pin.sym} 530 3030 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 530 3000 0 1 {name=l180 lab=vss}
T {minimum inverter} 450 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 3000 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 890 3030 0 1 {name=l181 lab=rst_gate}
C {lab_pin.sym} 850 3000 0 0 {name=l182 lab=rst_go}
C {lab_pin.sym} 890 2970 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 890 3000 0 1 {name=l184 lab=vdd}
T {minimum inverter} 810 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 3000 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1250 2970 0 1 {name=l185 lab=dda_g1}
C {lab_pin.sym} 1210 3000 0 0 {name=l186 lab=rst_gate}
C {lab_pin.sym} 1250 3030 0 1 {name=l187 lab=ref}
C {lab_pin.sym} 1250 3000 0 1 {name=l188 lab=vss}
T {ties g1 to ref, small charge} 1170 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 3000 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1610 2970 0 1 {name=l189 lab=dda_g2}
C {lab_pin.sym} 1570 3000 0 0 {name=l190 lab=rst_gate}
C {lab_pin.sym} 1610 3030 0 1 {name=l191 lab=fb}
C {lab_pin.sym} 1610 3000 0 1 {name=l192 lab=vss}
T {ties g2 to fb, same as M24} 1530 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 3000 0 0 {name=M41 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 3030 0 1 {name=l193 lab=rst_ramp}
C {lab_pin.sym} 1930 3000 0 0 {name=l194 lab=dda_pb}
C {lab_pin.sym} 1970 2970 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1970 3000 0 1 {name=l196 lab=vdd}
T {one unit of M11, 0.25 ib into C9} 1890 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2310 3000 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2330 2970 0 1 {name=l197 lab=rst_ramp}
C {lab_pin.sym} 2290 3000 0 0 {name=l198 lab=rst_gate}
C {lab_pin.sym} 2330 3030 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2330 3000 0 1 {name=l200 lab=vss}
T {empties C9 while reset holds} 2250 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2670 3000 0 0 {name=C9 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 2670 2970 0 1 {name=l201 lab=rst_ramp}
C {lab_pin.sym} 2670 3030 0 1 {name=l202 lab=vss}
T {0.38 pF, 1 us at ib 1 uA} 2610 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 3300 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 3330 0 1 {name=l203 lab=rst_p2}
C {lab_pin.sym} 130 3300 0 0 {name=l204 lab=rst_ramp}
C {lab_pin.sym} 170 3270 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 170 3300 0 1 {name=l206 lab=vdd}
T {Schmitt, sharp edge from the ramp} 90 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 510 3300 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 3330 0 1 {name=l207 lab=rst_late}
C {lab_pin.sym} 490 3300 0 0 {name=l208 lab=rst_ramp}
C {lab_pin.sym} 530 3270 0 1 {name=l209 lab=rst_p2}
C {lab_pin.sym} 530 3300 0 1 {name=l210 lab=vdd}
T {Schmitt} 450 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 3300 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 890 3330 0 1 {name=l211 lab=rst_p2}
C {lab_pin.sym} 850 3300 0 0 {name=l212 lab=rst_late}
C {lab_pin.sym} 890 3270 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 890 3300 0 1 {name=l214 lab=vdd}
T {Schmitt feedback} 810 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 3300 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1250 3270 0 1 {name=l215 lab=rst_n2}
C {lab_pin.sym} 1210 3300 0 0 {name=l216 lab=rst_ramp}
C {lab_pin.sym} 1250 3330 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1250 3300 0 1 {name=l218 lab=vss}
T {Schmitt} 1170 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 3300 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1610 3270 0 1 {name=l219 lab=rst_late}
C {lab_pin.sym} 1570 3300 0 0 {name=l220 lab=rst_ramp}
C {lab_pin.sym} 1610 3330 0 1 {name=l221 lab=rst_n2}
C {lab_pin.sym} 1610 3300 0 1 {name=l222 lab=vss}
T {Schmitt} 1530 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 3300 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 3270 0 1 {name=l223 lab=rst_n2}
C {lab_pin.sym} 1930 3300 0 0 {name=l224 lab=rst_late}
C {lab_pin.sym} 1970 3330 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1970 3300 0 1 {name=l226 lab=vss}
T {Schmitt feedback} 1890 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2310 3300 0 0 {name=M28 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2330 3270 0 1 {name=l227 lab=dda_g7}
C {lab_pin.sym} 2290 3300 0 0 {name=l228 lab=rst_late}
C {lab_pin.sym} 2330 3330 0 1 {name=l229 lab=dda_d2}
C {lab_pin.sym} 2330 3300 0 1 {name=l230 lab=vss}
T {ties the class-AB gate to its bias} 2250 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2670 3300 0 0 {name=M72 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2690 3270 0 1 {name=l231 lab=o}
C {lab_pin.sym} 2650 3300 0 0 {name=l232 lab=rst_late}
C {lab_pin.sym} 2690 3330 0 1 {name=l233 lab=ref}
C {lab_pin.sym} 2690 3300 0 1 {name=l234 lab=vss}
T {ties o to ref, off at vgs = -vcm} 2610 3360 0 0 0.2 0.2 {}
T {Wire load estimates} 90 3700 0 0 0.25 0.25 {}
C {devices/capa.sym} 150 3800 0 0 {name=C10 value=5f m=1}
C {lab_pin.sym} 150 3770 0 1 {name=l235 lab=dda_g1}
C {lab_pin.sym} 150 3830 0 1 {name=l236 lab=vss}
T {wire load estimate} 90 3860 0 0 0.2 0.2 {}
C {devices/capa.sym} 510 3800 0 0 {name=C11 value=5f m=1}
C {lab_pin.sym} 510 3770 0 1 {name=l237 lab=dda_g2}
C {lab_pin.sym} 510 3830 0 1 {name=l238 lab=vss}
T {wire load estimate} 450 3860 0 0 0.2 0.2 {}
C {devices/capa.sym} 870 3800 0 0 {name=C12 value=5f m=1}
C {lab_pin.sym} 870 3770 0 1 {name=l239 lab=dda_x}
C {lab_pin.sym} 870 3830 0 1 {name=l240 lab=vss}
T {wire load estimate} 810 3860 0 0 0.2 0.2 {}
C {devices/capa.sym} 1230 3800 0 0 {name=C13 value=10f m=1}
C {lab_pin.sym} 1230 3770 0 1 {name=l241 lab=w}
C {lab_pin.sym} 1230 3830 0 1 {name=l242 lab=vss}
T {wire load estimate} 1170 3860 0 0 0.2 0.2 {}
T {Element bias, gates one NMOS VGS below each midpoint} 90 4000 0 0 0.25 0.25 {}
T {Each pair of halves conducts at the VGS of its follower, so its strength follows the sink current and not only the corner} 2000 4000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 4100 0 0 {name=M80 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 4070 0 1 {name=l612 lab=vdd}
C {lab_pin.sym} 130 4100 0 0 {name=l613 lab=dda_m1}
C {lab_pin.sym} 170 4130 0 1 {name=l614 lab=dda_bias1}
C {lab_pin.sym} 170 4100 0 1 {name=l615 lab=vss}
T {follower, long so its VGS sets the halves} 90 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 4100 0 0 {name=M81 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 4070 0 1 {name=l616 lab=dda_bias1}
C {lab_pin.sym} 490 4100 0 0 {name=l617 lab=dda_sink}
C {lab_pin.sym} 530 4130 0 1 {name=l618 lab=vss}
C {lab_pin.sym} 530 4100 0 1 {name=l619 lab=vss}
T {sink, a quarter of M92, keeps the follower slow} 450 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 870 4100 0 0 {name=C31 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 870 4070 0 1 {name=l620 lab=dda_m1}
C {lab_pin.sym} 870 4130 0 1 {name=l621 lab=yp1}
T {holds the midpoint halfway at 250 kHz} 810 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1230 4100 0 0 {name=C32 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1230 4070 0 1 {name=l622 lab=dda_m1}
C {lab_pin.sym} 1230 4130 0 1 {name=l623 lab=dda_g1}
T {twin of C31} 1170 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1590 4100 0 0 {name=C33 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1590 4070 0 1 {name=l624 lab=dda_bias1}
C {lab_pin.sym} 1590 4130 0 1 {name=l625 lab=dda_m1}
T {bias rides the midpoint at 250 kHz} 1530 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 4400 0 0 {name=M82 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 4370 0 1 {name=l626 lab=vdd}
C {lab_pin.sym} 130 4400 0 0 {name=l627 lab=dda_m2}
C {lab_pin.sym} 170 4430 0 1 {name=l628 lab=dda_bias2}
C {lab_pin.sym} 170 4400 0 1 {name=l629 lab=vss}
T {as M80} 90 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 4400 0 0 {name=M83 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 4370 0 1 {name=l630 lab=dda_bias2}
C {lab_pin.sym} 490 4400 0 0 {name=l631 lab=dda_sink}
C {lab_pin.sym} 530 4430 0 1 {name=l632 lab=vss}
C {lab_pin.sym} 530 4400 0 1 {name=l633 lab=vss}
T {as M81} 450 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 870 4400 0 0 {name=C34 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 870 4370 0 1 {name=l634 lab=dda_m2}
C {lab_pin.sym} 870 4430 0 1 {name=l635 lab=yp2}
T {as C31} 810 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1230 4400 0 0 {name=C35 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1230 4370 0 1 {name=l636 lab=dda_m2}
C {lab_pin.sym} 1230 4430 0 1 {name=l637 lab=dda_g1}
T {as C31} 1170 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1590 4400 0 0 {name=C36 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1590 4370 0 1 {name=l638 lab=dda_bias2}
C {lab_pin.sym} 1590 4430 0 1 {name=l639 lab=dda_m2}
T {as C33} 1530 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 4700 0 0 {name=M84 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 4670 0 1 {name=l640 lab=vdd}
C {lab_pin.sym} 130 4700 0 0 {name=l641 lab=dda_m3}
C {lab_pin.sym} 170 4730 0 1 {name=l642 lab=dda_bias3}
C {lab_pin.sym} 170 4700 0 1 {name=l643 lab=vss}
T {as M80} 90 4760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 4700 0 0 {name=M85 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 4670 0 1 {name=l644 lab=dda_bias3}
C {lab_pin.sym} 490 4700 0 0 {name=l645 lab=dda_sink}
C {lab_pin.sym} 530 4730 0 1 {name=l646 lab=vss}
C {lab_pin.sym} 530 4700 0 1 {name=l647 lab=vss}
T {as M81} 450 4760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 870 4700 0 0 {name=C37 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 870 4670 0 1 {name=l648 lab=dda_m3}
C {lab_pin.sym} 870 4730 0 1 {name=l649 lab=ref}
T {as C31} 810 4760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1230 4700 0 0 {name=C38 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1230 4670 0 1 {name=l650 lab=dda_m3}
C {lab_pin.sym} 1230 4730 0 1 {name=l651 lab=dda_g1}
T {as C31} 1170 4760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1590 4700 0 0 {name=C39 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1590 4670 0 1 {name=l652 lab=dda_bias3}
C {lab_pin.sym} 1590 4730 0 1 {name=l653 lab=dda_m3}
T {as C33} 1530 4760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 5000 0 0 {name=M86 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 4970 0 1 {name=l654 lab=vdd}
C {lab_pin.sym} 130 5000 0 0 {name=l655 lab=dda_m4}
C {lab_pin.sym} 170 5030 0 1 {name=l656 lab=dda_bias4}
C {lab_pin.sym} 170 5000 0 1 {name=l657 lab=vss}
T {as M80} 90 5060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 5000 0 0 {name=M87 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 4970 0 1 {name=l658 lab=dda_bias4}
C {lab_pin.sym} 490 5000 0 0 {name=l659 lab=dda_sink}
C {lab_pin.sym} 530 5030 0 1 {name=l660 lab=vss}
C {lab_pin.sym} 530 5000 0 1 {name=l661 lab=vss}
T {as M81} 450 5060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 870 5000 0 0 {name=C40 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 870 4970 0 1 {name=l662 lab=dda_m4}
C {lab_pin.sym} 870 5030 0 1 {name=l663 lab=yn1}
T {as C31} 810 5060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1230 5000 0 0 {name=C41 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1230 4970 0 1 {name=l664 lab=dda_m4}
C {lab_pin.sym} 1230 5030 0 1 {name=l665 lab=dda_g2}
T {as C31} 1170 5060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1590 5000 0 0 {name=C42 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1590 4970 0 1 {name=l666 lab=dda_bias4}
C {lab_pin.sym} 1590 5030 0 1 {name=l667 lab=dda_m4}
T {as C33} 1530 5060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 5300 0 0 {name=M88 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 5270 0 1 {name=l668 lab=vdd}
C {lab_pin.sym} 130 5300 0 0 {name=l669 lab=dda_m5}
C {lab_pin.sym} 170 5330 0 1 {name=l670 lab=dda_bias5}
C {lab_pin.sym} 170 5300 0 1 {name=l671 lab=vss}
T {as M80} 90 5360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 5300 0 0 {name=M89 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 5270 0 1 {name=l672 lab=dda_bias5}
C {lab_pin.sym} 490 5300 0 0 {name=l673 lab=dda_sink}
C {lab_pin.sym} 530 5330 0 1 {name=l674 lab=vss}
C {lab_pin.sym} 530 5300 0 1 {name=l675 lab=vss}
T {as M81} 450 5360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 870 5300 0 0 {name=C43 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 870 5270 0 1 {name=l676 lab=dda_m5}
C {lab_pin.sym} 870 5330 0 1 {name=l677 lab=yn2}
T {as C31} 810 5360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1230 5300 0 0 {name=C44 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1230 5270 0 1 {name=l678 lab=dda_m5}
C {lab_pin.sym} 1230 5330 0 1 {name=l679 lab=dda_g2}
T {as C31} 1170 5360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1590 5300 0 0 {name=C45 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1590 5270 0 1 {name=l680 lab=dda_bias5}
C {lab_pin.sym} 1590 5330 0 1 {name=l681 lab=dda_m5}
T {as C33} 1530 5360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 5600 0 0 {name=M90 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 5570 0 1 {name=l682 lab=vdd}
C {lab_pin.sym} 130 5600 0 0 {name=l683 lab=dda_m6}
C {lab_pin.sym} 170 5630 0 1 {name=l684 lab=dda_bias6}
C {lab_pin.sym} 170 5600 0 1 {name=l685 lab=vss}
T {as M80} 90 5660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 5600 0 0 {name=M91 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 5570 0 1 {name=l686 lab=dda_bias6}
C {lab_pin.sym} 490 5600 0 0 {name=l687 lab=dda_sink}
C {lab_pin.sym} 530 5630 0 1 {name=l688 lab=vss}
C {lab_pin.sym} 530 5600 0 1 {name=l689 lab=vss}
T {as M81} 450 5660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 870 5600 0 0 {name=C46 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 870 5570 0 1 {name=l690 lab=dda_m6}
C {lab_pin.sym} 870 5630 0 1 {name=l691 lab=fb}
T {as C31} 810 5660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1230 5600 0 0 {name=C47 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1230 5570 0 1 {name=l692 lab=dda_m6}
C {lab_pin.sym} 1230 5630 0 1 {name=l693 lab=dda_g2}
T {as C31} 1170 5660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1590 5600 0 0 {name=C48 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1590 5570 0 1 {name=l694 lab=dda_bias6}
C {lab_pin.sym} 1590 5630 0 1 {name=l695 lab=dda_m6}
T {as C33} 1530 5660 0 0 0.2 0.2 {}
T {Sink line for the element bias} 90 5900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 6000 0 0 {name=M92 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 5970 0 1 {name=l696 lab=vdd}
C {lab_pin.sym} 130 6000 0 0 {name=l697 lab=dda_pb}
C {lab_pin.sym} 170 6030 0 1 {name=l698 lab=dda_sink}
C {lab_pin.sym} 170 6000 0 1 {name=l699 lab=vdd}
T {trickle from the M11 diode} 90 6060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 6000 0 0 {name=M93 l=20u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 5970 0 1 {name=l700 lab=dda_sink}
C {lab_pin.sym} 490 6000 0 0 {name=l701 lab=dda_sink}
C {lab_pin.sym} 530 6030 0 1 {name=l702 lab=vss}
C {lab_pin.sym} 530 6000 0 1 {name=l703 lab=vss}
T {diode, four units of the sink} 450 6060 0 0 0.2 0.2 {}
T {Idle bias for the Schmitt inner nodes and the TA} 90 6200 0 0 0.25 0.25 {}
T {In each Schmitt the inner node of the stack that is off sat on pA of leakage at slow_cold, and so did every TA node with iset4 at A2 code 0.
A few nA from the bias lines gives them a real DC path, so Newton can find the operating point.} 90 6230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 6400 0 0 {name=M94 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 6370 0 1 {name=l704 lab=rst_n1}
C {lab_pin.sym} 130 6400 0 0 {name=l705 lab=ib}
C {lab_pin.sym} 170 6430 0 1 {name=l706 lab=vss}
C {lab_pin.sym} 170 6400 0 1 {name=l707 lab=vss}
T {a few nA, holds n1} 90 6460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 510 6400 0 0 {name=M95 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 6430 0 1 {name=l708 lab=rst_p1}
C {lab_pin.sym} 490 6400 0 0 {name=l709 lab=dda_pb}
C {lab_pin.sym} 530 6370 0 1 {name=l710 lab=vdd}
C {lab_pin.sym} 530 6400 0 1 {name=l711 lab=vdd}
T {as M92, holds p1} 450 6460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 6400 0 0 {name=M96 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 890 6370 0 1 {name=l712 lab=rst_n2}
C {lab_pin.sym} 850 6400 0 0 {name=l713 lab=ib}
C {lab_pin.sym} 890 6430 0 1 {name=l714 lab=vss}
C {lab_pin.sym} 890 6400 0 1 {name=l715 lab=vss}
T {as M94, holds n2} 810 6460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 6400 0 0 {name=M97 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1250 6430 0 1 {name=l716 lab=rst_p2}
C {lab_pin.sym} 1210 6400 0 0 {name=l717 lab=dda_pb}
C {lab_pin.sym} 1250 6370 0 1 {name=l718 lab=vdd}
C {lab_pin.sym} 1250 6400 0 1 {name=l719 lab=vdd}
T {as M92, holds p2} 1170 6460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1590 6400 0 0 {name=M98 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1610 6430 0 1 {name=l720 lab=iset}
C {lab_pin.sym} 1570 6400 0 0 {name=l721 lab=dda_pb}
C {lab_pin.sym} 1610 6370 0 1 {name=l722 lab=vdd}
C {lab_pin.sym} 1610 6400 0 1 {name=l723 lab=vdd}
T {as M92, TA floor current} 1530 6460 0 0 0.2 0.2 {}
T {Slew limit for the reset stages} 90 6560 0 0 0.25 0.25 {}
T {A reset stage that switches inside one transient step stopped ngspice with a NaN after release.
About 50 fF on each switched node keeps every edge over several steps.} 90 6590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 6760 0 0 {name=C49 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 150 6730 0 1 {name=l724 lab=rst_hold}
C {lab_pin.sym} 150 6790 0 1 {name=l725 lab=vss}
T {50 fF, slows rst_hold} 90 6820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 510 6760 0 0 {name=C50 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 510 6730 0 1 {name=l726 lab=rst_go}
C {lab_pin.sym} 510 6790 0 1 {name=l727 lab=vss}
T {50 fF, slows rst_go} 450 6820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 870 6760 0 0 {name=C51 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 870 6730 0 1 {name=l728 lab=rst_gate}
C {lab_pin.sym} 870 6790 0 1 {name=l729 lab=vss}
T {50 fF, slows rst_gate} 810 6820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1230 6760 0 0 {name=C52 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1230 6730 0 1 {name=l730 lab=rst_late}
C {lab_pin.sym} 1230 6790 0 1 {name=l731 lab=vss}
T {50 fF, slows rst_late} 1170 6820 0 0 0.2 0.2 {}
