* Digshade analog IP: bias, DACs, shadow bandpass and comparator

.subckt digshade vin vcm ibias clk rst_n a1_0 a1_1 a1_2 a2_0 a2_1 a2_2
+ d0 d1 d2 d3 d4 d5 rnd bp lp hp q vdd vss

* reset of the analog core, active high, released about 1 us after rst_n so that every DDA has
* settled in reset before its gates are captured, and at the same moment in all four
xrst_inv  rst    rst_n  vdd vss sg13g2_inv_1
xrst_seq  rst    irst   rst_q vdd vss rstseq
xrst_buf  rst_h  rst_q  vdd vss sg13g2_inv_1

* DAC code drivers
xdrv_d0   d0_b   d0     vdd vss sg13g2_buf_1
xdrv_d1   d1_b   d1     vdd vss sg13g2_buf_1
xdrv_d2   d2_b   d2     vdd vss sg13g2_buf_1
xdrv_d3   d3_b   d3     vdd vss sg13g2_buf_1
xdrv_d4   d4_b   d4     vdd vss sg13g2_buf_1
xdrv_d5   d5_b   d5     vdd vss sg13g2_buf_1
xdrv_rnd  rnd_b  rnd    vdd vss sg13g2_buf_1

* A1 and A2 pin codes
xdrv_a10  a1_0b  a1_0   vdd vss sg13g2_buf_1
xdrv_a11  a1_1b  a1_1   vdd vss sg13g2_buf_1
xdrv_a12  a1_2b  a1_2   vdd vss sg13g2_buf_1
xdrv_a20  a2_0b  a2_0   vdd vss sg13g2_buf_1
xdrv_a21  a2_1b  a2_1   vdd vss sg13g2_buf_1
xdrv_a22  a2_2b  a2_2   vdd vss sg13g2_buf_1

* bias and current DACs
xbias     ibias ib1 ib2 ib3 ib4 idac ia1 ia2 irst vdd vss bias
xdac      d0_b d1_b d2_b d3_b d4_b d5_b rnd_b idac iset1 iset2 vdd vss dac6
xadac_a1  a1_0b a1_1b a1_2b ia1 iset3 vdd vss adac3
xadac_a2  a2_0b a2_1b a2_2b ia2 iset4 vdd vss adac3

* filter
xfilter   vin vcm bp lp hp iset1 iset2 iset3 iset4 ib1 ib2 ib3 ib4 rst_h vdd vss shadow_bpf

* decision
xcmp      clk bp q vdd vss cmp

.ends digshade
