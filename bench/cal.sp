Digshade calibration from reset, whole circuit on transistors, FSM in d_cosim

.include $ROOT/netlist/shadow_bpf.sp
.include $ROOT/netlist/digshade.sp

.param tone_vpp = 20m
.param a1_code = 2
.param a2_code = 0
.param t_ramp = 5u
.param t_release = 30u
.param t_stop = 340u

* supply, mid-rail and bias reference come up together
vsup   vdd    0  pwl(0 0 {t_ramp} {vdd})
vmid   vcm    0  pwl(0 0 {t_ramp} {vdd/2})
ibref  vdd    ibias  pwl(0 0 {t_ramp} 1u)

* 250 kHz tone through 1 kOhm, stopped at a rising zero crossing
btone  tone   0  v = v(vcm) + {tone_vpp/2} * sin(2*pi*250k*time) * (time < {t_stop} ? 1 : 0)
rsrc   tone   vin  1k

* reference clock, rising edge on the tone's rising zero crossing; it stops with the tone, so that
* no comparator kickback lands on the crossings of the ring-down
vclk   clk_free 0 pulse(0 {vdd} {4u - 2.5n} 5n 5n {2u - 5n} 4u)
bclk   clk_src 0  v = v(clk_free) * (time < {t_stop - 1u} ? 1 : 0)
rclk   clk_src clk 1k

* reset released once supply and bias have settled
vrst   rst_src 0  pwl(0 0 {t_release} 0 {t_release + 5n} {vdd})
rrst   rst_src rst_n 1k

* A2 pin code; the A1 pin code goes through the FSM
va2_0  a2_0   0  pwl(0 0 {t_ramp} {vdd * (a2_code - 2 * floor(a2_code / 2))})
va2_1  a2_1   0  pwl(0 0 {t_ramp} {vdd * (floor(a2_code / 2) - 2 * floor(a2_code / 4))})
va2_2  a2_2   0  pwl(0 0 {t_ramp} {vdd * floor(a2_code / 4)})
va1_0  a1p0   0  pwl(0 0 {t_ramp} {vdd * (a1_code - 2 * floor(a1_code / 2))})
va1_1  a1p1   0  pwl(0 0 {t_ramp} {vdd * (floor(a1_code / 2) - 2 * floor(a1_code / 4))})
va1_2  a1p2   0  pwl(0 0 {t_ramp} {vdd * floor(a1_code / 4)})

* calibration FSM
abr_in  [clk rst_n q a1p2 a1p1 a1p0] [dclk drst_n dq da1p2 da1p1 da1p0] bridge_in
adut    [dclk drst_n dq da1p2 da1p1 da1p0]
+       [dd5 dd4 dd3 dd2 dd1 dd0 drnd ddone da1_2 da1_1 da1_0] fsm
abr_out [dd5 dd4 dd3 dd2 dd1 dd0 drnd ddone da1_2 da1_1 da1_0]
+       [d5 d4 d3 d2 d1 d0 rnd done a1_2 a1_1 a1_0] bridge_out
* One threshold, not a band: a clock that passes through X gives the Verilog two posedges.
.model bridge_in  adc_bridge in_low=0.45 in_high=0.45 rise_delay=1n fall_delay=1n
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/digshade_cal"]

* the IP, loaded by its rated next stage
xdut   vin vcm ibias clk rst_n a1_0 a1_1 a1_2 a2_0 a2_1 a2_2
+      d0 d1 d2 d3 d4 d5 rnd bp lp hp q vdd 0 digshade
cbp    bp  0  0.5p
clp    lp  0  0.5p
chp    hp  0  0.5p

.options method=gear
.save v(bp) v(vdd) v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(rnd) i(vsup)

.control
tran 10n 358u 0 20n

* the last whole tone periods before the tone stops at 340 us
meas tran vdd_final find v(vdd) at=300u
let half = vdd_final / 2
meas tran done_at when v(done) = half rise=1
let done_us = (done_at - 30u) * 1e6
meas tran idd_mean avg i(vsup) from=300u to=340u
let idd_ua = -idd_mean * 1e6
let code = 32*(v(d5) gt half) + 16*(v(d4) gt half) + 8*(v(d3) gt half) + 4*(v(d2) gt half) + 2*(v(d1) gt half) + (v(d0) gt half)
meas tran code_final find code at=340u
echo "done_us = $&done_us"
echo "idd_ua = $&idd_ua"
echo "code = $&code_final"

* ring-down for the post script
linearize v(bp)
wrdata ringdown.txt v(bp)
.endc
.end
