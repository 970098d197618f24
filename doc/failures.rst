Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench and
corner that showed them.

MI-DDTA, DDA half
-----------------

MIGD gates fell to 0.38 V
   Cut-off pseudo-resistors are about 1 TOhm at tt and 50 TOhm at slow_cold, and the gate tunnelling of
   the input pair (about 0.4 pA) pulled the gates away from vcm. Fixed with gate-biased long PMOS
   pseudo-resistors driven from a replica diode on ref, 0.8 to 6.6 GOhm over the corners.

No headroom in the plain flipped-voltage follower at fast_hot
   With the gates at 0.55 V the follower left saturation, and its long shunt device held the local loop
   near 8 MHz. Fixed with a folded follower whose short PMOS feedback device pushes into the common
   source.

NMOS mirrors 25% high
   At L = 1 um, DIBL between the 0.25 V diode and the 0.5 V copies raised the copies. Fixed with L = 4 um
   bias units and a separate reference diode for the class-AB NMOS.

R_MOS of the class-AB stage only 12 to 160 MOhm at fast_hot
   The long NMOS has a lower threshold than its short replica and conducts near VGS = 0 at 85 C. Fixed
   with L = 160 um and a replica current of 0.08 ib.

Class-AB gate 19 mV high after reset release
   During the supply ramp the coupling capacitor pushed about 60 nA through the closed reset switch into
   the 75 nA reference diode. Fixed by releasing that switch about 1 us after rst falls.

Loop bench gave ragged phase
   A 1e6 H, 1 F loop break produced ragged AC data at fast_hot, and the operating point failed at
   slow_cold. Fixed with 1e5 H and 1 mF, a sweep from 10 kHz and itl1 = 1000.

reltol = 1e-4 fails the slow_cold operating point
   ngspice then falls back silently to a transient operating point 47 mV away. The operating-point
   benches keep the default reltol.

MIGD pseudo-resistors rectified the signal
   A gate-biased PMOS conducts exponentially more in one direction, so two antiphase 86 mV inputs moved
   the gate DC by 37 mV, about 120 mV at w (a long transient of one gate node with its three
   capacitors). Fixed by splitting each pseudo-resistor into two halves whose wells and gates ride on
   their midpoint, which makes the element odd. A residual shift of 2.3 mV at fast_hot remains with
   the tone on yp1 and fb in phase.

DDA released before its bias existed
   After a 5 us supply ramp the bias cell's PMOS mirror (about 5 pF of gate driven by 0.25 uA) still
   carried almost no current when reset was released at the end of the ramp. w of DDTA1 and DDTA3 sat
   near vdd during reset, fell to 0 V after release, and the fb capacitor pushed dda_g2 out of range,
   from where only the pseudo-resistors (milliseconds) bring it back. Fixed inside the cell: reset is
   held until the cell's own ib current is present (rst_hold), the MIGD gates are freed about 3 us
   later, and o and the class-AB gate after that, so every cell has captured its gates before an
   integrator node moves.

Bootstrapped pseudo-resistors broke every operating point
   A second version of the pseudo-resistors, with gates held by off devices, removed the rectification
   but left no DC path that ngspice's operating point could find at any corner. It was set aside and
   the gate-biased pseudo-resistors were kept; their rectification is still open.

MI-DDTA, TA half
----------------

Five-transistor OTA had no room at o
   With o at vcm - 100 mV the input pair's drain-source voltage was about 60 mV. Fixed with the
   symmetric mirror OTA of the reference design.

Tail ratio about half the nominal
   The narrow-width threshold shift between a 14 um diode and 2 to 4 um tails. Fixed by building every
   mirror from identical units.

Tail ratio drifting 20% over iset
   The diode's and the tails' drain voltages moved in opposite directions (DIBL). Fixed with a
   self-cascode tail mirror with 8 um long lower devices.

gm droop of 4 to 6% from 1.8 to 7.2 uA
   Mirror gain and drain loading in moderate inversion. A 1.5-square rppd in the diode's source cancels
   it at tt and leaves -2.7% at fast_hot and +0.9% at slow_cold.

Lag of 0.04 to 0.09 rad at 250 kHz
   The large mirror devices. A 290 fF capacitor from w to o cancels it, and tracks iset because gm times
   the mirror time constant is nearly constant.

gm Ro of only 36
   The lower device of the NMOS self-cascode stayed in triode with a square ratio of 8. Fixed with a
   ratio of 64 and longer devices (gm Ro 440 at tt).

Compression of 0.7 to 1.1% at 86 mV
   The centre pair of the multi-tanh triplet carried 3/4 of the outer weight. Fixed with 5/7.

Plain blocks
------------

Long-L NMOS mirror 15% high at 0.6 V drain
   The output conductance stayed high even at L = 10 um. Fixed with a self-cascode stack in every sink
   of the bias cell.

Equal DAC switches gave 0.045 LSB of systematic DNL
   Each bit's source saw a drain voltage that followed its own current. Scaling the switch m with the
   bit weight brought it to 0.0002 LSB.

