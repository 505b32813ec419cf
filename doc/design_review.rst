Design review
=============

The plan was reviewed before any circuit was designed, by reading and arithmetic only. A second review of the plan later added the cases S1 to S4. Each finding is listed with its severity, the fix and the test or run that covers it. Where the covering test belongs to a part that is not built yet, the row says so, and signoff/pending carries the case.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - On channel 1 (N = 23.81) the divider edge is early by r T_dco. A DTC delay of r T_dco doubles the error, LMS drives K to its limit and no fractional channel locks.
     - The DTC delays the reference by (1 - r) T_dco, with code = round(K (1 - r)).
     - rtl/tb/tb_ctrl.sv checks the (carry, code) pairs at N = 23.81. The settling run and the ten-cycle run use channel 1. The time model's 200-cycle hold is not built yet.
   * - R2
     - high
     - Channels 0 to 19 toggle p between 0111 and 1000. The 2/3 cells read their bits at different times, so a change within a cycle gives N from 16 to 31.
     - The controller sends a static p and one carry bit. The divider registers carry on div_o and forms p + carry inside.
     - div bench, carry stepped at 20 offsets across the reference period (row div_modulus).
   * - R3
     - high
     - With 1 pF and 1.1 mA the slope is 1.1 mV/ps, so 500 ps needs 550 mV of preset below a 0.47 V trip point. Only about 386 ps is reachable.
     - Ramp of 1.4 pF at 0.8 mV/ps, presets from 0.05 to 0.45 V, DAC unit of 2.3 fF.
     - dtc bench prints the presets at codes 0 and 255 and the trip voltage (rows dtc_full_scale, dtc_inl).
   * - R4
     - high
     - The word sign * count reads 0 for any error under one step, and the loop settles into a 5.7 ps rms triangle across the 20 ps bin.
     - Mid-riser word w = sign (2 count + 1).
     - rtl/tb/tb_ctrl.sv and tests/test_tdc_post.py check the word (+-3 ps gives +-1, +-13 ps gives +-3). model.jitter_ps is not built yet.
   * - R5
     - high
     - Binary search can keep a band a whole step above the target, and the restart's first edge is uncertain by one DCO period, so the target can sit outside tracking reach.
     - Tracking preset 4 units high during search, accumulator and DTC code zeroed at restart, 64-cycle waits on the last two steps, range error only after the end band is measured.
     - Not built yet: band search and its model and logic-bench sweeps come with the sequencer.
   * - R6
     - high
     - Delay cells biased from the beta multiplier move the Vernier step by 1.12 to 1.58 times over corners, and 15 x 10 ps leaves 7% margin.
     - ib_tdc from a switched-capacitor reference clocked by ref, step 11.5 ps at typical, range at least 147 ps.
     - tdc bench at every corner (rows tdc_range, tdc_step). The crossings run is not done yet.
   * - R7
     - high
     - On integer channels LMS reduces to K += -mu sign(e) and reaches its limit in 16 cycles.
     - LMS frozen when the fraction is 0, at full-scale words and before the first in-range capture.
     - Not built yet: LMS comes with the sequencer.
   * - R8
     - high
     - The chain dco, model, loop takes 42 minutes a corner, and a settling run with a 2.44 GHz node needs 183,000 steps.
     - One behavioural phase integrator emits only div_o. The ten-cycle run is its own bench.
     - loop and cycles benches, with their minutes from report.json in the README.
   * - R9
     - medium
     - Sampling q on the rising ref edge that starts the next comparison falls inside the TDC's output window.
     - q and sign are captured on the falling ref edge.
     - rtl/tb/tb_ctrl.sv, and the ten-cycle run on transistors. Flow slack rows are not built yet.
   * - R10
     - medium
     - Gains as pure shifts give 54 or 67 degrees of phase margin near 1 MHz.
     - Gains as a 2-bit mantissa and a shift (kp 2.5, ki 1/16), settling run of 200 cycles judged on the last 64.
     - rtl/tb/tb_ctrl.sv checks the PI arithmetic. The settling run at typical. Phase margin from the model is not built yet.
   * - R11
     - medium
     - A K started at 240 instead of about 209 gives a 62 ps sawtooth and 4 to 6 us of LMS.
     - One DTC target of 500 ps, K seeded from the channel, LMS in the lock budget.
     - The loop benches seed K from the measured DTC step. LMS time from the model is not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - A search step ends with div_o behind ref_d, and the divider restart leaves the PFD set by ref_d with no matching div_o. The first edge of the next band then only clears the stale state, and the sign read after 64 cycles can still say slow.
     - The TDC has a restart input, and its PFD stays in reset until two falling edges of ref_d have passed after restart falls, so the divider's first div_o meets its own ref_d. The controller also ignores the comparisons while the divider's carry registers fill. The model must keep the PFD's edge memory during search.
     - The TDC's restart hold is built and was checked once in a hand deck outside the benches, where the first comparison after the hold paired div_o with its own ref_d. Band search and the model's PFD memory are not built yet (pending row review_s1).
   * - S2
     - high
     - Capacitors 10% low and ramp current 10% high at the reset trim give 409 ps of full scale against the 420 ps needed at 2.38 GHz. K saturates, and nothing moves the trim after reset.
     - The sequencer steps trim toward lower ramp current when K reaches its limit, then resumes LMS. The lock-time model starts from the reset trim.
     - Not built yet: the sequencer and LMS come later (pending row review_s2).
   * - S3
     - high
     - A channel write between band search and lock moves the target 120 MHz away, and acquire has no exit.
     - Band search reruns on any channel write while enabled, and when acquire exceeds a timeout above its slowest valid lock.
     - Not built yet: the sequencer comes later (pending row review_s3).
   * - S4
     - high
     - In lock the words are only +-1, so the TDC acts as a bang-bang detector with about four times the linear gain, and the bandwidth moves near 6 MHz.
     - Lower kp and ki after lock. Bandwidth and noise transfer from the time model's response to a sub-picosecond reference modulation, with noise included.
     - Not built yet: the model and lock detection come later (pending row review_s4).
