Digshade MIGD element rectification at 250 kHz on one ddta input

.param vcm={vdd/2} amp=90m

* supplies, bias and stimulus
vdd vdd 0 {vdd}
vref ref 0 {vcm}
iib vdd ib 1u
iset vdd iset 1u

* reset released, so the operating point is the one the elements hold
vrst rst 0 0
vsig sig 0 dc {vcm} sin({vcm} {amp} 250k 2u 0 0)
rsig sig yp2 1k

* yp2 takes the tone as lp1 does on DDTA1, so the element from yp2 to the plus gate carries
* two thirds of it and the gate is free to move
xdut ref yp2 ref ref w ref w o iset ib rst vdd 0 ddta
cw w 0 0.5p

* o on R1, as DDTA3 and DDTA4 have it
xro o ref 0 rppd w=1u l=77u m=1 b=0

.option method=gear reltol=1e-4

* the operating point starts from nodesets that bench/seed_op.py finds for the deck, because
* ngspice's own stepping can't reach it at every corner
.control
set num_threads=1
shell python3 $ROOT/bench/seed_op.py
source seeded.sp
save xdut.dda_g1 w

* The gate settles on its elements with a time constant near 2 ms at slow_cold, so the run is
* six of those long. The same run at 2 mV cancels the start of the tone.
op
tran 80n 12m 0 80n
meas tran gate_large avg xdut.dda_g1 from=11.98m to=12m
meas tran w_large avg w from=11.98m to=12m
set gate_large = "$&gate_large"
set w_large = "$&w_large"
alterparam amp=2m
reset
tran 80n 12m 0 80n
meas tran gate_small avg xdut.dda_g1 from=11.98m to=12m
meas tran w_small avg w from=11.98m to=12m

let gate_shift_mv = 1e3 * abs($gate_large - gate_small)
let w_shift_mv = 1e3 * abs($w_large - w_small)
echo "gate_shift_mv = $&gate_shift_mv"
echo "w_shift_mv = $&w_shift_mv"
.endc
.end