StrongARM tail floated during the hold
   Its drift pulled the held node down 67 mV. The comparator now evaluates in a short pulse and clamps
   its tail to vss while the hold is open.

Minimum-L hold switch was 1.1 MOhm at slow_cold
   Minimum-length devices have a higher threshold in this kit. The hold switch is now a 6/0.5 um NMOS
   (7.5 kOhm).

Comparator missed its decision at slow_cold
   A 36 ns evaluation window was too short. Fixed with a wider input pair and a window of about 300 ns.

StrongARM offset from reverse-conducting reset devices
   With a hard tail the internal nodes swung to -0.38 V, the reset transistors conducted in reverse and
   their mismatch added about 1.5 mV of offset. Fixed with a current-limited tail.

Latch pair dominated the comparator offset
   Injected gate offsets showed 0.2 mV per mV from the NMOS latch pair. Enlarged to 16/1 um, the sigma
   went from 0.65 to 0.39 mV.

Benches and logic
-----------------

TA bench read a 5.7% compression that was not there
   With rst tied low the operating point of the floating MIGD gates failed, and the transient
   operating point that ngspice falls back to left the class-AB gate 0.2 V high, so w sat 54 mV off.
   The ta_gm bench now holds rst through the operating point and releases it at a zero crossing of the
   tone (released at the tone's peak, it stored 27 mV on a gate instead).

Ring-down crossings doubled at the clock edges
   The comparator's clock kept running after the tone stopped, and its kickback (about 2 mV on bp)
   landed exactly on the zero crossings of the ring-down, which gave 301 kHz for a 251 kHz pole. The
   cal bench now stops the clock with the tone, and the measurement takes each crossing with
   hysteresis.

Whole-circuit transient stops with "timestep too small" (open)
   The cal run stops 0.28 to 0.36 us after a comparator clock edge, where the delayed clock lets a
   hold capacitor reconnect to bp. ngspice names node ibias, which is static at that moment (its saved
   waveform is flat to 1 uV), or no node at all. The nominal tt run goes through; slow_cold, fast_hot,
   every mismatch sample and 0.85 V stop at a different edge each. Attempts, each on the failing tt
   deck that stops at 28 us: a 40 ns and a 20 ns step limit, reltol = 2e-4, trapezoidal integration,
   the KLU solver, itl4 of 50 and 100, gmin = 1e-15, abstol = 1e-11 and vntol = 1e-5, chgtol, trtol =
   20, a 100 MOhm source resistance on the reference. Each moved the stop to another edge. Two design
   changes are kept because they are right in themselves: 2 pF capacitors on the bias gate lines, and
   a 10 kOhm rppd in series with each hold switch, which softens the charge step into bp. A Schmitt
   trigger on the delayed clock did not help and was taken out. The suspect, not yet proven, is the
   kit's cap_cmim model, whose 55 mOhm series resistor sits beside nodes that carry nA, so the matrix
   is badly conditioned when the hold reconnects.

Operating points failed at slow_cold
   The MIGD gates sit only on GOhm pseudo-resistors, and at slow_cold ngspice's gmin and source
   stepping failed. Starting guesses (.nodeset) for the gates and outputs fixed the loop bench; the
   filter bench still fails there.

The FSM counted two clock edges for one
   An adc_bridge with in_low below in_high passes the clock through X, and Verilog takes both 0 to X and
   X to 1 as posedges, so DONE came at 230 us instead of 276 us. Every input bridge now has one
   threshold (0.45 V).

Corners issue, first pass
-------------------------

Comparator clock edges still stop ngspice
   A 40 us transient of the whole IP with the clock running and no tone stopped with "timestep too
   small" 0.29 us after a rising edge at tt, which is where the comparator's 300 ns delayed clock
   ramps into its static gates. `set ngdebug` printed only "node vin is nan", the first unknown of the
   node list. The same deck with the comparator taken out ran to its end. The comparator's timing is
   being redesigned with regenerated edges; the fix is not in yet.

TA iset diode wasted most of iset
   The tails took 19 of the diode's 51 units. The diode is now 37 tail units with the same stack, so
   all of iset reaches the tails, and the DAC unit fell to about 9.3 nA. The first rescale used the old
   19/51 fraction and left the trim code at 35 (filter bench, tt), because the 14:9:14 triplet weights
   give a different gm per unit of tail current.

Two TA settings in one cell did not track
   A second, lightly degenerated TA behind a strap was tried for TA2. Its gm against the multi-tanh
   triplet's moved from 0.75 to 0.90 across the corners at equal current, against the one or two
   percent that gm2/gm1 allows. The strap was dropped, since the rewired DDTA2 needs only half of TA2's
   gm and the triplet with tail weights 14:9:14 compresses about 0.2% at 30 mV.

Self-timed comparator still stops the transient (open)
   A first self-timed comparator (no RC delays, the evaluation enabled from the hold switch's own
   gate, completion taken when the SR latch agrees with the winning output, hold A freed by a Schmitt
   stage once the tail is back at vss) was tried outside main. Its own block bench stopped with
   "timestep too small" at 52, 162 and 200 us (tt, slow_cold, fast_hot), and the whole-circuit cal at
   slow_cold stopped at 16 us. `set ngdebug` named only ibias, the first unknown. The saved nodes show
   the StrongARM regenerating from nearly equal inputs at each stop, where the latch's time constant
   (about 5 ns) is shorter than the steps ngspice takes. Taking completion from either output alone
   gave wrong decisions at 30 mV at fast_hot, because the reset pulled the winning output down before
   the latch flipped. The cell in main is still the RC-timed one.

Start-up settling counts the hold switch's kick
   With settle_us taken against each node's own value at the end of a 60 us run and the clock
   running (tried outside main), tt gave 47 us: lp, lp1 and hp settled in 22 to 25 us and the class-AB
   gates in about 3.3 us, but each falling edge kicks bp by about 2.5 mV for 20 ns when a 6/0.5 um hold
   switch reconnects. A smaller hold switch is the candidate fix; it is not in yet.

Split MIGD elements stop Newton at slow_cold (open)
   A DDA half with split MIGD elements (two 8/0.3 um PMOS halves, m=2, gate and well on their
   midpoint), a four-unit 8/1 um input pair, the class-AB current from units of the output device and
   a reset release timed by 0.25 ib into 0.38 pF with Schmitt stages was tried outside main. At tt and
   fast_hot the filter and loop benches found a Newton operating point (loop margin 63.2 and 67.7 deg),
   but at slow_cold both fell back to a transient operating point, and so did a single ddta in unity
   gain. With linear stand-ins of 1 and 100 GOhm it converged, with 1 TOhm it did not. The cut-off
   elements spread 100 to 400 times in current from tt to slow_cold, the pair's gate leakage about 24
   times, so ten times the leakage at slow_cold (about 11 GOhm a gate) means about 90 MOhm at tt,
   which costs noise. Elements four and eight times stronger, an anti-parallel odd element, 4/2 um pair
   units, nodesets, itl1, itl6 and gmin = 1e-15 each still fell back. The way out is probably an odd
   element whose strength follows a bias current rather than the corner, or less gate leakage on the
   pair. The cell in main still has the gate-biased elements.

Loop bench with every loop open at once
   Opening all four DDA loops together left the other DDAs open-loop at AC driving the filter nodes,
   and the margins and alpha read nonsense. Each loop is opened alone with the other three closed.

Loop margin fell after the iset rescale (open)
   dda_loop feeds each cell's iset from a 1 uA source. With the 1:1 iset diode that is about 2.7 times
   the tail current it was, the heavier TA loads w, and the ib 0.5 uA instance fell to 54.3 deg at
   fast_hot (clean-clone CI run of commit 35b9f69). The fix is the loop bench with each instance's real
   iset from the DAC at the calibrated code; it is not in yet.

Corners issue, second pass
--------------------------

Biased odd MIGD element, first cuts
   Each MIGD element is now two PMOS halves whose sources and well sit on their midpoint, with both
   gates on a node that an NMOS follower holds one gate-source voltage below the midpoint, so the
   halves conduct in weak inversion at a strength set by the follower's sink current from ib rather
   than by leakage. The first cut (0.5/4 um halves, a 1/1 um follower, about 9 nA of sink) found no
   operating point. With 2/4 um halves the migd bench gave 2.49 mV of gate shift at tt: the follower's
   body effect moved the halves' gate-source voltage with the midpoint because its gm was large next to
   the bias capacitor, and the halves pulled the midpoint off the halfway point when the capacitors
   from the midpoint to the two ends were small. Fixed with a follower at about 1 nA (0.15/20 um) and
   10 x 10 um capacitors from the midpoint to each end: 0.36 mV at tt and 0.43 mV at fast_hot (bench
   migd, runs of the DDA branch before its merge).

TA bench drove iset from ideal sources
   bench/ta_gm.sp still fed 1.8 and 7.2 uA into the 1:1 iset diode, about 2.7 times the real tail, at
   the old 86 and 22 mV swings. It now takes iset from the real bias cell, dac6 and adac3 at the
   calibrated code and drives each TA at its swing at Q 5.75 and the 20 mVpp tone.

Holding o at vcm counted rectification as compression
   With every o held at vcm the MIGD elements moved w by up to 23 mV at a 58 mV swing and the held o
   kept TA1 and TA2 off centre, which the filter never does (C1 and C2 force their mean output current to
   zero). TA1 read 1.23% at tt. The bench now closes o of TA1 and TA2 back to their own yn2 across 40
   and 80 pF; TA3 and TA4 drive R1 as in the filter.

Sharp self-timed edges stopped the transient; bounded slew let it run
   The self-timed comparator of the first pass stopped the cmp bench at 52 us (tt). A version whose
   senses drove their own pulled-up nodes, with the latch at L = 10 um, stopped at 46 us on a plain
   clock edge in a quiet state, and `set ngdebug` named only "node clk is nan". What let ngspice run
   through was the opposite of a sharp edge: no self-timed node may move more than a few hundred mV in
   one 20 ns step. Every clock-driven device is 1 um long with about 50 fF on its node, the StrongARM
   runs from a starved 2/10 um tail with 1/10 um latch devices, and the decision flag and SR latch are
   set through starved devices. The cal bench then ran to its end at tt, slow_cold and fast_hot and on
   two mismatch samples (runs of the comparator branch before its merge). This departs from the
   architecture's wording (regenerate every internal edge sharply); the README says so.

Hold A sampled with the StrongARM on
   With the starved StrongARM still on when hold A reconnected, the pair's gate capacitance shifted the
   held value by about 70 mV against hold B, and every decision went one way. The decision flag now
   switches the StrongARM off, and pulls its nodes down through 0.3/10 um devices, before hold A
   reconnects, so both holds sample with the pair off.

Sense NMOS conducted backwards into the latch
   An SR set NMOS with its gate on o2 and its source on o1 conducted from o1 into qbi whenever qbi sat
   low, and that alone decided every comparison. The senses now drive their own pulled-up nodes.

Starved set devices stuck at slow_cold
   A 1/10 um set PMOS could not beat a 0.3/20 um latch NMOS at 0.9 V and -20 C, and the flag and latch
   stuck at 0.28 V with four wrong decisions. Fixed with 1/5 um set devices and 0.15/20 um keepers.

Two cal runs ended without output
   Two cal runs of the comparator branch (fast_hot and tt) ended mid-way with no output and no ngspice
   message, while other simulations on the machine were being stopped by their owners. The cause is
   not known; both were run again detached and ran to their ends.

Reset Schmitt inner nodes and an idle TA4 sat on leakage
   In each reset Schmitt stage the inner node of the stack that is off was held only by a balance of
   leakages, about 1e12 Ohm at slow_cold (an injected AC current at 1e-9 Hz in a one-ddta hand deck).
   At A2 code 0, TA4 got only adac3's off-switch leakage (42 pA at tt), so every TA4 node hung on 0.4 to
   1.6 GOhm. Fixed with a few nA from the bias lines into each inner node (M94 to M97) and a floor
   current of 5 to 12 nA into iset (M98): those nodes are now 5 to 18 MOhm. The calibration absorbs the
   1% it adds to TA1 to TA3 (one code at tt).

Filter operating point at slow_cold (mended in the third pass)
   The filter bench still finds no Newton operating point at slow_cold, after three attempts of this
   issue each recorded above or here: the split cut-off elements (first pass), the biased odd elements,
   and the leakage-held nodes mended. Gmin stepping shunts every node to ground, the MIGD gates collapse
   to 0.03 to 0.26 V, every DDA pair turns off and its class-AB output falls to 0 V, and the TAs drive
   bp1 and lp1 to the rail. As the shunt falls the DDAs recover one after another, and that chain is a
   turning point that the stepping can't pass: at 4.7e-11 S with the real elements, 4e-10 S with ideal
   4 nA follower sinks or linear 1 GOhm elements, 4e-9 S with linear 100 MOhm. Only linear 10 MOhm
   elements converged, which the noise and the integrator loading rule out. Source stepping fails at
   0.37% of the supply for a reason not found. Nodesets from the tt solution, an operating point with
   rst high, 0 C and 27 C on the slow models, and larger follower sinks all still failed. Four
   independent ddtas in unity gain with ideal sources fail at slow_cold with o on voltage sources and
   converge with o on 1 kOhm, and `rshunt = 1e12` makes even one ddta fail. What is left to try is
   structural: an element whose current grows steeply with the voltage across it, a DDA whose output
   doesn't default to a rail when its pair is off, or a bench that seeds the operating point from a
   solution at the same corner. The whole-circuit cal transient, which starts from an unpowered
   circuit, runs at slow_cold.

Follower bias spreads nine times over the corners (mended in the third pass)
   The MIGD followers' sink is 0.34, 1.13 and 3.1 nA at slow_cold, tt and fast_hot, because the
   M92, M93 and M81 mirrors mix 1.2 um and 0.15 um wide devices. Each half is then 1.6 GOhm, 310 MOhm
   and 55 MOhm, so an element on bp1 or lp1 is about 110 MOhm at fast_hot. Ideal 1 nA sinks spread
   about three times. Not changed yet.

Whole-circuit transient stops after reset release (open)
   In the signoff run of commit 8f68116 the cal bench ran to its end at tt, slow_cold, fast_hot, at
   0.85 V and on mismatch samples 1 to 4, but sample 5 stopped with "timestep too small" at 32.03 us.
   A copy of that run with `set ngdebug` stopped at the same time and printed only "non-convergence,
   node ibias is nan", the first unknown. The stop falls 28 ns after a rising clock edge and about 2 us
   after reset release, where each ddta's late release frees o and the class-AB gate. The startup
   bench stopped in the same way 0.97 us (slow_cold) and 0.66 us (fast_hot, sample 2) after reset
   release. The reset network's Schmitt stages still switch with minimum-size devices in well under one
   step, which is what stopped the comparator until its self-timed nodes were slew-bounded; the same
   treatment of the reset network is the next thing to try.

Start-up settling is the filter's own (open)
   With the slew-bounded comparator its kick on bp fell to 0.5 to 0.8 mV, yet the startup bench of the
   comparator branch still gave 29.8 us (tt), 40.9 us (slow_cold) and 23.1 us (fast_hot) with the DAC
   held at code 0, and 23.6 to 35.6 us on five samples at fast_hot. Hand copies of the deck with the
   clock held at 0 (tt to 40 us, slow_cold to 60 us) followed the clocked runs to 0.1 mV, and lp
   settled at 33.55 us at slow_cold both ways, so neither the comparator nor its kick sets the time.
   The class-AB gates settle in 2.5 to 4.1 us; lp, lp1 and hp wander by a few mV until 25 to 40 us.
   With the DDA half of this pass the signoff run of commit 8f68116 gave 50.8 us (tt) and 42.8 us
   (fast_hot). The slow mode of the filter after release is not found yet.

Reset stages slew-limited
   A copy of the stopped sample-5 cal run with 50 fF on rst_hold, rst_go, rst_gate and rst_late of
   every ddta ran past 32.03 us to its end (code 38, f0 1.03% off), and a copy of the slow_cold startup
   run ran through (36.7 us). The cell now has a 5.8 x 5.8 um cap_cmim on each of those nodes (C49 to
   C52). With them the cal bench ran to its end on all five samples at tt (0.50 to 1.14%), and the
   startup bench at every corner and on all five samples at fast_hot (signoff sim runs of commit
   28c2f2e). The start-up time itself is still the filter's own, 36.7 to 50.6 us.

Corners issue, third pass
-------------------------

Follower bias spread mended, first at a cost
   The follower sinks now mirror a diode of four sink units (M93, 0.15/20 um, m = 4) instead of a
   1.2/4 um device, so the element bias no longer mixes narrow and wide NMOS. Hand runs of the bias
   chain gave M92 5.2, 8.1 and 12.1 nA at slow_cold, tt and fast_hot, so each sink now carries 1.3,
   2.0 and 3.0 nA against 0.34, 1.13 and 3.1 nA before. A diode of one unit (each sink equal to M92)
   made the elements four to seven times stronger at tt and fast_hot and cost Q 4.05 at fast_hot, 1.12
   and 1.27 mV of gate shift at tt and slow_cold, and 240 uVrms of noise at tt (signoff sim of the
   filter and migd benches on the operating-point branch of this pass); two units gave Q 4.33, 0.76 mV
   and 223 uVrms. Four units give Q 4.73 (tt), 4.44 (fast_hot) and 5.01 (slow_cold), 215.8 uVrms at tt
   and 0.53 mV of gate shift at slow_cold (signoff sim of the filter and migd benches on commit
   9d20ecc).

Operating point at slow_cold, fourth attempt: a continuation beside the bench
   `set ngdebug` showed that the first Newton attempt always ends in NaN, even from nodesets on every
   node at ngspice's transient-op solution; PSP103 under OSDI has no voltage limiting. Gmin stepping
   stalls near 9.4e-10 S on a branch where the DDA outputs sit at ground, with the real elements and
   with linear 100 MOhm ones alike. Source stepping stops in turn at 0.38% of the supply (the MIGD
   midpoints, held only by PMOS devices), 1.5% (the reset network), 18% (the comparator's SR latch)
   and 19% (the follower nodes). Newton converges in 1.5 s, though, when it starts from a true DC
   solution of a nearby circuit. A continuation with 1 GOhm to ref on the weak ddta nodes failed: the
   resistors overrode the DDAs' DC feedback through their elements, w3 sat at 0.05 V, and the steps
   folded between 50 and 100 MOhm. Resistors across each MIGD half keep that feedback: solved at
   1 MOhm by ngspice's own stepping, then at 10 MOhm to 10 GOhm each from the step before, and the
   last step as nodesets of the unchanged deck lets Newton converge directly (bench/seed_op.py).
   Each DAC code needs its own start: Newton from the nodesets of code 0 failed at code 32, so the
   filter and dda_loop benches run the continuation at every trial code and source the seeded deck
   again. With it the filter bench at slow_cold gives q 5.01, 204.2 uVrms, 4.29 mV of offset and trim
   code 20, dda_loop gives its first slow_cold figure, migd its first slow_cold figure (0.53 mV), and
   dda_loop's five samples at tt all converge, 61.6 to 63.7 deg (signoff sim on this branch).

ta_gm at slow_cold still has no operating point (open)
   In the ta_gm bench at slow_cold, with reset held for the operating point, the continuation's first
   step fails even with 10 kOhm across each MIGD half. With reset released it runs from 1 MOhm to
   500 MOhm and then fails at 1 GOhm, although no node moves by more than 0.1 mV from one step to the
   next; adding the device-internal nodes to the nodesets changed nothing. The cause is not found.
   At tt the bench now converges (ta_compression rows met there).

DDA phase margin at slow_cold (mended below)
   Its first figure is 53.5 deg on DDTA2, against 55, with its unity-gain frequency at 19.4 MHz
   against 11 MHz at tt (signoff sim of dda_loop at slow_cold on commit 9d20ecc). The compensation has
   not been revisited for this corner yet.

DAC range at A2 code 7
   At fast_hot with A2 code 7 the calibration needs 107 DAC units, and the DAC gave 44 fixed plus 63.5
   switched: the search ended on code 63 and could not tell that from running out of range. dac6 now
   has 56 fixed units, so that case lands on code 51, tt on 26 and slow_cold on 8, with the step at the
   slow end still 1/64 of the current and dac_dnl unchanged at 0.327 LSB (signoff sim runs of the DAC
   branch of this pass; cal at tt 1.24%, slow_cold 1.04%). It costs 0.34 uA of dumped current at tt.

Ring-down measure at Q 4 (open)
   With the range mended, the cal bench at fast_hot with A2 code 7 still gives no f0: Q there is 4.0,
   and the fourth rising crossing of the ring-down stays under the measure's 5% hysteresis (0.66
   against 0.78 mV), so bench/ringdown.py stops with "3 rising crossings, needs 4". Read by hand from
   the same ring-down with the fourth crossing's hysteresis left out, f0 is 0.60% high; that is no
   bench figure.

Start-up settling, attempts of this pass (not merged)
   A branch of the reset network held the follower bias lines on a fast copy and the midpoints on
   ref until the late release, and widened the gate and o switches (M24, M26 to 2 um, M72 to 4 um).
   The startup bench gave 32.3 us (tt), 40.9 us (slow_cold) and 33.5 us (fast_hot), and 32.7 to 35.0
   us on four of five samples at fast_hot, against 50.6, 36.7 and 39.2 us before. The fifth sample
   stopped at 3.32 us with "timestep too small", where the first Schmitt stage of three ddtas switches
   in mid-ramp because the rst_hold pull-up can't follow the supply, so the branch was not merged.
   The same work found the floor outside the ddta: dac6's reference line (about 16 pF of unit gates on
   0.25 uA) keeps ISET1 and ISET2 near zero until about 15 us at tt and 25 us at slow_cold after the
   ramp; with that line held at its settled value in a hand deck the new reset network settled in
   13.4 us (tt), 19.7 us (slow_cold) and 20.6 us (fast_hot). Next: a fast start of the DAC reference
   and a reset hold that follows the supply ramp.

