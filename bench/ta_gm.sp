TA describing-function gm of the four ddta instances at their swings in the calibrated filter

* calibrated state at tt: DAC code 25 (81 units) with the half unit on, A1 code 2; TA4 at A2
* code 7, its highest pin code
.param dac_code = 25
.param a1_code = 2
.param a2_code = 7

* swings at f0 for the 20 mVpp tone and Q 5.75: hp and lp at Q vin, bp1 at Q vin / Q0, bp twice bp1
.param vin_peak = 10m
.param q_cold = 5.75
.param q_zero = 3.9
.param swing_hp = {q_cold * vin_peak}
.param swing_bp1 = {q_cold * vin_peak / q_zero}
.param swing_bp = {2 * q_cold * vin_peak / q_zero}
.param swing_lp = {q_cold * vin_peak}

* the tones run at this fraction of the swings; 0.1 for the small-signal reference
.param level = 1

.param vcm = {vdd/2}

* supply, mid-rail and bias reference
vsup   vdd    0  {vdd}
vmid   vcm    0  {vcm}
ibref  vdd    ibias  1u

* DAC and pin codes, static
vd0    d0     0  {vdd * (dac_code - 2 * floor(dac_code / 2))}
vd1    d1     0  {vdd * (floor(dac_code / 2) - 2 * floor(dac_code / 4))}
vd2    d2     0  {vdd * (floor(dac_code / 4) - 2 * floor(dac_code / 8))}
vd3    d3     0  {vdd * (floor(dac_code / 8) - 2 * floor(dac_code / 16))}
vd4    d4     0  {vdd * (floor(dac_code / 16) - 2 * floor(dac_code / 32))}
vd5    d5     0  {vdd * floor(dac_code / 32)}
vrnd   rnd    0  {vdd}
va1_0  a1_0   0  {vdd * (a1_code - 2 * floor(a1_code / 2))}
va1_1  a1_1   0  {vdd * (floor(a1_code / 2) - 2 * floor(a1_code / 4))}
va1_2  a1_2   0  {vdd * floor(a1_code / 4)}
va2_0  a2_0   0  {vdd * (a2_code - 2 * floor(a2_code / 2))}
va2_1  a2_1   0  {vdd * (floor(a2_code / 2) - 2 * floor(a2_code / 4))}
va2_2  a2_2   0  {vdd * floor(a2_code / 4)}

* bias and current DACs as in the IP
xbias     ibias ib1 ib2 ib3 ib4 idac ia1 ia2 irst vdd 0 bias
xdac      d0 d1 d2 d3 d4 d5 rnd idac iset1 iset2 vdd 0 dac6
xadac_a1  a1_0 a1_1 a1_2 ia1 iset3 vdd 0 adac3
xadac_a2  a2_0 a2_1 a2_2 ia2 iset4 vdd 0 adac3

* Reset is held through the operating point and released at a zero crossing of the tone, as on
* the chip. The MIGD gates have no DC path strong enough for Newton without it.
vrst   rst_src 0  pwl(0 {vdd} 1.99u {vdd} 2.01u 0)
rrst   rst_src rst 1k

* tones through 1 kOhm
vsig1  sig1   0  dc {vcm} sin({vcm} {level * swing_hp} 250k 0 0 0)
vsig2  sig2   0  dc {vcm} sin({vcm} {level * swing_bp} 250k 0 0 0)
vsig3  sig3   0  dc {vcm} sin({vcm} {level * swing_bp1} 250k 0 0 0)
vsig4  sig4   0  dc {vcm} sin({vcm} {level * swing_lp} 250k 0 0 0)
rsig1  sig1   y1  1k
rsig2  sig2   y2  1k
rsig3  sig3   y3  1k
rsig4  sig4   y4  1k

* Each DDA follows its tone, so w swings as hp, bp, bp1 or lp does, and a zero-volt source in o
* reads the TA output current. In the filter TA1 and TA2 integrate onto C1 and C2, so their mean
* output current is zero and their inputs stay centred whatever DC the MIGD elements add to w. We
* keep that here by feeding o back to yn2 across a capacitor of about 8 us time constant. TA3 and
* TA4 drive R1, which closes no such loop, so their o sits at vcm and their w keeps that DC.
*        yp1 yp2 yn1 yn2 fb  ref w   o   iset   ib   rst vdd vss
xta1     y1  vcm vcm oc1 w1  vcm w1  o1  iset1  ib1  rst vdd 0   ddta
xta2     y2  vcm vcm oc2 w2  vcm w2  o2  iset2  ib2  rst vdd 0   ddta
xta3     y3  vcm vcm vcm w3  vcm w3  o3  iset3  ib3  rst vdd 0   ddta
xta4     y4  vcm vcm vcm w4  vcm w4  o4  iset4  ib4  rst vdd 0   ddta
vo1    o1     oc1  0
vo2    o2     oc2  0
vo3    o3     vcm  0
vo4    o4     vcm  0
cs1    oc1    vcm  40p
cs2    oc2    vcm  80p

