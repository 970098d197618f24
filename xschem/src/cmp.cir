.subckt cmp clk bp q vdd vss
* clock buffer
XI0N ckb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XI0P ckb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ 2x nmos width, equal edges
XI1N ck ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XI1P ck ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ 2x nmos width, equal edges
CW1 clk vss 10f $ wire load estimate
* rising-edge delays, weak pull-down into a small cap
XDA1N dan ck dam vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1 $ weak pull-down sets the delay
XDA1M dam ck vss vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1 $ stacked, halves the current
XDA1P dan ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ fast release on the falling edge
XCDA dan vss cap_cmim w=15u l=15u m=1 $ 0.34 pF, about 300 ns at every corner
XDA2N ckd dan vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1 $ long L limits crowbar on the slow edge
XDA2P ckd dan vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1 $ long L limits crowbar on the slow edge
XDB1N dbn ckb dbm vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1 $ weak pull-down sets the delay
XDB1M dbm ckb vss vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1 $ stacked, halves the current
XDB1P dbn ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ fast release on the falling edge
XCDB dbn vss cap_cmim w=15u l=15u m=1 $ same as the a side
XDB2N ckbd dbn vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1 $ long L limits crowbar on the slow edge
XDB2P ckbd dbn vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1 $ long L limits crowbar on the slow edge
* track controls, a tracks from ckd to the falling edge, b from ckbd to the rising edge
* sat in both nands keeps a open until the strongarm tail is back at vss, so a reconnects to bp without the evaluation kick
XNA1 trkab ck na vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ nand, 2x for the series stack
XNA2 na ckd nc vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ nand, 2x for the series stack
XNA5 nc sat vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ nand, 2x for the series stack
XNA3 trkab ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nand pull-up
XNA4 trkab ckd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nand pull-up
XNA6 trkab sat vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nand pull-up
XTA1N trka trkab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ switch driver, sharp edge
XTA1P trka trkab vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ switch driver, sharp edge
XNB1 trkbb ckb nb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ same as the a side
XNB2 nb ckbd nd vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ same as the a side
XNB5 nd sat vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ same as the a side
XNB3 trkbb ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ same as the a side
XNB4 trkbb ckbd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ same as the a side
XNB6 trkbb sat vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ same as the a side
XTB1N trkb trkbb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ same as the a side
XTB1P trkb trkbb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ same as the a side
* track and hold, identical on both sides so pedestal and kickback cancel
XRHA bp bpa vss rppd w=0.5u l=19u m=1 b=0 $ 10 kOhm, softens the charge step into bp when a hold reconnects
XSAN bpa trka ha vss sg13_lv_nmos w=6u l=0.5u ng=1 m=1 $ 7.5 kOhm at slow_cold, L 0.5u has the lowest vt
XCHA ha vss cap_cmim w=25u l=25u m=1 $ 0.94 pF, sets kT/C and the kick ratio
XRHB bp bpb vss rppd w=0.5u l=19u m=1 b=0 $ same as the a side
XSBN bpb trkb hb vss sg13_lv_nmos w=6u l=0.5u ng=1 m=1 $ same as the a side
XCHB hb vss cap_cmim w=25u l=25u m=1 $ same as the a side
CW2 bp vss 10f $ wire load estimate
CW3 ha vss 5f $ wire load estimate
CW4 hb vss 5f $ wire load estimate
* strongarm enable, from ck rising until ckd rises
XS0N ckdb ckd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XS0P ckdb ckd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ 2x nmos width, equal edges
XSN1 s1 ck ns vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ nand, 2x for the series stack
XSN2 ns ckdb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ nand, 2x for the series stack
XSN3 s1 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nand pull-up
XSN4 s1 ckdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nand pull-up
XS2N s2 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ delay after b opens
XS2P s2 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ delay after b opens
XS3N sab s2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ drives four reset gates
XS3P sab s2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ drives four reset gates
XS4N s4 sab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ tail turns on after the resets let go
XS4P s4 sab vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ tail turns on after the resets let go
XS5N sat s4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XS5P sat s4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ 2x nmos width, equal edges
* strongarm, pmos input
XMT tail sat vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1 $ current-limited tail, slow rise keeps x above -0.1 V
XMTR tail sat vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ holds tail at vss so the pair is off while a holds
XM1 x1 hb tail vdd sg13_lv_pmos w=40u l=2.5u ng=4 m=1 $ 100 um2, 0.31 mV delvto sigma
XM2 x2 ha tail vdd sg13_lv_pmos w=40u l=2.5u ng=4 m=1 $ same as M1
XM3 o1 o2 x1 vdd sg13_lv_pmos w=8u l=1u ng=1 m=1 $ latch, area for offset behind the pair gain
XM4 o2 o1 x2 vdd sg13_lv_pmos w=8u l=1u ng=1 m=1 $ same as M3
XM5 o1 o2 vss vss sg13_lv_nmos w=16u l=1u ng=2 m=1 $ latch, area for offset behind the pair gain
XM6 o2 o1 vss vss sg13_lv_nmos w=16u l=1u ng=2 m=1 $ same as M5
XMR1 o1 sab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ reset, small for low injection
XMR2 o2 sab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ reset, small for low injection
XMR3 x1 sab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ reset, small for low injection
XMR4 x2 sab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ reset, small for low injection
* sr latch, q set by o2, reset by o1
XL1A qbi o2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ nor, min size
XL1B qbi qi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ nor, min size
XL1C l1 o2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nor series pull-up
XL1D qbi qi l1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nor series pull-up
XL2A qi o1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ same as the set side, equal o loads
XL2B qi qbi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ nor, min size
XL2C l2 o1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ same as the set side, equal o loads
XL2D qi qbi l2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nor series pull-up
* output buffer
XQN q qbi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ isolates the latch from the bridge
XQP q qbi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ 2x nmos width, equal edges
CW5 q vss 10f $ wire load estimate
.ends
