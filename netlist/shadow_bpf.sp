* Digshade shadow bandpass: four MI-DDTAs, C1, C2 and R1

.subckt shadow_bpf vin vcm bp lp hp iset1 iset2 iset3 iset4 ib1 ib2 ib3 ib4 rst vdd vss

* biquad: DDTA1 integrates onto C1, DDTA2 onto C2
* DDTA2 takes bp1 on both minus inputs, so bp = -2 bp1 and TA2 needs half the gm; its DDA noise then
* sees a signal gain of two
*        yp1  yp2  yn1  yn2  fb   ref  w    o    iset  ib  rst vdd vss
xddta1   vr   lp1  vin  bp1  hp   vcm  hp   bp1  iset1 ib1 rst vdd vss ddta
xddta2   vcm  vcm  bp1  bp1  bp   vcm  bp   lp1  iset2 ib2 rst vdd vss ddta

* shadow amplifiers A1 = gm3 R1 and A2 = gm4 R1 share R1
xddta3   bp1  vcm  vcm  vcm  w3   vcm  w3   vr   iset3 ib3 rst vdd vss ddta
xddta4   vcm  vcm  lp1  vcm  lp   vcm  lp   vr   iset4 ib4 rst vdd vss ddta

* integrator capacitors: 12.9 and 1.7 pF drawn, about 14 and 2.4 pF with the MIGD inputs and TA
* outputs on each node
xc1      bp1  vss  cap_cmim w=32.7u l=32.7u m=8
xc2      lp1  vss  cap_cmim w=22.9u l=22.9u m=2

* R1, 20 kOhm: 77 squares of 260 Ohm
xr1      vr   vcm  vss rppd w=1u l=77u m=1 b=0

.ends shadow_bpf
