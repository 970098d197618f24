.subckt dac6 d0 d1 d2 d3 d4 d5 rnd iref iset1 iset2 vdd vss
* reference diode
XMREF iref iref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=108 $ 108 units on idac 1 uA, same density, line settles 4x faster
XCS iref vss cap_cmim w=50u l=50u m=2 $ 7.5 pF, holds the line low in the supply ramp so it starts from below
CW1 iref vss 20f $ wire load estimate
* switch drivers
XMId0 d0b d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XMIPd0 d0b d0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 $ L 0.5u, low off current
XMJd0 d0p d0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XMJPd0 d0p d0b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 $ L 0.5u, low off current
XMId1 d1b d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XMIPd1 d1b d1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 $ L 0.5u, low off current
XMJd1 d1p d1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XMJPd1 d1p d1b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 $ L 0.5u, low off current
XMId2 d2b d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XMIPd2 d2b d2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 $ L 0.5u, low off current
XMJd2 d2p d2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XMJPd2 d2p d2b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 $ L 0.5u, low off current
XMId3 d3b d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XMIPd3 d3b d3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 $ L 0.5u, low off current
XMJd3 d3p d3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XMJPd3 d3p d3b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 $ L 0.5u, low off current
XMId4 d4b d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XMIPd4 d4b d4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 $ L 0.5u, low off current
XMJd4 d4p d4b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XMJPd4 d4p d4b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 $ L 0.5u, low off current
XMId5 d5b d5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XMIPd5 d5b d5 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 $ L 0.5u, low off current
XMJd5 d5p d5b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XMJPd5 d5p d5b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 $ L 0.5u, low off current
XMIrnd rndb rnd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XMIPrnd rndb rnd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 $ L 0.5u, low off current
XMJrnd rndp rndb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XMJPrnd rndp rndb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 $ L 0.5u, low off current
* iset1 array, 9.3 nA unit
XMU1F n1f iref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=56 $ 56 fixed units set the range floor
XMS1F iset1 vss n1f vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=56 $ always on, same drop as a switch
XMU1d0 n1d0 iref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=1 $ 1 unit, one draw per m
XMS1d0 iset1 d0b n1d0 vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=1 $ m scales with weight, equal vds
XMD1d0 vss d0p n1d0 vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=1 $ dump, matches the output switch
XMU1d1 n1d1 iref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=2 $ 2 units, one draw per m
XMS1d1 iset1 d1b n1d1 vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=2 $ m scales with weight, equal vds
XMD1d1 vss d1p n1d1 vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=2 $ dump, matches the output switch
XMU1d2 n1d2 iref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=4 $ 4 units, one draw per m
XMS1d2 iset1 d2b n1d2 vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=4 $ m scales with weight, equal vds
XMD1d2 vss d2p n1d2 vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=4 $ dump, matches the output switch
XMU1d3 n1d3 iref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=8 $ 8 units, one draw per m
XMS1d3 iset1 d3b n1d3 vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=8 $ m scales with weight, equal vds
XMD1d3 vss d3p n1d3 vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=8 $ dump, matches the output switch
XMU1d4 n1d4 iref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=16 $ 16 units, one draw per m
XMS1d4 iset1 d4b n1d4 vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=16 $ m scales with weight, equal vds
XMD1d4 vss d4p n1d4 vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=16 $ dump, matches the output switch
XMU1d5 n1d5 iref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=32 $ 32 units, one draw per m
XMS1d5 iset1 d5b n1d5 vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=32 $ m scales with weight, equal vds
XMD1d5 vss d5p n1d5 vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=32 $ dump, matches the output switch
XMU1rnd n1rnd iref vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1 $ half unit
XMS1rnd iset1 rndb n1rnd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1 $ half width, same density
XMD1rnd vss rndp n1rnd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1 $ dump, matches the output switch
CW2 iset1 vss 10f $ wire load estimate
* iset2 array, 18.5 nA unit, twice iset1 for TA2
XMU2F n2f iref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=112 $ 56 fixed units set the range floor
XMS2F iset2 vss n2f vdd sg13_lv_pmos w=0.6u l=1u ng=1 m=56 $ always on, same drop as a switch
XMU2d0 n2d0 iref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=2 $ 1 unit, one draw per m
XMS2d0 iset2 d0b n2d0 vdd sg13_lv_pmos w=0.6u l=1u ng=1 m=1 $ m scales with weight, equal vds
XMD2d0 vss d0p n2d0 vdd sg13_lv_pmos w=0.6u l=1u ng=1 m=1 $ dump, matches the output switch
XMU2d1 n2d1 iref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=4 $ 2 units, one draw per m
XMS2d1 iset2 d1b n2d1 vdd sg13_lv_pmos w=0.6u l=1u ng=1 m=2 $ m scales with weight, equal vds
XMD2d1 vss d1p n2d1 vdd sg13_lv_pmos w=0.6u l=1u ng=1 m=2 $ dump, matches the output switch
XMU2d2 n2d2 iref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=8 $ 4 units, one draw per m
XMS2d2 iset2 d2b n2d2 vdd sg13_lv_pmos w=0.6u l=1u ng=1 m=4 $ m scales with weight, equal vds
XMD2d2 vss d2p n2d2 vdd sg13_lv_pmos w=0.6u l=1u ng=1 m=4 $ dump, matches the output switch
XMU2d3 n2d3 iref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=16 $ 8 units, one draw per m
XMS2d3 iset2 d3b n2d3 vdd sg13_lv_pmos w=0.6u l=1u ng=1 m=8 $ m scales with weight, equal vds
XMD2d3 vss d3p n2d3 vdd sg13_lv_pmos w=0.6u l=1u ng=1 m=8 $ dump, matches the output switch
XMU2d4 n2d4 iref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=32 $ 16 units, one draw per m
XMS2d4 iset2 d4b n2d4 vdd sg13_lv_pmos w=0.6u l=1u ng=1 m=16 $ m scales with weight, equal vds
XMD2d4 vss d4p n2d4 vdd sg13_lv_pmos w=0.6u l=1u ng=1 m=16 $ dump, matches the output switch
XMU2d5 n2d5 iref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=64 $ 32 units, one draw per m
XMS2d5 iset2 d5b n2d5 vdd sg13_lv_pmos w=0.6u l=1u ng=1 m=32 $ m scales with weight, equal vds
XMD2d5 vss d5p n2d5 vdd sg13_lv_pmos w=0.6u l=1u ng=1 m=32 $ dump, matches the output switch
XMU2rnd n2rnd iref vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=2 $ half unit
XMS2rnd iset2 rndb n2rnd vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=1 $ half width, same density
XMD2rnd vss rndp n2rnd vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=1 $ dump, matches the output switch
CW3 iset2 vss 10f $ wire load estimate
.ends
