Digshade start-up: supply ramp with reset held, settling after reset release

.include $ROOT/netlist/shadow_bpf.sp
.include $ROOT/netlist/digshade.sp

* the code the FSM holds during reset (32), or 0 for the second run
.param msb = 1

* supply, mid-rail and reference ramp in 5 us; the dc values give the operating point
vsup   vdd    0  dc {vdd}   pwl(0 0 5u {vdd})
vmid   vcm    0  dc {vdd/2} pwl(0 0 5u {vdd/2})
ibref  vdd    ibias dc 1u   pwl(0 0 5u 1u)

* reset released at the end of the ramp
vrst   rst_src 0 dc {vdd}   pwl(0 0 5u 0 5.005u {vdd})
rrst   rst_src rst_n 1k

* no tone, comparator clock parked
rsrc   vcm    vin  1k
vclk   clk    0  0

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

* starting guesses for the operating point, shared with the other whole-filter benches
.include $ROOT/bench/filter_nodesets.sp

.control
set wr_vecnames
set wr_singlescale
foreach msb 1 0
  alterparam msb = $msb
  reset
  op
  let op_hp = v(hp)
  let op_bp = v(bp)
  let op_lp = v(lp)
  let op_w3 = v(xdut.xfilter.w3)
  let op_bp1 = v(xdut.xfilter.bp1)
  let op_lp1 = v(xdut.xfilter.lp1)
  let op_vr = v(xdut.xfilter.vr)
  let op_ab1 = v(xdut.xfilter.xddta1.dda_g7)
  let op_ab2 = v(xdut.xfilter.xddta2.dda_g7)
  let op_ab3 = v(xdut.xfilter.xddta3.dda_g7)
  let op_ab4 = v(xdut.xfilter.xddta4.dda_g7)
  set op_plot = $curplot
  tran 10n 60u 0 20n
  let hp_err = v(hp) - {$op_plot}.op_hp
  let bp_err = v(bp) - {$op_plot}.op_bp
  let lp_err = v(lp) - {$op_plot}.op_lp
  let w3_err = v(xdut.xfilter.w3) - {$op_plot}.op_w3
  let bp1_err = v(xdut.xfilter.bp1) - {$op_plot}.op_bp1
  let lp1_err = v(xdut.xfilter.lp1) - {$op_plot}.op_lp1
  let vr_err = v(xdut.xfilter.vr) - {$op_plot}.op_vr
  let ab1_err = v(xdut.xfilter.xddta1.dda_g7) - {$op_plot}.op_ab1
  let ab2_err = v(xdut.xfilter.xddta2.dda_g7) - {$op_plot}.op_ab2
  let ab3_err = v(xdut.xfilter.xddta3.dda_g7) - {$op_plot}.op_ab3
  let ab4_err = v(xdut.xfilter.xddta4.dda_g7) - {$op_plot}.op_ab4
  linearize hp_err bp_err lp_err w3_err bp1_err lp1_err vr_err ab1_err ab2_err ab3_err ab4_err
  if $msb = 1
    wrdata settle_code32.txt hp_err bp_err lp_err w3_err bp1_err lp1_err vr_err ab1_err ab2_err ab3_err ab4_err
  else
    wrdata settle_code0.txt hp_err bp_err lp_err w3_err bp1_err lp1_err vr_err ab1_err ab2_err ab3_err ab4_err
  end
end
.endc
.end