DDA phase margin at slow_cold, mended
   With the Miller capacitor C8 at 12 x 12 um (0.19 pF) in place of 10 x 10 um, dda_loop gives 72.4
   (tt), 58.2 (slow_cold, DDTA2) and 79.8 deg (fast_hot), and 72.0 to 76.0 deg on five samples at tt
   (signoff sim runs of commit e916fec). The filter's Q rose with it, to 5.03 (tt), 5.32 (slow_cold)
   and 4.75 (fast_hot), with noise unchanged (215.6 uVrms at tt); at fast_hot with A2 code 7 Q is now
   4.18 against 4.00.

Start-up pass
-------------

The figures in this section come from hand copies of the startup bench's deck as `signoff sim`
writes it, with the cell netlists edited, unless a note names a `signoff sim` run of the committed
cells. Each ran both DAC codes of the bench (32 and 0) to 60 us.

PMOS bias lines followed the supply ramp
   The gate lines of dac6, adac3 and the bias cell's PMOS sources charge towards vdd through their own
   gate capacitance during the ramp and then slew down on their reference current. dac6's line (about
   16 pF on 0.25 uA) was still 0.17 V above its value 10 us after the ramp, so ISET1 and ISET2 came 15
   to 25 us late. The bias cell's PMOS reference and idac now run at 1 uA (eight units each) into a
   dac6 diode of 108 units, dac6 and adac3 have 7.5 and 2.4 pF from the line to vss so that the line
   starts low and its diode pulls it up. ISET1's diode is then within 3 mV of its value 3 us after the
   ramp at tt.

