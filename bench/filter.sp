Digshade filter: trim by AC phase at 250 kHz, then Q and input-referred noise

.include $ROOT/netlist/shadow_bpf.sp
.include $ROOT/netlist/digshade.sp

vsup   vdd    0  {vdd}
vmid   vcm    0  {vdd/2}
ibref  vdd    ibias  1u

* tone source through 1 kOhm
vsrc   tone   vcm  dc 0 ac 1
rsrc   tone   vin  1k

* comparator clock parked, reset released
vclk   clk    0  0
vrst   rst_n  0  {vdd}

* A1 at its default code 2, A2 code 0, unless a run sets them
.param a1_code = 2
.param a2_code = 0
va1_0  a1_0   0  {vdd * (a1_code - 2 * floor(a1_code / 2))}
va1_1  a1_1   0  {vdd * (floor(a1_code / 2) - 2 * floor(a1_code / 4))}
va1_2  a1_2   0  {vdd * floor(a1_code / 4)}
va2_0  a2_0   0  {vdd * (a2_code - 2 * floor(a2_code / 2))}
va2_1  a2_1   0  {vdd * (floor(a2_code / 2) - 2 * floor(a2_code / 4))}
va2_2  a2_2   0  {vdd * floor(a2_code / 4)}

* DAC code, set by the search below
vd0    d0     0  0
vd1    d1     0  0
vd2    d2     0  0
vd3    d3     0  0
vd4    d4     0  0
vd5    d5     0  0
vrnd   rnd    0  0

xdut   vin vcm ibias clk rst_n a1_0 a1_1 a1_2 a2_0 a2_1 a2_2
+      d0 d1 d2 d3 d4 d5 rnd bp lp hp q vdd 0 digshade
cbp    bp  0  0.5p
clp    lp  0  0.5p
chp    hp  0  0.5p

* Every operating point starts from nodesets that bench/seed_op.py finds for the deck at its DAC
* code, because ngspice's own stepping can't reach it at slow_cold. The circuit is sourced anew for
* each code, with the same mismatch draws.
.control
shell python3 $ROOT/bench/seed_op.py
source seeded.sp
op
let high = v(vdd)
set high = "$&high"

* where the DC settles for good: the operating point is the state that the pseudo-resistors reach
* after milliseconds, so an offset that walks a node towards a rail shows here
let offsets = vector(5)
let offsets[0] = abs(v(hp) - v(vcm))
let offsets[1] = abs(v(bp) - v(vcm))
let offsets[2] = abs(v(lp) - v(vcm))
let offsets[3] = abs(v(xdut.xfilter.bp1) - v(vcm))
let offsets[4] = abs(v(xdut.xfilter.lp1) - v(vcm))
let dc_offset_mv = 1e3 * vecmax(offsets)
echo "dc_offset_mv = $&dc_offset_mv"

* successive approximation on the phase of bp at 250 kHz, as the calibration decides;
* the search state lives in shell variables because each ac run opens a new plot and each code
* sources a new circuit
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
    ac lin 1 250k 250k
    let phase = ph(v(bp))
    if phase < 0
      set code = $trial
    end
    let half = floor($weight / 2)
    set weight = "$&half"
  end
end

* the last pass above set the trimmed code; add the half unit, as after DONE
shell python3 $ROOT/bench/seed_op.py vd5=$d5 vd4=$d4 vd3=$d3 vd2=$d2 vd1=$d1 vd0=$d0 vrnd=$high
source seeded.sp
echo "trim_code = $code"

* Q from the -3 dB points: f0 = sqrt(f_lo f_hi) holds exactly for a second-order bandpass
ac lin 2001 100k 600k
meas ac peak_db max vdb(bp)
let edge_db = peak_db - 3.0103
meas ac f_lo when vdb(bp) = edge_db rise=1
meas ac f_hi when vdb(bp) = edge_db fall=1
let f0 = sqrt(f_lo * f_hi)
let q = f0 / (f_hi - f_lo)
let f0_khz = f0 / 1e3
echo "f0_khz = $&f0_khz"
echo "q = $&q"

* input-referred noise over the channel
noise v(bp) vsrc lin 201 150k 350k 1
let vn_in_uvrms = inoise_total * 1e6
echo "vn_in_uvrms = $&vn_in_uvrms"
print all > noise_totals.txt
.endc
.end
