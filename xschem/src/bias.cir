.subckt bias ibias ib1 ib2 ib3 ib4 idac ia1 ia2 irst vdd vss
* nmos reference, self-cascode
XMN0 ibias ibias xr vss sg13_lv_nmos w=20u l=4u ng=2 m=8 $ 20x lower W/L, holds xr near 0.1 V
XMN0L xr ibias vss vss sg13_lv_nmos w=2.5u l=10u ng=1 m=8 $ 8 units of 125 nA, long L
CW1 ibias vss 10f $ wire load estimate
* nmos sinks, same stack as the reference
XMNP pg ibias xp vss sg13_lv_nmos w=20u l=4u ng=2 m=8 $ cascode, keeps 5% to 0.15 V
XMNPL xp ibias vss vss sg13_lv_nmos w=2.5u l=10u ng=1 m=8 $ 8 units, 1 uA, so pg settles within 1 us of the ramp
XMND idac ibias xd vss sg13_lv_nmos w=20u l=4u ng=2 m=8 $ cascode
XMNDL xd ibias vss vss sg13_lv_nmos w=2.5u l=10u ng=1 m=8 $ 8 units, idac 1 uA for the dac6 line
XMNA1 ia1 ibias xa1 vss sg13_lv_nmos w=18.96u l=4u ng=2 m=3 $ cascode, scaled with its lower device
XMNA1L xa1 ibias vss vss sg13_lv_nmos w=2.37u l=10u ng=1 m=3 $ W trimmed in sim, 0.35 uA for the 1:1 diode
XMNA2 ia2 ibias xa2 vss sg13_lv_nmos w=9.48u l=4u ng=2 m=3 $ cascode, half width
XMNA2L xa2 ibias vss vss sg13_lv_nmos w=1.185u l=10u ng=1 m=3 $ half of ia1, 0.175 uA
* pmos sources
XMP0 pg pg vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=8 $ diode, 8 units of 125 nA
XMP1 ib1 pg vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=8 $ 8 units, 1.0 uA
XMP2 ib2 pg vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=14 $ 14 units, 1.75 uA
XMP3 ib3 pg vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=4 $ 4 units, 0.5 uA
XMP4 ib4 pg vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=5 $ 5 units, 0.625 uA
XMP5 irst pg vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=1 $ 1 unit, 125 nA for the reset sequencer
CW2 pg vss 10f $ wire load estimate
* gate line filters
XCF1 ibias vss cap_cmim w=36u l=36u m=1 $ 2 pF, keeps clock kicks off the reference gate line
XCF2 pg vss cap_cmim w=36u l=36u m=1 $ 2 pF to vss, so pg starts low and the sources start at once
.ends
