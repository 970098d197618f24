Digshade supply current by block at the calibrated code, reference clock running, no tone

.include $ROOT/netlist/shadow_bpf.sp

* calibrated code at tt (the filter bench's trim search), A1 code 2, A2 code 0
.param code = 30

vsup   vdd    0  {vdd}
vmid   vcm    0  {vdd/2}
rsrc   vcm    vin  1k

* one ammeter for each block
vi_ref    vdd  vdd_ref     0
vi_bias   vdd  vdd_bias    0
vi_dac    vdd  vdd_dac     0
vi_adac1  vdd  vdd_adac1   0
vi_adac2  vdd  vdd_adac2   0
vi_filter vdd  vdd_filter  0
vi_cmp    vdd  vdd_cmp     0

ibref  vdd_ref ibias 1u

* pins, static; rst low (released)
bd0    d0   0  v = {vdd} * (floor(code) - 2 * floor(code / 2))
bd1    d1   0  v = {vdd} * (floor(code / 2) - 2 * floor(code / 4))
bd2    d2   0  v = {vdd} * (floor(code / 4) - 2 * floor(code / 8))
bd3    d3   0  v = {vdd} * (floor(code / 8) - 2 * floor(code / 16))
bd4    d4   0  v = {vdd} * (floor(code / 16) - 2 * floor(code / 32))
bd5    d5   0  v = {vdd} * (floor(code / 32) - 2 * floor(code / 64))
vrnd   rnd  0  {vdd}
vhigh  high 0  {vdd}
vlow   low  0  0

* reference clock through 1 kOhm, rising edge at 4 us steps
vclk   clk_src 0 pulse(0 {vdd} {4u - 2.5n} 5n 5n {2u - 5n} 4u)
rclk   clk_src clk 1k

* the blocks of netlist/digshade.sp, each on its own supply
xbias     ibias ib1 ib2 ib3 ib4 idac ia1 ia2 vdd_bias 0 bias
xdac      d0 d1 d2 d3 d4 d5 rnd idac iset1 iset2 vdd_dac 0 dac6
xadac_a1  low high low ia1 iset3 vdd_adac1 0 adac3
xadac_a2  low low low ia2 iset4 vdd_adac2 0 adac3
xfilter   vin vcm bp lp hp iset1 iset2 iset3 iset4 ib1 ib2 ib3 ib4 low vdd_filter 0 shadow_bpf
xcmp      clk bp q vdd_cmp 0 cmp
cbp    bp  0  0.5p
clp    lp  0  0.5p
chp    hp  0  0.5p

.options method=gear
.save i(vi_ref) i(vi_bias) i(vi_dac) i(vi_adac1) i(vi_adac2) i(vi_filter) i(vi_cmp) i(vsup)

.control
tran 10n 40u 0 20n
* eight whole clock periods after the first
meas tran ref avg i(vi_ref) from=8u to=40u
meas tran bias avg i(vi_bias) from=8u to=40u
meas tran dac avg i(vi_dac) from=8u to=40u
meas tran adac1 avg i(vi_adac1) from=8u to=40u
meas tran adac2 avg i(vi_adac2) from=8u to=40u
meas tran filter avg i(vi_filter) from=8u to=40u
meas tran comparator avg i(vi_cmp) from=8u to=40u
meas tran total avg i(vsup) from=8u to=40u
let idd_reference_ua = 1e6 * ref
let idd_bias_ua = 1e6 * bias
let idd_dac_ua = 1e6 * dac
let idd_a1_source_ua = 1e6 * adac1
let idd_a2_source_ua = 1e6 * adac2
let idd_filter_ua = 1e6 * filter
let idd_comparator_ua = 1e6 * comparator
let idd_total_ua = -1e6 * total
echo "idd_reference_ua = $&idd_reference_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_dac_ua = $&idd_dac_ua"
echo "idd_a1_source_ua = $&idd_a1_source_ua"
echo "idd_a2_source_ua = $&idd_a2_source_ua"
echo "idd_filter_ua = $&idd_filter_ua"
echo "idd_comparator_ua = $&idd_comparator_ua"
echo "idd_total_ua = $&idd_total_ua"
.endc
.end
