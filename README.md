# Digshade

Digshade is a 250 kHz low-IF channel-select bandpass for a sub-GHz narrowband IoT receiver on IHP SG13G2.
It is a voltage-mode shadow filter of four multiple-input differential difference transconductance
amplifiers (MI-DDTA) after "Shadow Filters Using Multiple-Input Differential Difference Transconductance
Amplifiers" (Kumngern, Khateb, Kulej, Sensors 2023, section 2.2, second filter). After reset it tunes its
own centre frequency against a 250 kHz reference tone, so every die lands within 3% of 250 kHz, with no
tester, at the temperature, supply and bias at which it calibrated. It runs from one 0.9 to 1.1 V supply
(1.0 V nominal) over -20 to 85 C, and it must be reset again once the temperature has moved
(Calibration).

```
                   a1[2:0] (through the FSM)   a2[2:0]
                      |                          |
 ibias --> [bias] -> [adac3] --iset3--+         [adac3] --iset4--+
             | ib1..ib4               |                          |
             |          +-------------v------ shadow_bpf --------v----------+
 vin --------|--------->|  DDTA1 --o--> bp1 on C1 --> DDTA2 --o--> lp1 on C2 |--> bp (DDTA2 w)
 vcm --------|--------->|  DDTA3 --o--+                DDTA4 --o--+          |--> lp (DDTA4 w)
 rst_n ------|--------->|             +---> vr on R1 to vcm <-----+          |--> hp (DDTA1 w)
             |          +------^-----------------^---------------------------+
             +--> [dac6] -iset1+-------iset2-----+                 | bp
                    ^ d[5:0], rnd                                  v
                    |                                     [cmp: hold + StrongARM] <-- clk
              [digshade_cal] <------------------ q ------------------+
               clk, rst_n --> done, code[5:0], a1[2:0]
```

DDTA1 and DDTA2 with the grounded capacitors C1 and C2 form the biquad. DDTA3 and DDTA4 drive the
rppd resistor R1 and give the shadow gains A1 = gm3 R1 and A2 = gm4 R1, so that

    w0 = sqrt(1 - A2) sqrt(gm1 gm2 / (C1 C2)),   Q = sqrt(1 - A2) / (1 - A1) sqrt(gm2 C1 / (gm1 C2)).

A 6-bit binary PMOS current-steering DAC scales the ISET of DDTA1 and DDTA2 together, so gm2/gm1 and Q
stay put while f0 moves. A1 and A2 are 3-bit pin codes (0.05 and 0.025 per step).

## Calibration

The bench (or the receiver) feeds a 250 kHz tone of 20 mVpp through 1 kOhm into vin, with a 250 kHz
clock of 50% duty cycle whose rising edge sits on the tone's rising zero crossing and whose falling edge
sits on its falling zero crossing. At f0 the bandpass output bp is in phase with its input. The SAR FSM
tries each DAC bit MSB first, waits ten reference periods for the biquad to settle, and keeps the bit
when the majority of the comparator's last three decisions says f0 is still below the tone. After the
LSB it switches on the half-unit cell `rnd`, which centres the one-LSB residual, and raises DONE about
246 us after reset release.

The FSM calibrates once after reset and then holds its code until the next reset, so f0 is within 3%
only at the temperature, supply and bias at which the calibration ran. A held code misses 3% over the
temperature range, and f0 also follows the current into ibias, since each TA's gm follows its ISET.
The receiver must pulse rst_n again once the temperature has moved, which costs one calibration of
about 250 us.

The comparator does not compare bp with mid-rail. It holds bp on a MIM capacitor at each falling clock
edge and compares the live bp with that held value at the next rising edge. The difference is
2 A sin(phi), twice the signal of a mid-rail comparison, and any DC at bp cancels. This matters because
bp's DC is vcm less TA2's input offset (1 to 2 mV sigma), which against mid-rail alone would cost about
2.5% of f0 at a tone the TAs can take linearly.

Because bp is held at the falling edge, the clock's duty cycle D sets the decision threshold. The held
and live samples are equal where bp leads the tone by 180 deg x (0.5 - D), so a clock off 50% moves
the calibrated f0, and a short high time puts it above the tone. Near f0, bp's phase is 2Q times the
relative detuning, so at Q 5 each degree of lead costs about 0.17% of f0 (hand calculation). A clock
of 40% duty puts the threshold at 18 deg, about 3.1%, which alone misses the 3% limit.

