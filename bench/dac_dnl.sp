* dac6 differential nonlinearity, 64 codes into ddta-like iset loads

.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* supply and reference
vsupply vdd 0 {vdd}
iref vdd ibias 1u

* bias and dac under test
xbias ibias ib1 ib2 ib3 ib4 idac ia1 ia2 irst vdd 0 bias
xdac d0 d1 d2 d3 d4 d5 rnd idac iset1 iset2 vdd 0 dac6

* ib loads, nmos diodes as at the ddta ib pins
xmb1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xmb2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xmb3 ib3 ib3 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xmb4 ib4 ib4 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1

* ia loads, pmos diodes as at the adac3 iref pins
xma1 ia1 ia1 vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=37
xma2 ia2 ia2 vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=19

* iset loads, nmos diodes as at the ddta iset pins
vm1 iset1 load1 0
xml1 load1 load1 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
vm2 iset2 load2 0
xml2 load2 load2 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=4

* code from one swept source, bit k = floor(code / 2^k) mod 2, fed through 1 kOhm
vcode code 0 0
bd0 dr0 0 v = {vdd} * (floor(v(code)) - 2 * floor(v(code) / 2))
bd1 dr1 0 v = {vdd} * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
bd2 dr2 0 v = {vdd} * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
bd3 dr3 0 v = {vdd} * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
bd4 dr4 0 v = {vdd} * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
bd5 dr5 0 v = {vdd} * (floor(v(code) / 32) - 2 * floor(v(code) / 64))
rd0 dr0 d0 1k
rd1 dr1 d1 1k
rd2 dr2 d2 1k
rd3 dr3 d3 1k
rd4 dr4 d4 1k
rd5 dr5 d5 1k
vrnd rnd 0 0

.control
* codes at quarter offsets keep floor() away from its steps
dc vcode 0.25 63.25 1

let i1 = i(vm1)
let i2 = i(vm2)
let lsb1 = (i1[63] - i1[0]) / 63
let lsb2 = (i2[63] - i2[0]) / 63
let dnl1 = (i1[1,63] - i1[0,62]) / lsb1 - 1
let dnl2 = (i2[1,63] - i2[0,62]) / lsb2 - 1
let worst1 = vecmax(abs(dnl1))
let worst2 = vecmax(abs(dnl2))
let dnl_max = worst1
if worst2 > worst1
  let dnl_max = worst2
end

* code 28 and the array ratio for the model
let lsb_na = lsb1 / 1e-9
let iset1_c28_ua = i1[28] / 1e-6
let ratio_c28 = i2[28] / i1[28]

echo "dnl_max_lsb = $&dnl_max"
echo "dnl_iset1_lsb = $&worst1"
echo "dnl_iset2_lsb = $&worst2"
echo "lsb_na = $&lsb_na"
echo "iset1_c28_ua = $&iset1_c28_ua"
echo "iset2_ratio = $&ratio_c28"
.endc

.end
