.subckt cmp clk bp q vdd vss
* clock buffer
XI0N ckb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XI0P ckb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ 2x nmos width, equal edges
XI1N ck ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XI1P ck ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ 2x nmos width, equal edges
CW1 clk vss 10f $ wire load estimate
* decision flag, set once the sr latch agrees with the strongarm outputs, cleared while the clock is low
XF1A dec ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ nor, min size
XF1B dec decb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ nor, min size
XF1C f1 ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nor series pull-up
XF1D dec decb f1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nor series pull-up
XF2A decb agree1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ nor3, min size
XF2B decb agree2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ nor3, min size
XF2C decb dec vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ nor3, min size
XF2D f2 agree1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 $ nor3 series pull-up, 3x for the stack
XF2E f3 agree2 f2 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 $ nor3 series pull-up, 3x for the stack
XF2F decb dec f3 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 $ nor3 series pull-up, 3x for the stack
* strongarm enable, from the rising edge once the b switch is off until the decision
XE1 enb ck e1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 $ nand3, 3x for the series stack
XE2 e1 decb e2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 $ nand3, 3x for the series stack
XE3 e2 bheld vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 $ nand3, 3x for the series stack
XE4 enb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nand pull-up
XE5 enb decb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nand pull-up
XE6 enb bheld vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nand pull-up
XS4N s4 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ tail turns on after the resets let go
XS4P s4 enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ tail turns on after the resets let go
XS5N sat s4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XS5P sat s4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ 2x nmos width, equal edges
* strongarm, pmos input
XMT tail sat vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 $ stronger tail for a quicker split of o1 and o2
XMTR tail sat vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ holds tail at vss so the pair is off while a tracks
XM1 x1 hb tail vdd sg13_lv_pmos w=40u l=2.5u ng=4 m=1 $ 100 um2, 0.31 mV delvto sigma
XM2 x2 ha tail vdd sg13_lv_pmos w=40u l=2.5u ng=4 m=1 $ same as M1
XM3 o1 o2 x1 vdd sg13_lv_pmos w=8u l=1u ng=1 m=1 $ latch, area for offset behind the pair gain
XM4 o2 o1 x2 vdd sg13_lv_pmos w=8u l=1u ng=1 m=1 $ same as M3
XM5 o1 o2 vss vss sg13_lv_nmos w=16u l=1u ng=2 m=1 $ latch, area for offset behind the pair gain
XM6 o2 o1 vss vss sg13_lv_nmos w=16u l=1u ng=2 m=1 $ same as M5
XMR1 o1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ reset, small for low injection
XMR2 o2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ reset, small for low injection
XMR3 x1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ reset, small for low injection
XMR4 x2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ reset, small for low injection
* output sense and agreement of the sr latch with the winning output
XO1N o1b o1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XO1P o1b o1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ 2x nmos width, equal edges
XO2N o2b o2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ same as the o1 side, equal loads
XO2P o2b o2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ same as the o1 side, equal loads
XA1A agree1 o1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ nor, min size
XA1B agree1 qi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ nor, min size
XA1C a1 o1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nor series pull-up
XA1D agree1 qi a1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nor series pull-up
XA2A agree2 o2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ same as agree1, equal latch loads
XA2B agree2 qbi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ same as agree1, equal latch loads
XA2C a2 o2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ same as agree1, equal latch loads
XA2D agree2 qbi a2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ same as agree1, equal latch loads
* tail sense, a schmitt stage so that the tail ramp gives one sharp edge
XTS1 ts1 tail vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min size, input stack
XTS2 taillow tail ts1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min size, input stack
XTS3 ts1 taillow vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ feedback sets the falling threshold
XTS4 ts2 tail vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ min size, input stack
XTS5 taillow tail ts2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ min size, input stack
XTS6 ts2 taillow vss vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ feedback sets the rising threshold
* track controls, a from the decision with the tail back at vss to the falling edge, b while the clock is low and a holds
XNA1 trkab ck na1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 $ nand3, 3x for the series stack
XNA2 na1 dec na2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 $ nand3, 3x for the series stack
XNA3 na2 taillow vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 $ nand3, 3x for the series stack
XNA4 trkab ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nand pull-up
XNA5 trkab dec vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nand pull-up
XNA6 trkab taillow vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nand pull-up
XTA1N trka trkab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ switch driver, sharp edge
XTA1P trka trkab vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ switch driver, sharp edge
XNB1 trkbb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ nor, min size
XNB2 trkbb trka vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ nor, min size
XNB3 nb ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ nor series pull-up, 2x for the stack
XNB4 trkbb trka nb vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ nor series pull-up, 2x for the stack
XHBN holdb trkbb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XHBP holdb trkbb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ 2x nmos width, equal edges
XTB1N trkb holdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ same driver as the a side
XTB1P trkb holdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ same driver as the a side
XBHN bheld trkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ senses the switch gate itself
XBHP bheld trkb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ same load on trkb as the nor puts on trka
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
* sr latch, q set by o2, reset by o1
XL1A qi o2b l1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ nand, 2x for the series stack
XL1B l1 qbi vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ nand, 2x for the series stack
XL1C qi o2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nand pull-up
XL1D qi qbi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nand pull-up
XL2A qbi o1b l2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ same as the set side, equal o loads
XL2B l2 qi vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ nand, 2x for the series stack
XL2C qbi o1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ same as the set side, equal o loads
XL2D qbi qi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ nand pull-up
* output buffer
XQN q qbi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ isolates the latch from the bridge
XQP q qbi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ 2x nmos width, equal edges
CW5 q vss 10f $ wire load estimate
.ends