While reset holds, switches in each MI-DDTA join every MIGD gate to its three inputs, tie the element
midpoints and the integrator nodes to vcm, set the element-bias nodes from a copy of their follower and
tie the class-AB gate to its bias, so that the filter starts at its operating point instead of waiting
for pseudo-resistors with time constants of milliseconds. A gate joined to its inputs sits where the
elements would hold it, at their mean, so the DDA holds its offset as the settled circuit does. The
reset of the analog core follows rst_n through rstseq, which delays its release by about 1.3 us (tt),
2.1 us (slow_cold) and 0.9 us (fast_hot) (the cell alone in a hand deck, fed an ideal 125 nA), the time
that the DDAs need at the end of the supply ramp to settle in reset, and frees all four cells at the same instant: the gates, midpoints, bias nodes and o
nodes together, the class-AB gates one short ramp later. The FSM starts on rst_n itself.

## Where we depart from the specification

We made three changes to what the specification names, each for the reason given with it.

The MIGD pseudo-resistors are biased, not cut off. Each element is two 0.5/4 um PMOS halves whose
sources and well sit on their midpoint, and both gates ride one NMOS gate-source voltage below that
midpoint on a follower fed with 1.3 to 3 nA over the corners from the cell's ib, through a diode and
sinks of the same 0.15/20 um unit. The element is odd (equal current for equal
and opposite voltage), and its strength follows a bias current instead of leakage. A cut-off 4/0.13 um
PMOS carries 74 fA at 30 mV at slow_cold against 0.1 to 0.27 pA of gate tunnelling of the DDA pair, so it
can't hold the gate at slow_cold, while at fast_hot the same device carries 2.8 nA (hand runs of one
device). The biased element gives 1.8 to 6.5 GOhm at slow_cold against 0.14 pA of pair leakage a gate
(a hand deck of one element with its sink line, run before the DDA half was merged).

The comparator does not compare bp with mid-rail. It holds bp at each falling clock edge and compares
the live bp with that held value at the next rising edge, as described above, because bp's DC is vcm less
TA2's offset.

The comparator's self-timed nodes are slowed down rather than regenerated sharply. Every clock-driven
device is 1 um long with about 50 fF on its node, and the StrongARM, its decision flag and the SR latch
run from starved devices, so that no internal node moves more than a few hundred mV in one 20 ns step
of the transient. With sharp self-timed edges ngspice stopped the whole-circuit transient with
"timestep too small" (Design failures, "Sharp self-timed edges stopped the transient").

## Layout of the MI-DDTA

The MI-DDTA is drawn in Magic by one script, `layout/ddta.tcl`, which places the kit's device
generators and wires them by its own coordinates. It draws four sections side by side, each in a
procedure of its own, and joins them under a routing channel along the top edge: every section hands the
nets that leave it to the channel as Metal4 pads on its top edge, and the channel holds one Metal3 track
a net. The MIGD gates dda_g1 and dda_g2 take the lowest tracks, under the wide vss track, and only span
the few microns between the migd and dda sections.

![ddta layout](doc/ddta_layout.png)

The plot is drawn from the GDS by layout/plot.py (`make plot`).

| section | what it holds | outline |
|---|---|---|
| reset | the rst hold and Schmitt stages, the ramp and its late stage, their caps; the six 0.15/20 um devices stand upright | 46 x 59 um |
| migd | divider caps C1 to C6 in a 3 x 2 checkerboard inside a ring of dummies, the six MIGD elements, each pair of halves in its own N-well on its midpoint, the element sink line, the follower copy and the reset switches | 129.5 x 75.9 um |
| dda | input pair, mirror, sinks, output stage, class-AB bias, Miller network | 42.8 x 59.5 um |
| ta | input triplet, cascoded tail mirror, PMOS and NMOS mirrors, XC30 over the tail, the o switch | 73.5 x 67.15 um |

The matching that the circuit relies on is drawn as follows. The DDA pair is two rows of 2-finger
units, ABBA over BAAB, with a dummy finger at each row end and equal-length gate wires. The divider
caps alternate between the two gates, so that turning the array half a turn maps every dda_g1 cap onto
a dda_g2 cap, with every gate on the top plate. The dda_pb mirror is one 15-finger device in five rows
whose drains put XM4 and XM5 on a common centroid. In the TA each input pair is interdigitated on its
source line with dummies at the row ends, the 37/14/14/9 tail units alternate with the diode's in three
tiers with XM73 and XM75 at the centre, and the PMOS mirror pairs are interleaved in one well. Every N+
area outside a well lies within 20 um of a substrate tie.