Reset was not asserted in the first 4 us of the ramp
   rst_hold is pulled up by two 0.15/20 um devices with its 50 fF to vss. They could not follow the
   ramp, the Schmitt stage saw a low input until vdd passed 0.8 V, and the DDAs ran open-loop until
   then (w3 at 0.76 V at 4 us, tt). The slew capacitors of the three nodes that are high in reset
   (rst_hold, rst_gate, rst_late) now go to vdd.

Integrators released one after another
   Each ddta released its o node from its own ramp, charged by a copy of its ib, and the four ib are
   1.0, 1.75, 0.5 and 0.625 uA. DDTA2 let lp1 go about 0.7 us before DDTA1 let bp1 go, and in that time
   TA2 integrated bp's offset onto C2, 16 mV at tt, which then rang down with 2Q/w0. The o switch now
   opens with the MIGD gates, on the common reset edge.

The DDAs were not ready at the end of the ramp at slow_cold
   At slow_cold the bias currents exist only once vdd passes about 0.75 V, and DDTA3 was still
   recovering from its open-loop state 1 us after the ramp (w3 0.35 V at 6 us). Gates captured then held
   a wrong state for milliseconds (w3 at 0.39 V against 0.45 V at 60 us in one run). A new leaf cell, rstseq, delays the reset of the
   analog core after rst_n by a long PMOS charging 0.6 pF up to the threshold of an NMOS: about 1.3 us at
   tt, 2.1 us at slow_cold and 0.9 us at fast_hot (the cell alone with an ideal 125 nA reference, after
   the change below), and the same edge reaches all four ddtas. The FSM still starts on rst_n. Delays of 1.0 us at slow_cold
   gave 26.7 us, 1.5 us and more gave 20.3 us with the other changes of this pass.

