Digshade DDA loops, opened one at a time inside the filter, at the trimmed code

* Same wiring as netlist/shadow_bpf.sp, with each DDA loop opened between w and fb. A large inductor
* closes every loop at DC, so the operating point is the filter's own, and a large capacitor feeds
* the test signal into fb. Each w keeps a replica of the fb branch, so it sees the load of the
* closed loop.

vsup   vdd    0  {vdd}
vmid   vcm    0  {vdd/2}
ibref  vdd    ibias  1u

* filter input through 1 kOhm, reset released
vsrcac tone   vcm  dc 0 ac 0
rsrc   tone   vin  1k
vrst   rst    0  0

* bias, DAC and shadow DACs as in the IP, code set by the search below
vd0    d0     0  0
vd1    d1     0  0
vd2    d2     0  0
vd3    d3     0  0
vd4    d4     0  0
vd5    d5     0  0
vrnd   rnd    0  0
va1_0  a1_0   0  0
va1_1  a1_1   0  {vdd}
* A1 code 2, A2 code 0
va1_2  a1_2   0  0
va2_0  a2_0   0  0
va2_1  a2_1   0  0
va2_2  a2_2   0  0

xbias  ibias ib1 ib2 ib3 ib4 idac ia1 ia2 irst vdd 0 bias
xdac   d0 d1 d2 d3 d4 d5 rnd idac iset1 iset2 vdd 0 dac6
xa1    a1_0 a1_1 a1_2 ia1 iset3 vdd 0 adac3
xa2    a2_0 a2_1 a2_2 ia2 iset4 vdd 0 adac3

* the four DDTAs
*        yp1  yp2  yn1  yn2  fb   ref  w    o    iset  ib  rst vdd vss
xddta1   vr   lp1  vin  bp1  fb1  vcm  hp   bp1  iset1 ib1 rst vdd 0   ddta
xddta2   vcm  vcm  bp1  bp1  fb2  vcm  bp   lp1  iset2 ib2 rst vdd 0   ddta
xddta3   bp1  vcm  vcm  vcm  fb3  vcm  w3   vr   iset3 ib3 rst vdd 0   ddta
xddta4   vcm  vcm  lp1  vcm  fb4  vcm  lp   vr   iset4 ib4 rst vdd 0   ddta

* integrator capacitors and R1, as in the filter
xc1      bp1  0  cap_cmim w=32.7u l=32.7u m=8
xc2      lp1  0  cap_cmim w=22.9u l=22.9u m=2
xr1      vr   vcm  0 rppd w=1u l=77u m=1 b=0

* comparator hold on bp, clock parked, and the rated loads
vclk   clk    0  0
xcmp   clk bp q vdd 0 cmp
cbp    bp   0  0.5p
clp    lp   0  0.5p
chp    hp   0  0.5p

* loop openings
lb1    hp   fb1  1e5
cb1    fb1  inj1 1
vinj1  inj1 0    dc 0 ac 0
lb2    bp   fb2  1e5
cb2    fb2  inj2 1
vinj2  inj2 0    dc 0 ac 0
lb3    w3   fb3  1e5
cb3    fb3  inj3 1
vinj3  inj3 0    dc 0 ac 0
lb4    lp   fb4  1e5
cb4    fb4  inj4 1
vinj4  inj4 0    dc 0 ac 0

* Replica of the fb branch on each w. C6 feeds a node that carries C4, C5, a copy of the pair's
* gate and a biased element to ref, as the minus gate does. It joins w only while that loop is open.
* The copy's channel sits in inversion, so it loads w a little more than M2 does. Its sink hangs
* on the instance's ib diode, since only the load at MHz matters here.
.subckt fb_replica w ref ib vdd vss
xcf    w    gate  cap_cmim w=18.26u l=18.26u m=1
xcn1   gate ref   cap_cmim w=18.26u l=18.26u m=1
xcn2   gate ref   cap_cmim w=18.26u l=18.26u m=1
xmg    vss  gate  vss vss sg13_lv_nmos w=8u l=1u ng=1 m=4
xms1   ref  bias  mid mid sg13_lv_pmos w=0.5u l=4u ng=1 m=1
xms2   gate bias  mid mid sg13_lv_pmos w=0.5u l=4u ng=1 m=1
xmf    vdd  mid   bias vss sg13_lv_nmos w=0.15u l=20u ng=1 m=1
xmk    bias ib    vss vss sg13_lv_nmos w=0.15u l=20u ng=1 m=1
xcs1   mid  ref   cap_cmim w=10u l=10u m=1
xcs2   mid  gate  cap_cmim w=10u l=10u m=1
xcb    bias mid   cap_cmim w=8u l=8u m=1
.ends fb_replica
rrep1  hp   rep1 1e12
xrep1  rep1 vcm  ib1 vdd 0  fb_replica
rrep2  bp   rep2 1e12
xrep2  rep2 vcm  ib2 vdd 0  fb_replica
rrep3  w3   rep3 1e12
xrep3  rep3 vcm  ib3 vdd 0  fb_replica
rrep4  lp   rep4 1e12
xrep4  rep4 vcm  ib4 vdd 0  fb_replica


