Digshade comparator with its holds: decisions over a ramp of input differences

* Each cycle holds bp at the falling edge and steps it by delta before the next rising edge.
* Edges 0 and 1 settle the cell, edges 2 to 9 take +30, -30, +0.3 and -0.3 mV twice, and
* edges 10 to 70 ramp delta from -3 to +3 mV in 0.1 mV steps.

* supply and mid-rail from 0, so the operating point is the unpowered cell
vsup   vdd    0  pwl(0 0 1u {vdd})
vmid   vcm    0  pwl(0 0 1u {vdd/2})

* reference clock through 1 kOhm, rising edges at 4 us and every 4 us after
vclk   clk_src 0 pulse(0 {vdd} {4u - 2.5n} 5n 5n {2u - 5n} 4u)
rclk   clk_src clk 1k

* delta is applied from 0.9 us before each rising edge to 1 us after it, with 100 ns edges
vwin   window 0  pulse(0 1 3u 100n 100n {2u - 100n} 4u)
bedge  edge   0  v = floor((time - 2u) / 4u)
bcheck check  0  v = (v(edge) - 2 - 4 * floor((v(edge) - 2) / 4) < 2 ? 30m : 0.3m)
+                   * (v(edge) - 2 * floor(v(edge) / 2) < 0.5 ? 1 : -1)
bdelta delta  0  v = v(edge) < 2 ? 30m : (v(edge) < 10 ? v(check) : -3m + 0.1m * (v(edge) - 10))
bsrc   bp_src 0  v = v(vcm) + v(window) * v(delta)

* bp comes from DDTA2's class-AB output with the rated 0.5 pF next stage
rsrc   bp_src bp 1k
cbp    bp     0  0.5p

xdut   clk bp q vdd 0 cmp

.options method=gear
.save v(q) v(bp) v(bp_src) v(vdd) i(vsup)

.control
tran 10n 286u 0 10n
meas tran idd_mean avg i(vsup) from=40u to=284u
let idd_ua = -idd_mean * 1e6
echo "idd_ua = $&idd_ua"

linearize v(q) v(bp) v(bp_src) v(vdd)
let half = v(vdd)[length(v(vdd)) - 1] / 2

* q at 1.5 us after each rising edge
let wrong = 0
let ones = 0
let edge = 2
while edge < 71
  let index = floor((4e-6 * (edge + 1) + 1.5e-6) / 10n)
  let decision = v(q)[index] gt half
  if edge < 10
    let expected = (edge - 2 * floor(edge / 2)) lt 0.5
    if decision ne expected
      let wrong = wrong + 1
    end
  else
    let ones = ones + decision
  end
  let edge = edge + 1
end

* the ramp's trip point, from how many of its 61 decisions said bp rose
let offset_mv = -3 + 0.1 * (60 - ones) + 0.05
echo "wrong_decisions = $&wrong"
echo "offset_mv = $&offset_mv"

let kick = abs(v(bp) - v(bp_src))
meas tran kick_max max kick from=8u to=286u
let kick_mv = kick_max * 1e3
echo "kick_mv = $&kick_mv"
.endc
.end
