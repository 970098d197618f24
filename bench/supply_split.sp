Digshade supply current by block at the calibrated code, clock parked and no tone

* calibrated state at tt: DAC code 25 (81 units) with the half unit on, A1 code 2, A2 code 0
.param dac_code = 25
.param t_ramp = 5u
.param t_release = 30u

* supply, mid-rail and bias reference come up together
vsup   vdd    0  pwl(0 0 {t_ramp} {vdd})
vmid   vcm    0  pwl(0 0 {t_ramp} {vdd/2})

* no tone, comparator clock parked low
rsrc   vcm    vin  1k
vclk   clk_src 0 0
rclk   clk_src clk 1k

* reset released once supply and bias have settled
vrst   rst_src 0  pwl(0 0 {t_release} 0 {t_release + 5n} {vdd})
rrst   rst_src rst_n 1k

* pins follow the supply
bd0    d0     0  v = v(vdd) * {dac_code - 2 * floor(dac_code / 2)}
bd1    d1     0  v = v(vdd) * {floor(dac_code / 2) - 2 * floor(dac_code / 4)}
bd2    d2     0  v = v(vdd) * {floor(dac_code / 4) - 2 * floor(dac_code / 8)}
bd3    d3     0  v = v(vdd) * {floor(dac_code / 8) - 2 * floor(dac_code / 16)}
bd4    d4     0  v = v(vdd) * {floor(dac_code / 16) - 2 * floor(dac_code / 32)}
bd5    d5     0  v = v(vdd) * {floor(dac_code / 32)}
brnd   rnd    0  v = v(vdd)
bhigh  high   0  v = v(vdd)
vlow   low    0  0

* one ammeter for each block's supply
vi_reference vdd vdd_reference 0
vi_bias      vdd vdd_bias      0
vi_dac       vdd vdd_dac       0
vi_adac_a1   vdd vdd_adac_a1   0
vi_adac_a2   vdd vdd_adac_a2   0
vi_ddta1     vdd vdd_ddta1     0
vi_ddta2     vdd vdd_ddta2     0
vi_ddta3     vdd vdd_ddta3     0
vi_ddta4     vdd vdd_ddta4     0
vi_cmp       vdd vdd_cmp       0
vi_rstseq    vdd vdd_rstseq    0
vi_logic     vdd vdd_logic     0

ibref  vdd_reference ibias pwl(0 0 {t_ramp} 1u)

* The wiring of netlist/digshade.sp and netlist/shadow_bpf.sp with the supplies split. It must
* keep the same instances and nets as those two files.

* reset of the analog core, active high, through the sequencer
xrst_inv  rst    rst_n  vdd_logic 0 sg13g2_inv_1
xrst_seq  rst    irst   rst_q vdd_rstseq 0 rstseq
xrst_buf  rst_h  rst_q  vdd_logic 0 sg13g2_inv_1

* DAC code drivers
xdrv_d0   d0_b   d0     vdd_logic 0 sg13g2_buf_1
xdrv_d1   d1_b   d1     vdd_logic 0 sg13g2_buf_1
xdrv_d2   d2_b   d2     vdd_logic 0 sg13g2_buf_1
xdrv_d3   d3_b   d3     vdd_logic 0 sg13g2_buf_1
xdrv_d4   d4_b   d4     vdd_logic 0 sg13g2_buf_1
xdrv_d5   d5_b   d5     vdd_logic 0 sg13g2_buf_1
xdrv_rnd  rnd_b  rnd    vdd_logic 0 sg13g2_buf_1

* A1 and A2 pin codes
xdrv_a10  a1_0b  low    vdd_logic 0 sg13g2_buf_1
xdrv_a11  a1_1b  high   vdd_logic 0 sg13g2_buf_1
xdrv_a12  a1_2b  low    vdd_logic 0 sg13g2_buf_1
xdrv_a20  a2_0b  low    vdd_logic 0 sg13g2_buf_1
xdrv_a21  a2_1b  low    vdd_logic 0 sg13g2_buf_1
xdrv_a22  a2_2b  low    vdd_logic 0 sg13g2_buf_1

* bias and current DACs
xbias     ibias ib1 ib2 ib3 ib4 idac ia1 ia2 irst vdd_bias 0 bias
xdac      d0_b d1_b d2_b d3_b d4_b d5_b rnd_b idac iset1 iset2 vdd_dac 0 dac6
xadac_a1  a1_0b a1_1b a1_2b ia1 iset3 vdd_adac_a1 0 adac3
xadac_a2  a2_0b a2_1b a2_2b ia2 iset4 vdd_adac_a2 0 adac3

* filter
*        yp1  yp2  yn1  yn2  fb   ref  w    o    iset  ib  rst   vdd       vss
xddta1   vr   lp1  vin  bp1  hp   vcm  hp   bp1  iset1 ib1 rst_h vdd_ddta1 0 ddta
xddta2   vcm  vcm  bp1  bp1  bp   vcm  bp   lp1  iset2 ib2 rst_h vdd_ddta2 0 ddta
xddta3   bp1  vcm  vcm  vcm  w3   vcm  w3   vr   iset3 ib3 rst_h vdd_ddta3 0 ddta
xddta4   vcm  vcm  lp1  vcm  lp   vcm  lp   vr   iset4 ib4 rst_h vdd_ddta4 0 ddta
xc1      bp1  0    cap_cmim w=32.7u l=32.7u m=8
xc2      lp1  0    cap_cmim w=22.9u l=22.9u m=2
xr1      vr   vcm  0 rppd w=1u l=77u m=1 b=0

* decision
xcmp      clk bp q vdd_cmp 0 cmp

* rated next stage
cbp    bp  0  0.5p
clp    lp  0  0.5p
chp    hp  0  0.5p

.options method=gear
.save i(vsup) i(vi_reference) i(vi_bias) i(vi_dac) i(vi_adac_a1) i(vi_adac_a2) i(vi_ddta1)
+ i(vi_ddta2) i(vi_ddta3) i(vi_ddta4) i(vi_cmp) i(vi_rstseq) i(vi_logic)

.control
tran 10n 100u 0 20n

* the last 20 us, well after the reset release; each ammeter reads the current into its block
foreach block reference bias dac adac_a1 adac_a2 ddta1 ddta2 ddta3 ddta4 cmp rstseq logic
  meas tran block_mean avg i(vi_$block) from=80u to=100u
  let idd = 1e6 * block_mean
  echo "idd_{$block}_ua = $&idd"
end
meas tran supply_mean avg i(vsup) from=80u to=100u
let idd_total_ua = -1e6 * supply_mean
echo "idd_total_ua = $&idd_total_ua"
.endc
.end
