.subckt adac3 c0 c1 c2 iref iout vdd vss
* reference diode
XMREF iref iref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=8 $ 8 sub-units, one iref unit
XCS iref vss cap_cmim w=40u l=40u m=1 $ 2.4 pF, holds the line low in the supply ramp so it starts from below
CW1 iref vss 5f $ wire load estimate
* switch drivers
XMI0N c0b c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XMI0P c0b c0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 $ L 0.5u, low off current
XMI1N c1b c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XMI1P c1b c1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 $ L 0.5u, low off current
XMI2N c2b c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ min L, lowest off current
XMI2P c2b c2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 $ L 0.5u, low off current
* binary sources
XMU0 n0 iref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=8 $ 1x iref, matches the diode
XMU1 n1 iref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=16 $ 2x iref
XMU2 n2 iref vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=32 $ 4x iref
* series switches, static code so no dump path
XMS0 iout c0b n0 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 $ L 0.5u, nA off current at code 0
XMS1 iout c1b n1 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2 $ m scales with weight
XMS2 iout c2b n2 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=4 $ m scales with weight
CW2 iout vss 5f $ wire load estimate
.ends
