Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by reading and hand calculation, and
reported only faults they could show with a failing case. A second review of the plan added four cases
later. The tables keep each case, its severity, the fix, the test or run that covers it and what that
run gives now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 16 16

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - DR1
     - At a 100 mVpp tone hp swings Q0 times bp (250 mV peak) into a weak-inversion TA that compresses 1% at 14 mV; every decision reads f0 low and the search ends at code 63, 48% high.
     - blocker
     - Tone cut to 40 mVpp. Each TA is linearised by a triplet of offset pairs (multi-tanh) built from one unit, which keeps gm proportional to ISET; C1 and C2 sized for tails near 3 uA.
     - Bench ta_gm (rows ta_compression_hp and ta_compression_bp, every corner); cal code against the filter bench's trim code; cal with the tone doubled (make review).
     - Signoff run of commit 8f68116: the TA bench now drives each TA at its own swing and calibrated iset (rows ta_compression_hp, _bp, _lp, _bp1): 0.089, 0.145, 0.041 and 0.077% at fast_hot; at tt and slow_cold its operating point falls back to a transient, so no figure (pending). Cal code 38 against trim code 37 at tt, 55 against 55 at fast_hot. The run with the tone doubled was not repeated on this circuit. Earlier: clean-clone CI run of commit 35b9f69, 86 mV drop 1.67% (tt) at the old iset values.
   * - DR2
     - bp's DC is vcm less TA2's offset; against mid-rail that costs 1.1 to 2.5% of f0 at slow_cold.
     - blocker
     - The cmp cell holds bp at the falling edge and compares the live bp with it at the rising edge, so DC at bp cancels and the signal doubles.
     - Row f0_calibrated_mismatch (5 samples); cal on a copy with 3 mV in series with DDTA2's yp1 (tests/cases/dr2_ta2_offset.patch, make review).
     - Signoff run of commit 8f68116: cmp_offset 1.55 mV at 3 sigma of 5 samples (met); f0_calibrated_mismatch 0.39, 0.28, 0.91 and 0.21% on samples 1 to 4, sample 5 stopped at 32 us (pending, 'tool:'). The DR2 copy (make review) was not rerun on this circuit (listed under review_runs).
   * - DR3
     - The supply ramps from 0, and coupling capacitors and MIGD gates start uncharged; only pseudo-resistors with ms time constants correct them.
     - blocker
     - rst enters each ddta. While it is high, switches tie the MIGD gates to ref and fb, the class-AB gate to its bias and o to ref. Reset is held inside the cell until its own ib current exists, then released in turn.
     - Bench startup at every corner; idd_ua in the cal bench at tt.
     - Signoff run of commit 8f68116: startup 50.8 us (tt) and 42.8 us (fast_hot) against 20, slow_cold stopped at 5.97 us (pending); supply_current 50.7 uA at tt (met).
   * - DR4
     - Without a precharge TA1 charges C1 from 0 V, about 20 us, and settle_us comes to 35 to 40 us.
     - major
     - The reset switches precharge C1 and C2 to vcm. The startup bench releases rst_n at the end of the ramp and measures from there.
     - Bench startup, second run with the DAC at code 0.
     - See DR3: both runs give the same residual offsets.
   * - DR5
     - A ring-down read against vcm is biased by bp's DC offset: 1 to 2% with 2 mV.
     - major
     - Crossings and decay are taken against bp's own DC, its mean over the last ten tone periods before the stop, with hysteresis, over the first three periods.
     - tests/test_ringdown.py: synthetic ring-downs at 250 kHz and Q 5 with +2 and -2 mV, f0 shifted by +1 and -1%, kicks of 0.5 mV at every clock edge, a truncated and a garbled waveform, a missing file.
     - All pass (pytest, make unit): f0 within 0.1%, Q within 1%, the truncated, garbled and missing inputs fail.
   * - DR6
     - DDA2's noise at bp also drives TA2 and reaches the input through the magnitude of 1 - A1 + j w C1/gm1; the corrected total is 198 to 254 uVrms.
     - major
     - Per-source budget with DDA2 at 14 uA; the filter bench prints each instance's share.
     - Bench filter, .noise at tt, shares printed by bench/noise_shares.py.
     - Signoff run of commit 8f68116: 211.2 uVrms at tt (row input_noise met on the schematic), DDTA2 75.0%, DDTA1 24.4%. The first circuit (commit cfba932): 312 uVrms, DDTA2 88%, DDTA1 11%.
   * - DR7
     - A PMOS TA pair at vcm 0.45 V puts its common source above the 0.9 V rail at slow_cold.
     - blocker
     - NMOS input pair in each TA with ISET sourced into the cell.
     - The TA at slow_cold, 0.9 and 0.85 V, run once in a block bench.
     - gm within 0.33% over a common shift of +-30 mV at every corner including 0.85 V. Tail cascode vds - vdsat at iset 1.8 uA: 76 mV (0.9 V), 53 mV (0.85 V); at 7.2 uA only 22 mV (0.9 V) and -1 mV (0.85 V), so TA2 misses the 50 mV margin.
   * - DR8
     - With TA poles at 30 MHz the excess phase is 0.023 rad per integrator and Q at tt came to 6.0.
     - major
     - Q0 set near 4 through C1/C2, A1 at 0.1; a capacitor from w to o in each TA cancels the mirror lag.
     - Bench filter at three corners; Q from the ring-down in the cal bench.
     - Signoff run of commit 8f68116: Q 4.75 (tt) and 4.47 (fast_hot), ring-down Q 4.79 at tt; slow_cold gives no value (no Newton operating point, row pending). The first circuit (commit cfba932): Q 4.94 (tt) and 4.73 (fast_hot).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 16 16

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - R2-1
     - Signals reach the MIGD gates only through capacitors and the pseudo-resistors return to a bias, so an offset walks lp1 and every w to a rail over milliseconds after each test ends.
     - major
     - A pseudo-resistor across every divider capacitor, including ref and fb, so each gate sits at the mean of its inputs and the DDA keeps DC feedback; reset keeps w in feedback (dda_g2 tied to fb).
     - Row filter_dc_offset: the largest offset of hp, bp, lp, bp1 and lp1 from vcm at the operating point, which is where the pseudo-resistors settle.
     - Signoff run of commit 8f68116: 8.2 mV (tt), 14.7 mV (fast_hot), no value at slow_cold; on mismatch samples 5.0, 7.8 and 16.1 mV, two samples without a figure; in the clean-clone CI run of commit 86da5db, 5.3 to 10.7 mV on all five (met). The MIGD elements are now odd (row migd_rectification, 0.36 mV at tt).
   * - R2-2
     - Q, noise and phase margin can be signed off on schematics although the rows ask for extracted MI-DDTAs.
     - major
     - None yet: the ddta is drawn, but the filter and dda_loop benches still run its schematic.
     - Pending list.
     - With the extracted netlist in all four instances, outside the project's benches, Q fails at tt and fast_hot. Pending (q_calibrated, ddta_layout).
   * - R2-3
     - At A2 code 7, 85 C, high capacitance and high rppd the search saturates at code 63 and f0 ends 5 to 6% low.
     - major
     - A2 step halved to 0.025 per code (ia2 = 0.468 uA, half of ia1).
     - Filter bench at fast_hot with A2 code 7 (make review). fast_hot has low rppd, so it is a weaker case than the one reported.
     - make crossings on commit 0c4d7c7: cal at fast_hot with A2 code 7 ran the search into code 63 and the ring-down gave no f0, so the range no longer holds there (listed under review_runs). Earlier (make review, filter bench): trim code 56 of 63.
   * - R2-4
     - At A1 code 7 at slow_cold Q is 9.5, the tone overdrives the TAs and the calibrated f0 is about 2.4% high.
     - major
     - The A1 pins pass through the FSM, which applies the default code 2 until DONE and the pin code after it.
     - Cal at slow_cold with A1 code 7 (make review).
     - make crossings on commit 0c4d7c7: cal at slow_cold with A1 code 7 ended on code 20, f0 0.020% off, ring-down Q 7.57.

