Digshade start-up: supply ramp with reset held, settling after reset release

.include $ROOT/netlist/shadow_bpf.sp
.include $ROOT/netlist/digshade.sp

* the code the FSM holds during reset (32), or 0 for the second run
.param msb = 1

* supply, mid-rail and reference ramp in 5 us
vsup   vdd    0  pwl(0 0 5u {vdd})
vmid   vcm    0  pwl(0 0 5u {vdd/2})
ibref  vdd    ibias pwl(0 0 5u 1u)

* reset released at the end of the ramp
vrst   rst_src 0 pwl(0 0 5u 0 5.005u {vdd})
rrst   rst_src rst_n 1k

* no tone, reference clock running through 1 kOhm
rsrc   vcm    vin  1k
vclk   clk_src 0 pulse(0 {vdd} {4u - 2.5n} 5n 5n {2u - 5n} 4u)
rclk   clk_src clk 1k

* pins follow the supply: A1 code 2, A2 code 0, DAC code 32 or 0
bhigh  high   0  v = v(vdd)
bmsb   d5     0  v = {msb} * v(vdd)
vlow   low    0  0

xdut   vin vcm ibias clk rst_n low high low low low low
+      low low low low low d5 low bp lp hp q vdd 0 digshade
cbp    bp  0  0.5p
clp    lp  0  0.5p
chp    hp  0  0.5p

.options method=gear
.save v(hp) v(bp) v(lp) v(xdut.xfilter.w3) v(xdut.xfilter.bp1) v(xdut.xfilter.lp1) v(xdut.xfilter.vr)
+     v(xdut.xfilter.xddta1.dda_g7) v(xdut.xfilter.xddta2.dda_g7) v(xdut.xfilter.xddta3.dda_g7)
+     v(xdut.xfilter.xddta4.dda_g7)

.control
set wr_vecnames
set wr_singlescale
foreach msb 1 0
  alterparam msb = $msb
  reset
  tran 10n 60u 0 20n
  let hp = v(hp)
  let bp = v(bp)
  let lp = v(lp)
  let w3 = v(xdut.xfilter.w3)
  let bp1 = v(xdut.xfilter.bp1)
  let lp1 = v(xdut.xfilter.lp1)
  let vr = v(xdut.xfilter.vr)
  let ab1 = v(xdut.xfilter.xddta1.dda_g7)
  let ab2 = v(xdut.xfilter.xddta2.dda_g7)
  let ab3 = v(xdut.xfilter.xddta3.dda_g7)
  let ab4 = v(xdut.xfilter.xddta4.dda_g7)
  linearize hp bp lp w3 bp1 lp1 vr ab1 ab2 ab3 ab4
  if $msb = 1
    wrdata settle_code32.txt hp bp lp w3 bp1 lp1 vr ab1 ab2 ab3 ab4
  else
    wrdata settle_code0.txt hp bp lp w3 bp1 lp1 vr ab1 ab2 ab3 ab4
  end
end
.endc
.end
