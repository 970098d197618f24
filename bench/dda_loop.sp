DDA unity-gain loop, broken at fb, phase margin at ib 1.0, 0.5 and 1.75 uA

vsup vdd 0 {vdd}
vcm ref 0 {vdd/2}
vrst rst 0 0
vinj inj 0 dc 0 ac 1

* ib 1.0 uA
ib1 vdd ib1 1.0u
is1 vdd is1 1u
xdut1 ref ref ref ref fb1 ref w1 o1 is1 ib1 rst vdd 0 ddta
ro1 o1 ref 1g
cl1 w1 0 0.5p
cn1 w1 0 0.5p
lb1 w1 fb1 1e5
cb1 fb1 inj 1m

* ib 0.5 uA
ib2 vdd ib2 0.5u
is2 vdd is2 1u
xdut2 ref ref ref ref fb2 ref w2 o2 is2 ib2 rst vdd 0 ddta
ro2 o2 ref 1g
cl2 w2 0 0.5p
cn2 w2 0 0.5p
lb2 w2 fb2 1e5
cb2 fb2 inj 1m

* ib 1.75 uA
ib3 vdd ib3 1.75u
is3 vdd is3 1u
xdut3 ref ref ref ref fb3 ref w3 o3 is3 ib3 rst vdd 0 ddta
ro3 o3 ref 1g
cl3 w3 0 0.5p
cn3 w3 0 0.5p
lb3 w3 fb3 1e5
cb3 fb3 inj 1m

* the default iteration limit stops the op at slow_cold
.option itl1=1000 itl6=500

* starting guesses only: the MIGD gates sit only on GOhm pseudo-resistors, and without a hint the
* op fails at slow_cold
.nodeset v(xdut1.dda_g1)={vdd/2} v(xdut1.dda_g2)={vdd/2} v(w1)={vdd/2} v(fb1)={vdd/2} v(xdut1.dda_g7)=0.3
.nodeset v(xdut2.dda_g1)={vdd/2} v(xdut2.dda_g2)={vdd/2} v(w2)={vdd/2} v(fb2)={vdd/2} v(xdut2.dda_g7)=0.3
.nodeset v(xdut3.dda_g1)={vdd/2} v(xdut3.dda_g2)={vdd/2} v(w3)={vdd/2} v(fb3)={vdd/2} v(xdut3.dda_g7)=0.3

.control
op
ac dec 50 10k 1g

let t1 = -v(w1)/v(fb1)
let t2 = -v(w2)/v(fb2)
let t3 = -v(w3)/v(fb3)
let m1 = db(t1)
let m2 = db(t2)
let m3 = db(t3)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
let p3 = 180/pi*cph(t3)

meas ac u1 when m1=0 fall=1
meas ac u2 when m2=0 fall=1
meas ac u3 when m3=0 fall=1
meas ac ph1 find p1 when m1=0 fall=1
meas ac ph2 find p2 when m2=0 fall=1
meas ac ph3 find p3 when m3=0 fall=1

let pmv = vector(3)
let pmv[0] = 180 + ph1
let pmv[1] = 180 + ph2
let pmv[2] = 180 + ph3
let pm = vecmin(pmv)
let ugf = u1/1e6
let pm_ib1p0 = pmv[0]
let pm_ib0p5 = pmv[1]
let pm_ib1p75 = pmv[2]
echo "pm_ib1p0 = $&pm_ib1p0"
echo "pm_ib0p5 = $&pm_ib0p5"
echo "pm_ib1p75 = $&pm_ib1p75"
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
.endc
.end