Review of the first circuit
---------------------------

The first transistor-level circuit was then reviewed against the specification by reading its netlists
and benches, by hand calculation and by short simulations on copies of the project (C1 to C9). The third
revision of the plan was read once more by hand calculation (R3-1 to R3-4). Figures are on schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 16 16

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - C1
     - The cal transient stops with "timestep too small" away from tt: one failed Newton step leaves a NaN that every retry starts from. The first failures came at the comparator's 300 ns delayed-clock ramp into static gates and at a reset node between two 0.15/120 um devices, which reached 7.3 V.
     - blocker
     - The comparator's clock-driven and self-timed nodes are slew-bounded (1 um devices, about 50 fF a node, starved StrongARM, flag and latch), the long reset devices are gone (C6), and every node that sat on leakage got a bias-current path.
     - Cal bench to its end at tt, slow_cold, fast_hot, 0.85 V and five mismatch samples.
     - signoff run of commit 8f68116: cal ran to its end at tt (1.25%), slow_cold (1.04%), fast_hot (0.47%), at 0.85 V on all three and on samples 1 to 4; sample 5 stopped at 32.03 us, where `set ngdebug` names only ibias. With the reset stages slew-limited (commit 28c2f2e, signoff sim) all five samples run to their end, 0.50 to 1.14% (row f0_calibrated_mismatch met), and startup runs at every corner.
   * - C2
     - The filter's operating point fails at slow process, and benches printed figures from ngspice's silent transient-op fallback (390 mV of DC offset at slow_cold).
     - blocker
     - Every bench refuses the transient-op fallback. The MIGD elements are biased from a current, and the reset Schmitt inner nodes and an idle TA4 got a few nA of bias.
     - Every bench's post script fails a run whose log shows "Transient op started" (bench/newton_op.py, tests/test_newton_op.py); row filter_dc_offset at every corner, and filter_dc_offset_mismatch on five samples.
     - signoff run of commit 8f68116: no figure is taken from a fallback. filter_dc_offset 8.2 mV (tt) and 14.7 mV (fast_hot); at slow_cold the filter has no Newton operating point (three attempts in the design failures); filter_dc_offset_mismatch 5.0, 7.8, 16.1 mV with two samples falling back; after the reset capacitors changed the mismatch draws, 5.3 to 10.7 mV on all five samples (clean-clone CI run of commit 86da5db, row met). With each operating point seeded by a continuation beside the bench (bench/seed_op.py), signoff run of commit 9d20ecc: filter_dc_offset 8.2 mV (tt), 4.3 mV (slow_cold), 14.4 mV (fast_hot), met; filter_dc_offset_mismatch 5.2 to 10.8 mV, met; no bench figure comes from a fallback, and only ta_gm at slow_cold still finds no operating point.
   * - C3
     - The gate-biased MIGD pseudo-resistors conduct about 13 times more one way at 86 mV; TA1's apparent gm drops and f0 lands about 2.6% high at slow_cold.
     - blocker
     - Each MIGD element is two PMOS halves with sources and well on their midpoint and gates one follower VGS below it, the follower fed with about 1 nA from ib; capacitors from the midpoint to both ends keep it odd at 250 kHz.
     - Bench migd (row migd_rectification, the gate's DC shift at 90 mV); ta_compression rows; cal code against the filter bench's trim code.
     - signoff run of commit 8f68116: migd_rectification 0.36 mV (tt) and 0.43 mV (fast_hot) against 1 mV, no figure at slow_cold; ta_compression rows 0.04 to 0.15% at fast_hot, no figure at tt and slow_cold; cal code 38 against the filter trim 37 at tt and 55 against 55 at fast_hot. Signoff run of commit 9d20ecc (follower diode of four sink units, 56-unit DAC): migd_rectification 0.49, 0.53 and 0.48 mV at tt, slow_cold and fast_hot, met; ta_compression rows 0.05 to 0.36% at tt and 0.02 to 0.14% at fast_hot, no figure at slow_cold; cal code against filter trim code 26 and 25 (tt), 8 and 8 (slow_cold), 43 and 43 (fast_hot).
   * - C4
     - dda_loop loaded every DDA with 1 pF and broke the loop outside the fb divider; with its real loads DDTA1 had 0.4 deg of margin at fast_hot.
     - major
     - dda_loop holds the four DDAs as wired, opens one loop at a time inside the cell with a replica of the fb branch on w, o on its real node, the comparator on bp, and each instance's ib and iset from the real bias, dac6 and adac3 cells at the trimmed code.
     - Bench dda_loop at every corner (row dda_phase_margin) and on five samples (row dda_phase_margin_mismatch).
     - signoff run of commit 8f68116: 62.7 deg (tt, DDTA1), 67.2 deg (fast_hot), no Newton operating point at slow_cold; dda_phase_margin_mismatch 63.0, 61.6, 62.3 deg on three samples, two give no figure; in the clean-clone CI run of commit 86da5db, 62.4 to 63.7 deg on four samples, sample 4 without a figure. Signoff run of commit 9d20ecc: 62.7 (tt), 53.5 (slow_cold, DDTA2, unmet) and 67.2 deg (fast_hot); dda_phase_margin_mismatch 61.6 to 63.7 deg on all five samples, met. With C8 at 0.19 pF (signoff sim of commit e916fec): 72.4, 58.2 and 79.8 deg, and 72.0 to 76.0 deg on five samples, met.
   * - C5
     - The class-AB current hangs on a 0.36/1 um diode against 2/1 um output fingers: 17% of output current per sigma at 85 C.
     - major
     - The class-AB current comes from one 2/1 um unit of the output device (seven units) fed by a bias current.
     - Row dda_phase_margin_mismatch (five samples).
     - signoff run of commit 8f68116: see C4; the worst sample margin is 61.6 deg.
   * - C6
     - The reset sequence used 0.15/80 to 0.15/240 um devices, which stall at fast_hot and can't be drawn as one gate.
     - major
     - Reset release timed by a fraction of ib into a capacitor and two Schmitt stages; every ddta device is 20 um long or less.
     - Bench startup at every corner; no ddta device longer than 20 um (read from the netlist).
     - signoff run of commit 8f68116: startup 50.8 us (tt), 42.8 us (fast_hot), stopped at slow_cold; the longest ddta device is 20 um (the netlist of that commit).
   * - C7
     - The DDA pair was one 8/1 um finger: 2 mV of offset sigma, about 6 mV at w.
     - major
     - The DDA pair is four 8/1 um fingers a side.
     - Row filter_dc_offset_mismatch; input_noise.
     - signoff run of commit 8f68116: filter_dc_offset_mismatch 5.0, 7.8 and 16.1 mV on three samples; input_noise 211.2 uVrms. In the clean-clone CI run of commit 86da5db: 5.3 to 10.7 mV on all five samples (met).
   * - C8
     - Noise 312 uVrms against 250 and supply 63.4 uA against 60; current alone can't buy the noise.
     - major
     - DDTA2 takes bp1 on both minus inputs (bp = -2 bp1), TA2 at half the ISET of TA1, the TA ISET diode built from the tails' own units (1:1), the DAC's dumped current cut, bias and A-DAC currents scaled down.
     - Rows input_noise and supply_current at tt; ta_compression_bp at TA2's swing.
     - signoff run of commit 8f68116: input_noise 211.2 uVrms and supply_current 50.7 uA at tt, both met on the schematic; ta_compression_bp 0.145% at fast_hot, no figure at tt.
   * - C9
     - Reset stores each DDA's offset once where the settled circuit holds it three times, so w drifts over milliseconds and a settling row against that end state can't pass.
     - major
     - settle_us is taken against each node's own value at the end of a 60 us run; filter_dc_offset bounds the end state.
     - Bench startup at every corner; row startup_mismatch on five samples at fast_hot.
     - signoff run of commit 8f68116: startup 50.8 us at tt and 42.8 us at fast_hot against 20 (slowest node lp1, the same with the clock stopped); startup_mismatch 41.9 to 44.0 us, one sample stopped. Signoff run of commit 9d20ecc: 45.5 (tt), 43.7 (slow_cold), 35.6 us (fast_hot), startup_mismatch 34.3 to 41.2 us; dac6's reference line sets the floor (Design failures, "Start-up settling, attempts of this pass"). With the reset change below, clean-clone CI run of commit a898f7c: 11.6 (tt), 18.0 (slow_cold), 18.4 us (fast_hot), met; startup_mismatch 18.1 to 43.4 us, unmet (RC1).
   * - R3-1
     - With bp = -2 bp1, TA2 sees 44 to 52 mV at the 40 mVpp tone and f0 lands 3.6 to 4.8% off in total.
     - blocker
     - Tone 20 mVpp; TA2 at the degeneration its 30 mV swing needs.
     - ta_compression rows at each TA's real swing at every corner; cal code against trim code; cal with the tone doubled (make review).
     - signoff run of commit 8f68116: cal within 1.25% at every corner at the 20 mVpp tone; ta_compression_bp 0.145% at fast_hot. The doubled-tone run was not repeated on this circuit.
   * - R3-2
     - The plan stated swings for Q = 4.3; at Q 5.75 hp, lp1 and lp swing 115 mV at 40 mVpp and the MIGD elements on lp1 and lp carry all of it.
     - major
     - Swings stated as Q vin and 2 (Q/Q0) vin at Q 5.75: 58 and 30 mV at the 20 mVpp tone. The MIGD element is odd at 90 mV.
     - As R3-1; bench migd at every corner.
     - signoff run of commit 8f68116: migd_rectification 0.36 and 0.43 mV at 90 mV; ta_compression_lp 0.041% at fast_hot.
   * - R3-3
     - A release sequenced by the reference clock frees the o nodes 8 to 16 us after the ramp, so a die at 1.4 sigma misses the 20 us start-up row at fast_hot.
     - major
     - MIGD gates released on rst, o nodes and class-AB gates 1 to 2 us later from a bias current into a capacitor; the DAC holds the MSB trial through reset (rtl/digshade_cal.sv).
     - Bench startup at every corner, row startup_mismatch on five samples at fast_hot.
     - signoff run of commit 8f68116: see C9. The slow settling is the filter's own (lp1), not the release. The release is now one delayed edge common to the four cells (Review of the reset change); see C9.
   * - R3-4
     - At A2 codes 1 to 4, TA4 built like TA3 compresses about 11% at the old tone and the calibrated f0 lands 0.3 to 1.4% low.
     - major
     - TA4 degenerated like TA1 (one TA design for all four); the FSM keeps A1 at its default during calibration.
     - Cal at fast_hot with A2 code 7 and at slow_cold with A1 code 7 (make crossings, outside CI).
     - make crossings on commit 0c4d7c7: A1 code 7 at slow_cold ended on code 20, 0.020% off; A2 code 7 at fast_hot ran into code 63 and the ring-down gave no f0 (listed under review_runs). With 56 fixed DAC units (signoff sim on the DAC branch of this pass) A2 code 7 at fast_hot lands on code 51, but at its Q of 4.0 the ring-down measure finds three crossings and gives no f0; still listed under review_runs.

Review of the reset change
--------------------------

The start-up work changed the plan's reset: a delayed reset common to the four cells (rstseq, with a
new bias output irst), MIGD gates joined to their inputs while reset holds, midpoint and follower-node
switches, faster bias lines and an 8 um o switch (Design failures, "Start-up pass"). A written summary
of the change, with the figures it had then, was read with the specification by one reviewer who had no
part in it, working by hand calculation only. Five faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 16 16

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - RC1
     - The shared copy sets each follower node only to the copy's voltage; each node then moves by its own mismatch (about 5.5 mV sigma, mostly the 0.15/2 um sink), its bootstrap capacitor carries that onto the midpoint, and the midpoint relaxes over ms. Four of five samples at fast_hot missed 20 us.
     - blocker
     - Proposed: free the follower nodes first and hold the gates and midpoints a few us longer. That needs a second reset phase common to the four ddtas, which the ddta's ports do not carry; not done in this pass.
     - Row startup_mismatch (five samples at fast_hot).
     - clean-clone CI run of commit a898f7c: 23.4, 30.2, 18.1, 22.1 and 43.4 us, unmet and pending; the slow parts are drifts of lp or w3.
   * - RC2
     - rstseq's 0.3/2 um threshold NMOS leaks a few nA at fast_hot, about its 3.75 nA load, so a low-threshold die could release the core while rst_n is still low.
     - major
     - Load of two units (7.5 nA), threshold NMOS 4 um long (four units stopped the filter bench's first operating point at slow_cold; Design failures).
     - rstseq alone at fast_hot with reset held for 25 us (hand deck); row startup at fast_hot.
     - det 13 mV below vdd with reset held at fast_hot (36 mV before), the leakage about a third of the load; startup 11.6 us (tt), 18.0 us (slow_cold), 18.4 us (fast_hot) in the clean-clone CI run of commit a898f7c, so no early release at the corners.
   * - RC3
     - The 0.15/2 um sink diode of the element bias is not saturated at fast_hot (VGS about 28 mV at 2 nA), so the followers carry 1.6 to 1.7 times their current, and the rectification, checked only at tt, rises towards the 1 mV row there.
     - minor
     - None yet; the row is checked at every corner.
     - Row migd_rectification at every corner.
     - signoff sim runs of the committed cells: 0.80 mV (fast_hot), 0.70 mV (slow_cold), against 0.48 and 0.53 mV before the change; the same in the clean-clone CI run of commit a898f7c (0.64, 0.70, 0.80 mV).
   * - RC4
     - The class-AB gates are still freed one ramp after the common edge, timed by each cell's own ib, so the four cells free them at different times (DDTA2 first, DDTA3 last).
     - minor
     - None: the class-AB gate holds no integrator node, and releasing it with the MIGD gates stopped the slow_cold run (Design failures).
     - Row startup at every corner, both DAC codes.
     - clean-clone CI run of commit a898f7c: startup met at every corner (18.4 us at most, both codes).
   * - RC5
     - The FSM starts on rst_n, so its first decision at 40 us can fall before a slow sample has settled (43 us on one start-up sample).
     - minor
     - None in this pass: each decision is the majority of the last three samples of a bit, taken at 32 to 40 us, and the start-up row bounds the settling at the physical reset code. A guard after the sequenced reset would cost 20 us of the 300 us DONE row.
     - Rows f0_calibrated and f0_calibrated_mismatch.
     - clean-clone CI run of commit a898f7c: f0_calibrated 1.10, 0.79, 1.34% and f0_calibrated_mismatch 0.13 to 1.36%, all on the same code as the filter bench's trim or one above.

Crossings of the specification's ranges
---------------------------------------

`make crossings` runs the shortest bench of each block once at five crossings that the signed-off
corners leave out (bench/crossings.toml), and the cal runs of R3-4. The figures below are from one run
of it on commit 0c4d7c7, on schematics, before the leakage-held reset and TA4 nodes were mended.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - bench
     - slow_cold, fast passives
     - slow_hot
     - fast_hot at 0.9 V
     - fast_hot, slow passives
     - fast_cold
     - state
   * - dac_dnl (no mismatch)
     - 0.00014 LSB
     - 0.00036 LSB
     - 0.00061 LSB
     - 0.00032 LSB
     - 0.00050 LSB
     - met
   * - dda_loop pm_deg
     - no operating point
     - 61.8 deg
     - 66.6 deg
     - 60.1 deg
     - no operating point
     - listed
   * - filter q, dc_offset_mv, vn_in_uvrms, trim code
     - no operating point
     - 5.12, 7.8 mV, 243.8 uVrms, 45
     - 4.55, 13.0 mV, 229.6 uVrms, 59
     - 4.76, 15.0 mV, 254.0 uVrms, 37
     - 4.51, 8.2 mV, 187.9 uVrms, 31
     - listed
   * - startup settle_us
     - 40.2 us
     - stopped with "timestep too small" at 5.003 us
     - 41.5 us
     - 37.8 us
     - 37.2 us
     - listed
   * - ta_gm, worst gm change
     - no operating point
     - no operating point
     - 0.148% (TA2)
     - 0.142% (TA2)
     - no operating point
     - listed

The R3-4 runs: cal at slow_cold with A1 code 7 ended on code 20 with f0 0.020% off (ring-down Q 7.57),
so the FSM's default A1 during the search holds. Cal at fast_hot with A2 code 7 ran the search into code
63, and the ring-down after it gave only three rising crossings, so it has no f0 figure. The DAC range
no longer covers A2 code 7 at fast_hot: the calibrated code at plain fast_hot is now 57 (a cal run at
fast_hot on commit 0c4d7c7), where the filter bench's trim gave 53 in the clean-clone CI run of
35b9f69. Every case that gave no figure here stays in the pending list
(review_runs). The noise at fast_hot with slow passives is above 250 uVrms, but the input_noise row
holds at tt only.