Reset stored the DDA offset once
   With g1 tied to ref and g2 to fb the DDA holds its offset once, while the settled circuit holds it
   three times (design review C9). At fast_hot, where the MIGD elements are fastest, that drift shows
   inside the 60 us run: lp moved 5 mV between 15 and 60 us and set 24 us. Each MIGD gate now sits on its
   three inputs through equal transmission gates while reset holds, the state the elements reach, and
   the same run is flat from 25 us on.

Mid-rail switches are weak at slow_cold
   A 1 um NMOS at 0.45 V with its gate at 0.9 V carries 3 nA at 10 mV (3.3 MOhm), and 1.6 MOhm with a
   1 um PMOS beside it (ss, -20 C, hand run of one device). The 0.3 um switches let the midpoints
   follow the element bias down by 60 mV during reset. The gate transmission gates are 1 um, the
   midpoint switches 2 um and the o switch 8 um.

Fast element followers rectify
   Ten times the follower current (ten 0.15/20 um units on 20 nA) gave 14.4 us (tt), 12.5 us
   (slow_cold) and 18.2 us (fast_hot) at start-up (signoff sim runs), but 3.5 mV of MIGD gate shift in
   the migd bench at tt against 1 mV; one 0.15/2 um follower on 20 nA gave 2.0 mV, three and five
   units 1.75 and 2.46 mV, against 0.58 mV with the follower as it was. Above a few nA the follower
   rather than C33 moves the element gates at 250 kHz, and its exponential response modulates the
   element at the signal frequency. The follower stays on its few nA. Its sink line is now short units
   (a 40-unit 0.15/2 um diode fed by ten PMOS units) so that it settles in about 1 us, and a copy of the
   follower (50 units on ref) sets the six follower nodes while reset holds. That gives 11.6 us (tt),
   18.1 us (slow_cold) and 15.6 us (fast_hot), and 0.64 mV in the migd bench at tt (signoff sim runs,
   before the rstseq change below).

