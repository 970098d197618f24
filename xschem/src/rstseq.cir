.subckt rstseq rst irst rst_q vdd vss
* bias from irst
XMNB irst irst vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1 $ diode for the 125 nA unit from bias
XMNP pbs irst vss vss sg13_lv_nmos w=0.15u l=20u ng=1 m=1 $ a few nA into the pmos diode
XMPD pbs pbs vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 m=1 $ pmos line for the loads below
* ramp, held at vss in reset
XMSW ramp rst vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 $ empties XCR while rst is high
XMPC ramp vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 m=1 $ long pmos, weak at slow_cold so the ramp is slowest there
XCR ramp vss cap_cmim w=20u l=20u m=1 $ 0.6 pF, about 1.3 us at tt
* threshold at an nmos VT, lower at fast_hot
XMPL det pbs vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 m=2 $ 7.5 nA load, about three times the leakage on det at fast_hot
XMNT det ramp vss vss sg13_lv_nmos w=0.3u l=4u ng=1 m=1 $ trips near its VT, L 4u for low leakage and a slow det
XCD det vdd cap_cmim w=5.8u l=5.8u m=1 $ 50 fF to vdd, det follows the supply ramp
* Schmitt, slew bounded
XM1 p1 det vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=1 $ L 1u, slow edges
XM2 rst_q det p1 vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=1 $ as XM1
XM3 p1 rst_q vss vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=1 $ feedback
XM4 n1 det vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 $ as XM1
XM5 rst_q det n1 vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 $ as XM1
XM6 n1 rst_q vdd vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 $ feedback
XCQ rst_q vss cap_cmim w=5.8u l=5.8u m=1 $ 50 fF, rst_q starts low and moves over several steps
* idle bias of the inner nodes
XMP1 p1 pbs vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 m=1 $ a few nA, holds p1
XMN1 n1 irst vss vss sg13_lv_nmos w=0.15u l=20u ng=1 m=1 $ a few nA, holds n1
.ends
