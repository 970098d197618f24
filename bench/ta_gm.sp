TA transconductance, describing-function compression and tail headroom of the ddta cell

.param vcm={vdd/2} amp=2m

* supplies, bias and stimulus
vdd vdd 0 {vdd}
vref ref 0 {vcm}
iib vdd ib 1u
iset vdd iset 1.8u
* reset held through the operating point and released at a zero crossing of the tone, as on
* the chip; without it the operating point of the floating gates fails at reltol 1e-5 and
* ngspice starts from a transient op with the class-AB gate 0.2 V high
vrst rst 0 pwl(0 {vdd} 1.99u {vdd} 2.01u 0)
vsig sig 0 dc {vcm} sin({vcm} {amp} 250k 0 0 0)
rsig sig yp1 1k

* o held at vcm, so i(vo) is the output current
vo o 0 {vcm}
xdut yp1 ref ref ref w ref w o iset ib rst vdd 0 ddta

.option method=gear reltol=1e-5

.control
set num_threads=1

* tail headroom at 1.8 uA, worst of the three tail cascodes
op
let m_outer_a=v(xdut.ta_sa)-v(xdut.ta_ta)-@n.xdut.xm74.nsg13_lv_nmos[vdss]
let m_outer_b=v(xdut.ta_sb)-v(xdut.ta_tb)-@n.xdut.xm76.nsg13_lv_nmos[vdss]
let m_centre=v(xdut.ta_sc)-v(xdut.ta_tc)-@n.xdut.xm75.nsg13_lv_nmos[vdss]
let tail_margin_mv=1e3*min(m_outer_a,min(m_outer_b,m_centre))
echo "tail_margin_mv = $&tail_margin_mv"

* gm as the fundamental of Io over that of w - ref, four whole periods after two
* small signal at 1.8 uA
alterparam amp=2m
reset
alter iset dc=1.8u
tran 4n 24u 0 4n
let vin_diff=v(w)-v(ref)
let is1=i(vo)*sin(2*pi*250e3*time)
let ic1=i(vo)*cos(2*pi*250e3*time)
let vs1=vin_diff*sin(2*pi*250e3*time)
let vc1=vin_diff*cos(2*pi*250e3*time)
meas tran ias integ is1 from=8u to=24u
meas tran iac integ ic1 from=8u to=24u
meas tran vas integ vs1 from=8u to=24u
meas tran vac integ vc1 from=8u to=24u
let g=sqrt(ias^2+iac^2)/sqrt(vas^2+vac^2)
set gm_small_1=$&g
* 86 mV at 1.8 uA
alterparam amp=86m
reset
alter iset dc=1.8u
tran 4n 24u 0 4n
let vin_diff=v(w)-v(ref)
let is1=i(vo)*sin(2*pi*250e3*time)
let ic1=i(vo)*cos(2*pi*250e3*time)
let vs1=vin_diff*sin(2*pi*250e3*time)
let vc1=vin_diff*cos(2*pi*250e3*time)
meas tran ias integ is1 from=8u to=24u
meas tran iac integ ic1 from=8u to=24u
meas tran vas integ vs1 from=8u to=24u
meas tran vac integ vc1 from=8u to=24u
let g=sqrt(ias^2+iac^2)/sqrt(vas^2+vac^2)
set gm_tone_1=$&g
* small signal at 7.2 uA
alterparam amp=2m
reset
alter iset dc=7.2u
tran 4n 24u 0 4n
let vin_diff=v(w)-v(ref)
let is1=i(vo)*sin(2*pi*250e3*time)
let ic1=i(vo)*cos(2*pi*250e3*time)
let vs1=vin_diff*sin(2*pi*250e3*time)
let vc1=vin_diff*cos(2*pi*250e3*time)
meas tran ias integ is1 from=8u to=24u
meas tran iac integ ic1 from=8u to=24u
meas tran vas integ vs1 from=8u to=24u
meas tran vac integ vc1 from=8u to=24u
let g=sqrt(ias^2+iac^2)/sqrt(vas^2+vac^2)
set gm_small_4=$&g
* 22 mV at 7.2 uA
alterparam amp=22m
reset
alter iset dc=7.2u
tran 4n 24u 0 4n
let vin_diff=v(w)-v(ref)
let is1=i(vo)*sin(2*pi*250e3*time)
let ic1=i(vo)*cos(2*pi*250e3*time)
let vs1=vin_diff*sin(2*pi*250e3*time)
let vc1=vin_diff*cos(2*pi*250e3*time)
meas tran ias integ is1 from=8u to=24u
meas tran iac integ ic1 from=8u to=24u
meas tran vas integ vs1 from=8u to=24u
meas tran vac integ vc1 from=8u to=24u
let g=sqrt(ias^2+iac^2)/sqrt(vas^2+vac^2)
set gm_tone_4=$&g

let gm_us=1e6*$gm_small_1
let gm_drop_86mv_pct=100*(1-$gm_tone_1/$gm_small_1)
let gm_drop_22mv_pct=100*(1-$gm_tone_4/$gm_small_4)
let gm_ratio=$gm_small_4/$gm_small_1
echo "gm_us = $&gm_us"
echo "gm_drop_86mv_pct = $&gm_drop_86mv_pct"
echo "gm_drop_22mv_pct = $&gm_drop_22mv_pct"
echo "gm_ratio = $&gm_ratio"
.endc
.end
