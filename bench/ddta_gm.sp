TA transconductance of one ddta at TA1's ISET, w forced and o held at ref

* TA1's ISET at the calibrated code at tt is about 0.8 uA (its tail in the ta_gm bench); ib at
* DDTA1's 1.0 uA
.param iset_ua = 0.8
.param ib_ua = 1.0
.param vcm = {vdd/2}

vsup   vdd    0    {vdd}
vref   ref    0    {vcm}
iset   vdd    iset {iset_ua * 1u}
ibias  vdd    ib   {ib_ua * 1u}

* Reset is held: its switches give the MIGD gates a DC path, so the operating point needs no seed,
* and the TA sees none of them. w is forced, so the DDA's state does not enter the figure.
vrst   rst    0    {vdd}
vw     w      0    dc {vcm} ac 1m
vo     o      ref  0

*        yp1 yp2 yn1 yn2 fb  ref w o iset ib rst vdd vss
xdut     ref ref ref ref ref ref w o iset ib rst vdd 0   ddta

.control
set num_threads=1
op
ac lin 1 1k 1k
let gm = mag(i(vo)) / mag(v(w))
let ta_gm_us = 1e6 * gm
echo "ta_gm_us = $&ta_gm_us"
.endc
.end
