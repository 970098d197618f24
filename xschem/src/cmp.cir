.subckt cmp clk bp q vdd vss
* clock buffer
XI0N ckb clk vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 $ L 1u, edges of a few ns
XI0P ckb clk vdd vdd sg13_lv_pmos w=0.9u l=1u ng=1 m=1 $ 3x nmos width, equal edges
XCI0 ckb vss cap_cmim w=5.8u l=5.8u m=1 $ 50 fF, bounds the slew
XI1N ck ckb vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 $ same as XI0N
XI1P ck ckb vdd vdd sg13_lv_pmos w=0.9u l=1u ng=1 m=1 $ same as XI0P
XCI1 ck vss cap_cmim w=5.8u l=5.8u m=1 $ same as XCI0
CW1 clk vss 10f $ wire load estimate
* hold a, off at the falling edge, back on once the decision is latched
XTAN trka ckb vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 $ turn-off on the clock edge, slew bounded
XTAS ta1 vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=1 $ starves the turn-on
XTAC ta2 ckb ta1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ clock high
XTAD trka doneb ta2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ decision latched
XCTA trka vss cap_cmim w=5.8u l=5.8u m=1 $ 50 fF, bounds the slew
* hold b, off at the rising edge, back on once hold a is off
XTBN trkb ck vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 $ same as the a side
XTBS tb1 vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=1 $ same as the a side
XTBC tb2 ck tb1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ clock low
XTBD trkb trka tb2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ no overlap with hold a
XCTB trkb vss cap_cmim w=5.8u l=5.8u m=1 $ same as the a side
* strongarm reset, once hold a is off
XRS1 rst ck vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 $ nor, L 1u bounds the slew
XRS2 rst trka vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 $ nor, L 1u bounds the slew
XRS3 rs1 ck vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 m=1 $ weak pull-up, hold a goes off first
XRS4 rst trka rs1 vdd sg13_lv_pmos w=0.6u l=1u ng=1 m=1 $ weak pull-up, hold a goes off first
XCRS rst vss cap_cmim w=5.8u l=5.8u m=1 $ 50 fF, bounds the slew
* track and hold, identical on both sides so pedestal and kickback cancel
XRHA bp bpa vss rppd w=0.5u l=19u m=1 b=0 $ 10 kOhm, softens the charge step into bp when a hold reconnects
XSAN bpa trka ha vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 $ small for a small kick on bp
XCHA ha vss cap_cmim w=25u l=25u m=1 $ 0.94 pF, sets kT/C and the kick ratio
XRHB bp bpb vss rppd w=0.5u l=19u m=1 b=0 $ same as the a side
XSBN bpb trkb hb vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 $ same as the a side
XCHB hb vss cap_cmim w=25u l=25u m=1 $ same as the a side
CW2 bp vss 10f $ wire load estimate
CW3 ha vss 5f $ wire load estimate
CW4 hb vss 5f $ wire load estimate
* strongarm, pmos input, slow on purpose so that no self-timed node moves more than a few hundred mV in one 20 ns step, since a latch that flipped within one step made the PSP Newton iterate diverge
XMS ts vss vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=1 $ starved tail, bounds the output slew
XMC tc ckb ts vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ clock high
XMT te trkb tc vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ only once hold b is off
XME tail done te vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ off once the decision is latched
XMTR tail rst vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 $ holds tail at vss so the pair is off while b tracks
XM1 x1 hb tail vdd sg13_lv_pmos w=40u l=2.5u ng=4 m=1 $ 100 um2, 0.31 mV delvto sigma
XM2 x2 ha tail vdd sg13_lv_pmos w=40u l=2.5u ng=4 m=1 $ same as M1
XM3 o1 o2 x1 vdd sg13_lv_pmos w=1u l=10u ng=1 m=1 $ long latch, low gm for a slow regeneration
XM4 o2 o1 x2 vdd sg13_lv_pmos w=1u l=10u ng=1 m=1 $ same as M3
XM5 o1 o2 vss vss sg13_lv_nmos w=1u l=10u ng=1 m=1 $ long latch, low gm for a slow regeneration
XM6 o2 o1 vss vss sg13_lv_nmos w=1u l=10u ng=1 m=1 $ same as M5
XMR1 o1 rst vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 $ reset, L 1u bounds the slew
XMR2 o2 rst vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 $ reset, L 1u bounds the slew
XMR3 x1 rst vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 $ reset, L 1u bounds the slew
XMR4 x2 rst vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 $ reset, L 1u bounds the slew
* output difference past a threshold, each way, into its own pulled-up node, since an nmos sourced at o that drives a latch node conducts backwards whenever that node sits below o
XSP sb vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=1 $ starved pull-up
XSD sb o2 o1 vss sg13_lv_nmos w=0.3u l=10u ng=1 m=1 $ on once o2 leads o1 by a threshold
XRP rb vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=1 $ same as the sb side
XRD rb o1 o2 vss sg13_lv_nmos w=0.3u l=10u ng=1 m=1 $ same as the sb side
* decision flag, set by either sense, cleared while the clock is low
XF1 done sb vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1 $ set, beats the latch nmos
XF2 done rb vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1 $ set, beats the latch nmos
XFC done ckb vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 $ clear, beats the latch pmos
XFIP doneb done vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=1 $ starved latch
XFIN doneb done vss vss sg13_lv_nmos w=0.3u l=10u ng=1 m=1 $ starved latch
XFKP done doneb vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=1 $ starved latch
XFKN done doneb vss vss sg13_lv_nmos w=0.15u l=20u ng=1 m=1 $ weak, so either sense sets the flag
* slow reset once the decision is latched, so that a samples with the pair off as b does
XK1 o1 done vss vss sg13_lv_nmos w=0.3u l=10u ng=1 m=1 $ long, bounds the slew
XK2 o2 done vss vss sg13_lv_nmos w=0.3u l=10u ng=1 m=1 $ long, bounds the slew
XK3 x1 done vss vss sg13_lv_nmos w=0.3u l=10u ng=1 m=1 $ long, bounds the slew
XK4 x2 done vss vss sg13_lv_nmos w=0.3u l=10u ng=1 m=1 $ long, bounds the slew
XK5 tail done vss vss sg13_lv_nmos w=0.3u l=10u ng=1 m=1 $ long, bounds the slew
* sr latch of starved inverters, set by sb, reset by rb
XL1P qi qbi vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=1 $ long, starved latch
XL1N qi qbi vss vss sg13_lv_nmos w=0.15u l=20u ng=1 m=1 $ weak, so the set pmos wins
XL2P qbi qi vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=1 $ same as XL1P
XL2N qbi qi vss vss sg13_lv_nmos w=0.15u l=20u ng=1 m=1 $ same as XL1N
XLS qi sb vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1 $ set, beats the latch nmos
XLR qbi rb vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1 $ reset, same as the set side
* output buffer
XQN q qbi vss vss sg13_lv_nmos w=0.3u l=10u ng=1 m=1 $ starved, isolates the latch from the bridge
XQP q qbi vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=1 $ starved, isolates the latch from the bridge
CW5 q vss 10f $ wire load estimate
.ends