The cell is 305.3 x 98.75 um, 30,148 um2 (signoff's figure ddta.area_um2). `make layout` writes
build/layout/ddta.gds, and `make section SECTION=migd` draws and checks one section alone.

signoff/ddta.toml (kind analog) signs the drawn cell off by itself: zero errors in the kit's KLayout
DRC deck, an LVS match by Magic and netgen (160 devices, 13 ports) against the schematic less its four
estimated wire-load capacitors, Magic's capacitance extraction, and one row of our own on the extracted
cell at every corner, the TA's gm at TA1's calibrated ISET of 0.8 uA with w forced and o held at ref.
layout/rules.py measures two of the kit's rules ourselves on the GDS: every part of an N+ area outside a
well within 20 um of a substrate tie (LU.b), and the spacing beside wide metal. The planted layout fault
(tests/faults/reset_tie_dropped.patch) leaves out the substrate tie under the reset section's NMOS row,
and signoff's fault check finds it as LU.b in the kit's DRC. The table comes from the clean-clone CI runs
of commits 19fde12 and a29a959, which agree.

| check or row | limit | figure | state |
|---|---|---|---|
| DRC, kit deck | 0 | 0 | met |
| LVS | match | 160 devices, 13 ports | met |
| ta_gm (own row, extracted) | 4.2 to 7.3 uS | 5.51 (tt), 6.35 (slow_cold), 5.00 uS (fast_hot) | met |
| layout/rules.py | 0 | LU.b 0, wide-metal spacing 0 | met |
| layout fault | caught | caught by drc (LU.b) | met |

The ta_gm window is the TA gm that the DAC's codes can still bring back to 250 kHz. The DAC spans 56
to 119.5 units against the 82.5 units of the typical code, and the MIM caps are 10% high at fast_hot
and 10% low at slow_cold, which gives 4.2 to 7.3 uS around the typical 5.5 uS. The extracted figures
agree with the schematic's (5.50, 6.35 and 4.99 uS) within 0.2%.

The extraction in those runs gives 2,593 fF of wiring capacitance. Each MIGD gate carries about 90 fF of it (dda_g1
90.6 fF, dda_g2 89.6 fF), against the 5 fF that the schematic's estimate puts there, so the two gates
stay matched but lose about 4% of their coupling to the inputs. The benches of the filter still run on
the schematic ddta. With the extracted netlist in all four instances (a calibration from a supply ramp
and an AC run at its final code, with the benches' tone, bias and loads, made once outside the
project's benches), Q falls below the specification's 4.25 at tt and fast_hot and holds at slow_cold.
q_calibrated therefore fails on the extracted MI-DDTAs at tt and fast_hot and is met only on the
schematic.

## Results

The figures below come from one clean-clone CI run (`.ci/run`) of commit a898f7c (2026-12-25, 21.5
minutes on 8 cores, SIGNOFF FAIL only because one dda_loop mismatch sample lost its continuation seed),
on schematics. The next commit, 58bf1ef, lets the continuation keep its last converged step. The
clean-clone CI runs of commit f33fa62 (22.1 minutes on 8 cores, SIGNOFF OPEN), of commit 19fde12,
which adds the drawn ddta (27 minutes), of commit a29a959 (29.3 minutes on 8 cores, SIGNOFF PASS for
ddta and SIGNOFF OPEN for digshade) and of commit 2472a3d, which changed only documents (29.9 minutes
on 8 cores, the same verdicts), gave the same figures, with dda_phase_margin_mismatch at 71.4 to 74.3 deg on all five
samples. The ddta is drawn and signed off by itself (Layout of the MI-DDTA), but no bench of the whole
circuit simulates its extracted netlist yet, so every figure below is from the schematic. Unmet rows
are listed with their reasons in `signoff/pending`.

Every operating point of the filter, dda_loop, migd and ta_gm benches starts from nodesets that
bench/seed_op.py finds beside the bench: it solves the same deck with a resistor across each MIGD half,
from 1 MOhm up to 10 GOhm in decades, each step from the one before, and the bench then sources the
unchanged deck with the node voltages of the last step that converged as nodesets. At slow_cold
ngspice's own gmin and source stepping can't reach the filter's operating point, while Newton from
there converges in a few steps (Design failures, "Operating point at slow_cold, fourth attempt").
Every bench still fails a run whose log shows ngspice's transient-op fallback.

| row | limit | figure | state |
|---|---|---|---|
| cal_typical | f0 within 3%, tt | 1.10% (code 26) | met |
| f0_calibrated | within 3%, every corner | 1.10% (tt, code 26), 0.79% (slow_cold, code 8), 1.34% (fast_hot, code 44) | met |
| f0_calibrated_mismatch | within 3%, 5 samples at tt | 1.26, 0.13, 0.26, 0.32, 1.36% | met |
| done_time | 300 us | 246 us at every corner | met |
| supply_current | 60 uA, tt | 53.5 uA | met |
| dac_dnl | 0.5 LSB, mean + 3 sigma of 40 samples, slow_cold | 0.366 LSB | met |
| q_calibrated | 4.25 to 5.75, every corner | 5.07 (tt), 5.33 (slow_cold), 4.61 (fast_hot) on the schematic | met on the schematic only; fails at tt and fast_hot on the extracted MI-DDTAs that the row asks for (Layout of the MI-DDTA) |
| input_noise | 250 uVrms, tt | 216.3 uVrms | met on the schematic; the row asks for extracted MI-DDTAs |
| dda_phase_margin | 55 deg, every corner | 72.6 (tt), 58.5 (slow_cold, DDTA2), 79.9 deg (fast_hot) | met on the schematic; the row asks for the extracted DDA |
| startup | 20 us | 11.6 us (tt), 18.0 us (slow_cold), 18.4 us (fast_hot) | met on the schematic |
| cal_0v85 (stretch) | within 3% at 0.85 V | 1.40% (tt), 1.47% (slow_cold), 0.94% (fast_hot) | met |
| model_code, model_thd (stretch) | 1 LSB, 1% | model not built | not built |
| fsm_bench, fsm_reset, flow_violations, flow_slack_slow, flow_slack_fast | 0, 0, 0, 0 ns, 0 ns | not built | not built |

The project's own rows from the same run:

| row | limit | figure | state |
|---|---|---|---|
| ta_compression_hp, _bp, _lp, _bp1 | gm change 0.5% at each TA's swing | 0.355, 0.187, 0.265, 0.044% at tt; 0.082, 0.154, 0.071, 0.023% at fast_hot; no operating point at slow_cold | unmet |
| filter_dc_offset | 20 mV, every corner | 8.2 mV (tt), 4.3 mV (slow_cold), 14.2 mV (fast_hot) | met |
| filter_dc_offset_mismatch | 20 mV, 5 samples at tt | 8.7, 8.0, 19.2, 11.4, 18.8 mV | met, with little margin (Design failures, "DC offset margin on mismatch samples") |
| migd_rectification | 1 mV | 0.64 mV (tt), 0.70 mV (slow_cold), 0.80 mV (fast_hot) | met |
| dda_phase_margin_mismatch | 55 deg, 5 samples at tt | 71.4 to 74.3 deg (clean-clone CI run of commit f33fa62) | met |
| startup_mismatch | 20 us, 5 samples at fast_hot | 23.4, 30.2, 18.1, 22.1, 43.4 us | unmet |
| cmp_decisions | 0 wrong decisions | 0 at every corner | met |
| cmp_offset | 2 mV, 3 sigma of 5 samples | 1.55 mV | met |

The DAC has 56 fixed units, so the calibrated codes on the schematic are 26 (tt), 8 (slow_cold) and 44
(fast_hot), and fast_hot with A2 code 7 lands on code 51 (Design failures, "DAC range at A2 code 7").
The wiring capacitance of the drawn cell lowers f0, so in the run with the extracted MI-DDTAs
(Layout of the MI-DDTA) the calibration ends on higher codes at every corner.

Supply current by block at tt with the calibrated code 25 and the half unit on, the clock parked and
no tone (the supply_split bench at tt on commit 58bf1ef, mean over 80 to 100 us):

| block | current |
|---|---|
| bias reference into ibias | 1.00 uA |
| bias cell | 5.07 uA |
| dac6 | 4.38 uA |
| adac3, A1 at code 2 | 1.06 uA |
| adac3, A2 at code 0 | 0.16 uA |
| DDTA1 | 10.71 uA |
| DDTA2 | 18.31 uA |
| DDTA3 | 6.34 uA |
| DDTA4 | 5.96 uA |
| comparator, clock parked | 0.005 uA |
| rstseq | 0.046 uA |
| logic drivers | 0.001 uA |
| total | 53.05 uA |

## Using it

Every figure here holds with 0.5 pF on each of bp, lp and hp, the load that every bench puts there for
the next stage. Q rises with a heavier load.

Two commands do all the set-up on a fresh machine of the project's kind (Debian with ngspice 45, xschem,
Icarus Verilog 13 and the IHP SG13G2 kit under `PDK_ROOT`):

    make cal     # calibration at typical: prints f0, the final code and the DONE time
    make test    # what CI runs: build, the project's own tests, `signoff run`, the pending list

`make sim BENCH=filter CORNER=slow_cold` runs one bench at one corner while designing, `make layout`
draws the ddta, and `make section SECTION=migd` checks one of its sections alone.

The project needs `signoff`, the sign-off command installed on the machine, which judges every bench
against the specification's locked limits over corners and mismatch. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending` with its reason.

| folder | contents |
|---|---|
| xschem/ | leaf cells: ddta, dac6, adac3, bias, cmp, rstseq |
| layout/ | the ddta's Magic script, our rule script, the section cutter and its configuration, the corners of the drawn cell, the layout plot |
| netlist/ | shadow_bpf and digshade, hand-written SPICE above the leaf cells |
| rtl/ | the calibration FSM and its d_cosim view |
| bench/ | ngspice benches and the measurement scripts they call |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement scripts and the rule script (tests/cases for inputs written here, tests/faults for planted faults) |
| doc/ | design review, design failures, the layout plot |