The copy of the follower leaves each node a few mV off (open)
   On five samples at fast_hot the same cells gave 23.5, 30.2, 15.5, 21.8 and 43.4 us (signoff sim run).
   The slow parts are drifts of lp or w3 over 20 to 40 us: each follower node sits on the copy's
   voltage at release and then moves by its own mismatch (about 5 mV sigma, mostly the 0.15/2 um sink),
   which C33 carries onto its midpoint, and the midpoint relaxes through the elements. The design
   review of this pass (RC1) proposes to free the follower nodes a few us before the gates and
   midpoints; that needs a second reset phase common to the four ddtas, which the ddta's ports do not
   carry yet.

Timestep too small at the reset edges
   A late ramp at half the current (M41 1/8 um) stopped the slow_cold run at 11.79 us, where DDTA3's
   late Schmitt switches; `set ngdebug` named only ibias, the first unknown. M41 is back at 1/4 um. The
   fast_hot run then stopped at 5.76 us, at the capture edge, and ran through once the NMOS that
   drives rst_gate was made 2 um long, so that rst_gate falls over tens of ns (signoff sim runs).

Start-up attempts not kept
   A capacitor from the DDA's PMOS load line to vss (0.6 pF) latched DDTA3's output at 0 V at tt, as
   the loads outran the tail during the ramp, and 0.15 pF stopped runs with "timestep too small". A
   second XM10 switched in during reset broke every corner. Doubling every TA tail for 8 us after
   release left nodes unsettled at 55 us at slow_cold and fast_hot. Shunting each element half with a transmission gate, in
   place of the midpoint switches, gave 44 us at slow_cold. A power-on timer in place of the reset
   delay released the gates at the end of the ramp at fast_hot (33 us). Releasing the class-AB gate
   with the MIGD gates stopped the slow_cold run.