* Every operating point starts from nodesets that bench/seed_op.py finds for the deck at its DAC
* code and with its loop opened, because ngspice's own stepping can't reach it at slow_cold. The
* circuit is sourced anew for each, with the same mismatch draws, so the AC settings follow it.
.control
shell python3 $ROOT/bench/seed_op.py
source seeded.sp
op
let high = v(vdd)
set high = "$&high"

* Trim code by the phase of bp at 250 kHz, as the filter bench finds it. The loops are closed for
* this by shrinking the openings.
set code = 0
set weight = 32
repeat 7
  if $weight >= 1
    let trial = $code + $weight
  else
    let trial = $code
  end
  set trial = "$&trial"
  let level = (floor($trial / 32) - 2 * floor($trial / 64)) * $high
  set d5 = "$&level"
  let level = (floor($trial / 16) - 2 * floor($trial / 32)) * $high
  set d4 = "$&level"
  let level = (floor($trial / 8) - 2 * floor($trial / 16)) * $high
  set d3 = "$&level"
  let level = (floor($trial / 4) - 2 * floor($trial / 8)) * $high
  set d2 = "$&level"
  let level = (floor($trial / 2) - 2 * floor($trial / 4)) * $high
  set d1 = "$&level"
  let level = ($trial - 2 * floor($trial / 2)) * $high
  set d0 = "$&level"
  if $weight >= 1
    shell python3 $ROOT/bench/seed_op.py vd5=$d5 vd4=$d4 vd3=$d3 vd2=$d2 vd1=$d1 vd0=$d0
    source seeded.sp
    foreach ta 1 2 3 4
      alter lb{$ta} = 1e-12
      alter cb{$ta} = 1e-21
    end
    alter vsrcac acmag = 1
    ac lin 1 250k 250k
    let phase = ph(v(bp))
    if phase < 0
      set code = $trial
    end
    let half = floor($weight / 2)
    set weight = "$&half"
  end
end
echo "trim_code = $code"

* Open one loop at a time at the trimmed code with the half unit on, the other three closed, and
* measure it. The opened loop's replica of its fb branch is switched onto w.
set outputs = ( hp bp w3 lp )
set pms = ( )
set ugfs = ( )
foreach open 1 2 3 4
  shell python3 $ROOT/bench/seed_op.py vd5=$d5 vd4=$d4 vd3=$d3 vd2=$d2 vd1=$d1 vd0=$d0 vrnd=$high rrep{$open}=1e-3
  source seeded.sp
  foreach ta 1 2 3 4
    if $ta = $open
      alter vinj{$ta} acmag = 1
    else
      alter lb{$ta} = 1e-12
      alter cb{$ta} = 1e-21
    end
  end
  set out = $outputs[$open]
  ac dec 40 100k 1g
  let loop_db = db(-v($out) / v(fb{$open}))
  let loop_deg = 180 / pi * cph(-v($out) / v(fb{$open}))
  meas ac unity when loop_db = 0 fall = 1
  meas ac phase_at_unity find loop_deg when loop_db = 0 fall = 1
  let margin = 180 + phase_at_unity - 360 * floor((180 + phase_at_unity) / 360)
  let unity_mhz = unity / 1e6
  set pms = ( $pms "$&margin" )
  set ugfs = ( $ugfs "$&unity_mhz" )
end

let pmv = vector(4)
let ugv = vector(4)
let pmv[0] = $pms[1]
let pmv[1] = $pms[2]
let pmv[2] = $pms[3]
let pmv[3] = $pms[4]
let ugv[0] = $ugfs[1]
let ugv[1] = $ugfs[2]
let ugv[2] = $ugfs[3]
let ugv[3] = $ugfs[4]
let pm_ddta1_deg = pmv[0]
let pm_ddta2_deg = pmv[1]
let pm_ddta3_deg = pmv[2]
let pm_ddta4_deg = pmv[3]
let pm_deg = vecmin(pmv)
let worst = 0
let check = 0
repeat 4
  if pmv[check] = pm_deg
    let worst = check
  end
  let check = check + 1
end
let ugf_mhz = ugv[worst]
echo "pm_ddta1_deg = $&pm_ddta1_deg"
echo "pm_ddta2_deg = $&pm_ddta2_deg"
echo "pm_ddta3_deg = $&pm_ddta3_deg"
echo "pm_ddta4_deg = $&pm_ddta4_deg"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