* 0.5 pF on each w, the rated load of hp, bp and lp
cw1    w1     0  0.5p
cw2    w2     0  0.5p
cw3    w3     0  0.5p
cw4    w4     0  0.5p

.option method=gear reltol=1e-5

* the operating point starts from nodesets that bench/seed_op.py finds for the deck, because
* ngspice's own stepping can't reach it at every corner
.control
set num_threads=1
shell python3 $ROOT/bench/seed_op.py
source seeded.sp

* tail headroom, worst of the three tail stacks of the four TAs, and the tail currents, which the
* 1:1 iset diode makes equal to each iset
op
set sides = ( a b c )
set tail_devices = ( 74 76 75 )
let margins = vector(12)
set slot = 0
set tails = ( )
foreach ta 1 2 3 4
  foreach stack 1 2 3
    set side = $sides[$stack]
    set device = $tail_devices[$stack]
    let margins[$slot] = v(xta{$ta}.ta_s{$side}) - v(xta{$ta}.ta_t{$side}) - @n.xta{$ta}.xm{$device}.nsg13_lv_nmos[vdss]
    let next = $slot + 1
    set slot = "$&next"
  end
  let tail = 1e6 * (@n.xta{$ta}.xm51.nsg13_lv_nmos[ids] + @n.xta{$ta}.xm53.nsg13_lv_nmos[ids] + @n.xta{$ta}.xm52.nsg13_lv_nmos[ids])
  set tails = ( $tails "$&tail" )
  echo "ta{$ta}_tail_ua = $&tail"
end
let tail_margin_mv = 1e3 * vecmin(margins)
echo "tail_margin_mv = $&tail_margin_mv"

* The gm is the fundamental of the o current over that of w - vcm, taken over four whole periods
* once the release and the loops on TA1 and TA2 have settled. The first run is the small-signal
* reference at a tenth of each swing, where the compression is a hundredth of that at the swing.
* Results go to lists of shell variables, four for the small run and then four for the tone,
* because each transient opens a new plot.
set gms = ( )
set peaks = ( )
set means = ( )
set swings = ( )
foreach scale 0.1 1
  alterparam level = $scale
  reset
  tran 4n 56u 0 4n
  foreach ta 1 2 3 4
    let vin_diff = v(w$ta) - v(vcm)
    let iout = i(vo$ta)
    let is1 = iout * sin(2 * pi * 250e3 * time)
    let ic1 = iout * cos(2 * pi * 250e3 * time)
    let vs1 = vin_diff * sin(2 * pi * 250e3 * time)
    let vc1 = vin_diff * cos(2 * pi * 250e3 * time)
    meas tran ias integ is1 from=40u to=56u
    meas tran iac integ ic1 from=40u to=56u
    meas tran vas integ vs1 from=40u to=56u
    meas tran vac integ vc1 from=40u to=56u
    meas tran imean avg iout from=40u to=56u
    meas tran wmean avg vin_diff from=40u to=56u
    meas tran imax max iout from=40u to=56u
    meas tran imin min iout from=40u to=56u
    let g = sqrt(ias^2 + iac^2) / sqrt(vas^2 + vac^2)
    let up = imax - imean
    let down = imean - imin
    let peak = (up + down + abs(up - down)) / 2 / ($tails[$ta] * 1e-6)
    let swing = 2 * sqrt(vas^2 + vac^2) / 16e-6
    set gms = ( $gms "$&g" )
    set peaks = ( $peaks "$&peak" )
    set means = ( $means "$&wmean" )
    set swings = ( $swings "$&swing" )
  end
end

* a rectified offset can raise the apparent gm as well as lower it, so the change is unsigned;
* the swing that each TA saw is a little low on TA1 and TA2 with their loops, and the w shift is
* the DC that the MIGD elements add to w at the swing, against the small-signal run
foreach ta 1 2 3 4
  let tone = $ta + 4
  set tone = "$&tone"
  let gm_us = 1e6 * $gms[$ta]
  let change_pct = 100 * abs(1 - $gms[$tone] / $gms[$ta])
  let swing_mv = 1e3 * $swings[$tone]
  let shift_mv = 1e3 * ($means[$tone] - $means[$ta])
  echo "ta{$ta}_gm_us = $&gm_us"
  echo "ta{$ta}_gm_change_pct = $&change_pct"
  echo "ta{$ta}_swing_mv = $&swing_mv"
  echo "ta{$ta}_w_shift_mv = $&shift_mv"
  echo "ta{$ta}_peak_to_tail = $peaks[$tone]"
end
.endc
.end