The reset delay's threshold device leaked at fast_hot
   The design review of this pass (RC2) showed that rstseq's 0.3/2 um threshold NMOS leaks a few nA at
   fast_hot, as much as its 3.75 nA load, so a low-threshold die could release the core during reset.
   With the cell alone at fast_hot, det sat 36 mV below vdd with reset held. Four load units (15 nA)
   and a 4 um long NMOS kept det 6 mV below vdd, but an 18 um capacitor then gave 1.7 us at slow_cold,
   too short for DDTA3 there (35.8 us, signoff sim run), and with 20 um the filter bench's first
   continuation step found no operating point at slow_cold in the clean-clone CI run of commit f690213.
   That first step starts from nothing and is sensitive to any change: of four load and length pairs
   tried on a copy of that deck, two converged at every step. The cell now has two load units (7.5 nA)
   and the 4 um NMOS, det sits 13 mV below vdd with reset held at fast_hot, so the leakage is about a
   third of the load, and the filter bench at slow_cold and the startup bench at the three corners run
   through (signoff sim runs).

A failed continuation step reused an earlier seed
   bench/seed_op.py left seeded.sp in the run folder when a later call, at another DAC code, found no
   operating point, so the bench sourced the earlier code's nodesets instead of failing. It now removes
   seeded.sp first, with a test.

