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
     - Clean-clone CI run of commit 35b9f69 (TA tails 14:9:14 over a 1:1 diode, bench still at the old iset values): 86 mV drop 1.67% (tt), 3.10% (slow_cold), -0.38% (fast_hot); 22 mV drop 0.79, 0.59, 0.50%; both rows pending. Cal code 35 and trim code 35 at tt. The earlier full signoff run of the first circuit (commit cfba932): 86 mV drop 3.35% (tt), 5.14% (slow_cold), 0.30% (fast_hot); 22 mV drop 0.71, 0.49, 0.48%. Both rows are pending. Cal code 30 and trim code 30 at tt. The cal run with the tone doubled (make review, tt) stopped with "timestep too small" at 260 us, so it gave no code (listed under review_runs).
   * - DR2
     - bp's DC is vcm less TA2's offset; against mid-rail that costs 1.1 to 2.5% of f0 at slow_cold.
     - blocker
     - The cmp cell holds bp at the falling edge and compares the live bp with it at the rising edge, so DC at bp cancels and the signal doubles.
     - Row f0_calibrated_mismatch (5 samples); cal on a copy with 3 mV in series with DDTA2's yp1 (tests/cases/dr2_ta2_offset.patch, make review).
     - Comparator and hold offset: 11 fixed-seed samples gave sigma 0.39 mV (3 sigma 1.18 mV) in a block run. Row f0_calibrated_mismatch gave no figure: every sample stops with "timestep too small" (pending). The DR2 copy (make review) stopped at 20 us at tt; at 0.85 V it calibrated to code 32, f0 1.09% high, but the plain 0.85 V run of the same netlist stopped, so the two cannot be compared yet (listed under review_runs).
   * - DR3
     - The supply ramps from 0, and coupling capacitors and MIGD gates start uncharged; only pseudo-resistors with ms time constants correct them.
     - blocker
     - rst enters each ddta. While it is high, switches tie the MIGD gates to ref and fb, the class-AB gate to its bias and o to ref. Reset is held inside the cell until its own ib current exists, then released in turn.
     - Bench startup at every corner; idd_ua in the cal bench at tt.
     - Clean-clone CI run of commit 35b9f69: startup gives no figure (nodes still outside 2 mV at the end of the run at tt and fast_hot, transient-op fallback at slow_cold); idd_ua at tt 47.4 uA (row supply_current met). The earlier full signoff run of the first circuit (commit cfba932): the class-AB gates are within 0.7 mV 20 us after release, but w3, lp and bp1 are still 7.8, 4.8 and 3.4 mV off the operating point after the 60 us run at tt, because reset stores the DDA offset on the MIGD gates; row pending. idd_ua at tt: 63.4 uA (row pending).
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
     - DDA2's noise at bp also drives TA2 and reaches the input through |1 - A1 + j w C1/gm1|; the corrected total is 198 to 254 uVrms.
     - major
     - Per-source budget with DDA2 at 14 uA; the filter bench prints each instance's share.
     - Bench filter, .noise at tt, shares printed by bench/noise_shares.py.
     - Clean-clone CI run of commit 35b9f69, with DDTA2 at a signal gain of two: 217.7 uVrms at tt (row input_noise met on the schematic), DDTA2 75.6%, DDTA1 23.9%. The first circuit (commit cfba932): 312 uVrms, DDTA2 88%, DDTA1 11%. DDA2 gives about 98 nV/rtHz at ib 1.75 uA and TA2 about 94 nV/rtHz, against 60 and 40 in the budget.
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
     - Clean-clone CI run of commit 35b9f69: Q 4.85 (tt) and 4.65 (fast_hot), ring-down Q 4.84 at tt; slow_cold gives no value (operating point fails, row pending). The first circuit (commit cfba932): Q 4.94 (tt) and 4.73 (fast_hot) from the filter bench, inside 5 +-5% at tt; slow_cold gives no value (operating point fails, row pending). Ring-down Q 4.94 at tt.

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
     - Clean-clone CI run of commit 35b9f69: 9.8 mV (tt), 15.7 mV (fast_hot); the first circuit (commit cfba932) gave 6.7 mV (tt), 10.9 mV (fast_hot) against 20 mV; slow_cold gives no value (pending). The pseudo-resistors still rectify large swings (listed as ddta_rectification).
   * - R2-2
     - Q, noise and phase margin can be signed off on schematics although the rows ask for extracted MI-DDTAs.
     - major
     - None yet: the ddta is not drawn. Until it is, the three rows run on the schematic and the pending entry ddta_layout says so.
     - Pending list.
     - Still open and listed.
   * - R2-3
     - At A2 code 7, 85 C, high capacitance and high rppd the search saturates at code 63 and f0 ends 5 to 6% low.
     - major
     - A2 step halved to 0.025 per code (ia2 = 0.468 uA, half of ia1).
     - Filter bench at fast_hot with A2 code 7 (make review). fast_hot has low rppd, so it is a weaker case than the one reported.
     - Filter bench, fast_hot, A2 code 7 (make review): trim code 56 of 63, f0 252.1 kHz with rnd, so the search no longer saturates there. The high-rppd crossing of the case is not one of the signed-off corners and was not run.
   * - R2-4
     - At A1 code 7 at slow_cold Q is 9.5, the tone overdrives the TAs and the calibrated f0 is about 2.4% high.
     - major
     - The A1 pins pass through the FSM, which applies the default code 2 until DONE and the pin code after it.
     - Cal at slow_cold with A1 code 7 (make review).
     - The cal run at slow_cold with A1 code 7 (make review) stopped with "timestep too small" at 32 us, where the nominal slow_cold run also stops; no figure (listed under review_runs).