Timestep too small at the capture edge on mismatch samples
   With the changes above, two of five samples at fast_hot stopped at 5.81 us, at the capture edge
   (signoff sim run). The two Schmitt stages of the ddta's reset network switched with 0.13 um devices
   in a few ns. With L = 1 um their edges span several steps, and the same five samples, the three
   corners and both DAC codes ran to their end (hand copies).

DC offset margin on mismatch samples
   filter_dc_offset_mismatch rose from 5.2 to 10.8 mV (signoff run of commit 9d20ecc) to 8.0 to 19.2
   mV on the same five seeds (clean-clone CI run of commit a898f7c), against 20. The new devices
   change which draw each device gets, so the two sets of samples are not the same dies. On a copy of
   sample 3's deck, 0.15/20 um element sinks in place of the 0.15/2 um units gave 14.7 mV, so the short
   sinks, whose current spreads by about 20% per unit, cost part of it; they stay short because the
   sink line must settle within about 1 us after the ramp. The row is met with little margin.

A continuation step at 10 GOhm found no operating point
   On one dda_loop mismatch sample at tt the last continuation step (10 GOhm across each half) fell
   back to a transient operating point at one trial code, and with the stale seed gone the bench
   failed (clean-clone CI run of commit a898f7c). The nodesets are only Newton's start, and the
   bench's own operating point is still checked for the fallback, so bench/seed_op.py now keeps the
   last step that converged. All five samples then give 71.4 to 74.3 deg (signoff sim of commit
   58bf1ef).

Layout of the ddta
------------------

Drawing procedures named like Magic commands
   The first shared procedures lay::box and lay::port shadowed Magic's box and port inside the lay
   namespace, so every call from a lay procedure reached ours and stopped with "wrong # args". They are
   now lay::area and lay::pin, and the script's head says which names must stay free.

Gate pads of narrow devices too close to their drains
   For 0.15 and 0.3 um fingers the kit's MOS generator puts the gate contact pad 0.10 to 0.145 um from
   the source and drain Metal1 (M1.b 0.18 um), and that Metal1 is under its minimum area (M1.d). The
   reset and migd sections contact such gates on one side only, shorten the pad with polycov where the
   gate is long, leave the pad outwards before turning, and grow the S/D Metal1 away from the gate.

TopVia1 drawn by nothing
   lay::cut 5 handed the kit's via5 procedure a 0.2 um box. That procedure needs 0.62 um, prints an
   error and draws nothing, so a stack up to TopMetal1 stopped at Metal5 with no failure in the Magic
   run (seen while drawing the dda and ta sections). lay::cut 5 now calls lay::topvia with the 0.62 um
   cut.

Upright NMOS beyond the reach of their tie
   The compact reset section stands its 0.15/20 um NMOS upright over the tie rail, and their tops lay
   21.7 um from it. The kit's DRC deck passed the cell, while layout/rules.py, which measures every part
   of an N+ area, found two LU.b violations. A second tie now caps the two devices.

Capacitors clipped at 30 um
   cap_cmim clips w and l at 30 um and only prints a message. The dummy ring round the divider array
   is therefore ten narrow capacitors rather than four long ones.

First floorplan 54,000 um2
   The first join placed the four sections as first drawn (reset 211 x 30 um, dda 80.6 x 34 um, ta
   107.8 x 52.5 um, migd 129.5 x 75.9 um) under a channel set by the tallest, and left much of the area
   above the short sections empty (ddta.area_um2 53,674). The reset, dda and ta sections were redrawn
   no taller than migd, keeping the matching of each, which gives 30,148 um2.
