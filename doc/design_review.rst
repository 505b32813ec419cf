Design review
=============

The plan was reviewed before any circuit was designed, by reading and arithmetic only. A second review of the plan later added the cases S1 to S4. The first landing was then reviewed by runs (L1 to L9), and the plan as changed for it once more (P1 to P4). Each finding is listed with its severity, the fix and the test or run that covers it. Where the covering test belongs to a part that is not built yet, or the fix is not in the product yet, the row says so, and signoff/pending carries the case.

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
     - rtl/tb/tb_ctrl.sv checks the (carry, code) pairs at N = 23.81. The settling run and the ten-cycle run use channel 1. In the cycle model an ideal DTC with K = T_dco / LSB, driven by the controller's codes and carries at the divider's latency, holds the time error within one LSB over 200 cycles at N = 23.81, and one carry latency more or less breaks the hold (tests/test_cycle.py).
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
     - logic bench (bench logic, cocotb on Verilator against the cycle model's tt tables): search targets swept across two adjacent bands in 0.25 MHz steps with the restart's first edge at both ends of its spread (case search_sweep, 210 targets, each locked on its first search), targets 1 MHz above the DCO's top and below its bottom (cases range_above_top, range_below_bottom: range error, parked, no lock). The model's sweep at every corner comes with the phase-domain model.
   * - R6
     - high
     - Delay cells biased from the beta multiplier move the Vernier step by 1.12 to 1.58 times over corners, and 15 x 10 ps leaves 7% margin.
     - ib_tdc from a switched-capacitor reference clocked by ref, step 11.5 ps at typical, range at least 147 ps.
     - tdc bench at every corner (rows tdc_range, tdc_step). The crossings run is not done yet.
   * - R7
     - high
     - On integer channels LMS reduces to K += -mu sign(e) and reaches its limit in 16 cycles.
     - LMS frozen when the fraction is 0, at full-scale words and before the first in-range capture.
     - logic bench (bench logic, cocotb on Verilator against the cycle model's tt tables): integer channels 20 and 120 with K unchanged for 2000 cycles after its seed is taken (cases integer_channel_20, integer_channel_120). The model's 2 ms run comes with the phase-domain model.
   * - R8
     - high
     - The chain dco, model, loop takes 42 minutes a corner, and a settling run with a 2.44 GHz node needs 183,000 steps.
     - One behavioural phase integrator emits only div_o. The ten-cycle run is its own bench.
     - loop and cycles benches, with the minutes of each run in the README (from the run folders, since report.json holds only the whole check's time).
   * - R9
     - medium
     - Sampling q on the rising ref edge that starts the next comparison falls inside the TDC's output window.
     - q and sign are captured on the falling ref edge.
     - rtl/tb/tb_ctrl.sv, and the ten-cycle run on transistors. Flow slack rows are not built yet.
   * - R10
     - medium
     - Gains as pure shifts give 54 or 67 degrees of phase margin near 1 MHz.
     - Gains as a 2-bit mantissa and a shift (kp 2.5, ki 1/16), settling run of 200 cycles judged on the last 64. L2 replaced the run by 64 cycles judged on the last 32, and the windup of a 50 ps start lowered ki to 1/64 (doc/notes.rst).
     - rtl/tb/tb_ctrl.sv checks the PI arithmetic. The settling run at typical. Phase margin from the model is not built yet.
   * - R11
     - medium
     - A K started at 240 instead of about 209 gives a 62 ps sawtooth and 4 to 6 us of LMS.
     - One DTC target of 500 ps, K seeded from the channel, LMS in the lock budget. The 4 to 6 us did not hold on fractions 1 and 99, where a K error shows only at a wrap every 100 cycles, nor for the reset seed against the ss and ff DTC gain (20% high, 27% low with two or three trim steps). LMS now acts only at the wraps, with a coarse step sized by the jump and a fine gear, runs during the gain measurement, and the trim keeps K between 136 and 248 codes. Lock needs 128 cycles within abs(w) <= 1, longer than a residue period (doc/notes.rst, Controller).
     - logic bench (bench logic, cocotb on Verilator against the cycle model's tt tables, and those tables scaled to the ss and ff full scale at trim 4): lock from reset on channels 19 and 21 at ss and ff gain from eight DCO start phases each (lock_ss_gain_*, lock_ff_gain_*, run by hand on 2ddc776 on Icarus; the same figures by signoff sim on 2079c6d on Verilator): at ss 21.52 to 24.39 us, at ff 23.02 to 28.90 us from eleven phases and 38.82 to 40.14 us from five, which miss 30 us (listed misses, pending row lock_time), and the error within one TDC step over the 200 cycles after every lock; K seeded 10% high and low on channels 1, 19, 21, 50 and 99 (k_seed_*), K within one code of the least-RMS K after 40 us except channel 19 from the high seed (1.19 codes, a listed miss). ``make logic-sweep`` runs all 121 channels at tt, ss and ff gain from start phase 0. model.lms_time_us comes with the phase-domain model.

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
     - The TDC's restart hold and the cycle model's PFD edge memory (tests/test_cycle.py). Each restart starts the accumulator from the residue of its start offset and raises p for the whole periods of it (rtl/orislope_ctrl.sv, START PHASE). logic bench (bench logic, cocotb on Verilator against the cycle model's tt tables): a search step that ends with div_o behind ref_d (case slow_search_step, each trial starting within 0.2 ns of ref_d).
   * - S2
     - high
     - Capacitors 10% low and ramp current 10% high at the reset trim give 409 ps of full scale against the 420 ps needed at 2.38 GHz. K saturates, and nothing moves the trim after reset.
     - The sequencer steps trim toward lower ramp current when K reaches its limit, then resumes LMS. The lock-time model starts from the reset trim.
     - rtl/lms.sv steps the trim when K has pushed 16 steps more past a limit than it moved, and raises a calibration error with no trim left. logic bench (bench logic, cocotb on Verilator against the cycle model's tt tables): a DTC 10% short at the reset trim steps trim to 2 and locks with K within 2 codes (case short_dtc_trim_step); a DTC short at every trim raises the calibration error and parks (case calibration_error).
   * - S3
     - high
     - A channel write between band search and lock moves the target 120 MHz away, and acquire has no exit.
     - Band search reruns on any channel write while enabled, and when acquire exceeds a timeout above its slowest valid lock.
     - Band search reruns on a channel write while enabled, on an acquisition over 1500 cycles and on loss of lock. logic bench (bench logic, cocotb on Verilator against the cycle model's tt tables): a channel write during acquire (case channel_write_in_acquire) and a frequency jump after lock (case frequency_jump: loss of lock, one new search, lock again).
   * - S4
     - high
     - In lock the words are only +-1, so the TDC acts as a bang-bang detector with about four times the linear gain, and the bandwidth moves near 6 MHz.
     - Lower kp and ki after lock. Bandwidth and noise transfer from the time model's response to a sub-picosecond reference modulation, with noise included.
     - kp_lock and ki_lock (3/8 and 3/1024 at 16 fine codes a MHz) take over at lock. logic bench (bench logic, cocotb on Verilator against the cycle model's tt tables): bandwidth from a small reference phase modulation in lock within 0.8 to 1.3 MHz (case bandwidth). model.bandwidth_mhz comes with the phase-domain model.

Review of the first landing
---------------------------

The blocks, benches and loop scripts of the first landing were read and run at tt. Each finding below was shown by a run, and the plan changed where it had to.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - The DCO's coarse and tracking switches had no DC path at their drain and source. A bit high at the operating point left its switch off, so the settling run's band fit read bands 19 to 23 near 2.6 GHz, took band 21 for a 2.381 GHz target and read w = -31 at every comparison.
     - Each coarse bit has an NMOS pull-down on its bit and an rppd pull-up to the complement, and each tracking unit long PMOS pull-ups, sized per bit (P4).
     - dco bench at tt, ss and ff, each at -40 and 125 C (signoff sim): every band set at the operating point and set after the start agree within 0.07% (band_start_error_pct). The settling run prints its fitted centre, within 0.21% of the target at tt, ss and ff (signoff sim).
   * - L2
     - high
     - The settling run took about 350 accepted points and 13 s a reference cycle at tt, so 200 cycles needed 43 minutes against the bench's 30.
     - The run starts 50 ps late, lasts 64 reference cycles and is judged on the last 32. Each DAC bit is one cap_cmim in the schematic.
     - Settling run (bench loop) in the whole run of the README: 10.2 minutes at tt, 9.8 at ss and 9.7 at ff, each with its preparation, and locked = 1 at all three (settled in 20, 11 and 14 cycles). It locked at tt only once the controller retimed the DTC code on the falling reference edge (doc/notes.rst, Controller).
   * - L3
     - high
     - The ten-cycle bench never started its loop: its alignment run logged no reference edge in 15 minutes.
     - The cause was ngspice's Icarus shim, which reads only 32 bits of a Verilog port and hung on the controller's 99-bit port. The wrapper's ports are at most 32 bits, and the run starts from the DCO fit and a divider-only run. It lasts ten reference cycles, and the DTC runs go beside the DCO fit.
     - cycles bench in the whole run of the README: correct = 1 at tt, ss and ff, 6.90 mW at tt, in 11.2 minutes at tt, 9.4 at ss and 10.8 at ff.
   * - L4
     - high
     - A 10 mV step on the DTC's vdd moved the delay by -8.7 ps at code 0 and -11.4 ps at code 255, mostly through the 435 ps start path on vdd.
     - The reference buffers, steering drivers and first output gate run from a regulated rail, and the start path is shorter.
     - Not fixed. An earlier rework on vdd_dtc moved the delay by 2.40 ps for a step of the DTC's own supply at tt, but was not landed (dtc_supply attempt 2). Moved onto vdd_dtc in the product's DTC, the start path was only about 70 ps faster and gave a supply shift of 13.86 ps and an INL of 17 ps at tt under the first-cut bias, and was reverted (dtc_supply attempt 3). With the settling bias a 10 mV supply step still moves the delay 12.58 ps at tt, mostly through vref (pending rows review_l4 and dtc_supply).
   * - L5
     - high
     - The code latches' pass gates loaded the ramp's start signals by about 1 fF a set bit, which gave +2.75 ps of DNL at 127 to 128.
     - The latches are clocked from their own buffer off ref.
     - The latches take their clocks from their own inverter pair off ref (merged from branch dtc). In hand fits of signoff sim runs of the dtc bench the DNL at code 128 fell to 1.58 ps at tt, 1.57 at ss and 1.94 at ff (dtc_inl attempt 5), and the bench now prints dnl16_ps to dnl128_ps. With the settling bias it printed 1.46 ps at tt, -0.20 at ss and 4.10 at ff at code 128 (whole run of the README), so at ff a step is left at the MSB (pending row review_l5).
   * - L6
     - high
     - The ramp cascode was in triode (vcas 17 mV), and vref followed vdd by 0.64 mV/mV through uncascoded mirrors.
     - Cascode bias near 0.2 V, and vref from the flat voltage through an op-amp and a resistor ratio or cascoded mirrors.
     - Partly fixed. The bias's vref comes from vflat through a shunt regulator and a resistor ratio, with a cascoded multiplier, and follows vdd by 0.020 to 0.039 mV/mV, 0.070 at ss and 125 C (bias bench, whole run of the README). The DTC's ramp cascode is still in triode: a saturated one made the settling run at tt read w = +-3 and was reverted (dtc_inl attempt 6, pending row review_l6).
   * - L7
     - high
     - The block benches measured while the bias settled: vdd_dtc moved 12.5 mV over the DTC sweep, ib_tdc 12.6 mV over the TDC sweep.
     - The bias settles within 1 us, and each bench measures only once its bias has settled, printing the drift over its window.
     - The bias settles within 0.84 us of en at every corner and temperature (whole run of the README), and the bias bench prints each output's settling time and vref's supply shift. The tdc bench prints ib_tdc's drift over its sweep and fails above 0.5% (0.015% at tt, whole run of the README), and the dtc bench prints vdd_dtc's span (0.6 to 2.6 mV at tt, ss and ff, whole run of the README).
   * - L8
     - high
     - The TDC's starve devices worked in triode, so xin, not ib_tdc, set the current. The step read 16.3 ps at tt and 23.7 ps at ss with an ideal bias, and the sweep covered one sign only.
     - Starve devices in moderate inversion with a wider diode, and the sweep covers both signs past the 15th step.
     - Not fixed: the starve devices still work in triode, and the step reads 12.14 ps at tt, 17.32 at ss and 10.89 at ff (tdc bench, whole run of the README). A rework in moderate inversion read 10.90, 10.18 and 10.00 ps but widened count 0 to +-45 ps and was not landed (doc/notes.rst, TDC; pending row review_l8).
   * - L9
     - high
     - The tdc bench had no operating point at ff and -40 C: the sense latches and the restart-hold flops had no DC state.
     - A reset device on each latch and resettable hold flops.
     - tdc bench at ff (signoff sim): the operating point converges without source stepping, with the latches cleared and held2 high. The crossings are not run yet (pending row crossings).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - Sign-sign LMS on the regressor (1 - r), which is never negative, reduces to K += mu sign(e) and runs away on every channel.
     - LMS on the zero-mean regressor (1/2 - r), frozen as R7 says.
     - rtl/lms.sv votes the word's jump against the residue's where the accumulator wraps (a coarse step sized by the jump, then a fine gear), with the 8 words after a wrap against the 8 before on fractions within 6 of an integer and each change of the word against the change of the residue on the others, so the recovery after a pull-in does not walk K (doc/notes.rst, Controller). logic bench (bench logic, cocotb on Verilator against the cycle model's tt tables): K seeded 10% high and low ends within one code of the K of least RMS DTC error on channels 1, 21, 50 and 99 and from the low seed on 19 (cases k_seed_*; channel 19 from the high seed ends 1.19 codes off, a listed miss), and lock from reset on channels 0, 1, 20, 50, 99, 119 and 120 holds the time error within one TDC step over 200 cycles (cases lock_channel_*).
   * - P2
     - high
     - A settling deck of 96 cycles took 21 minutes at tt, and its own measurements would take the bench past 30.
     - 64 cycles judged on the last 32, and the bench's own measurements cut to what the deck needs, in at most 4 minutes.
     - Settling run's preparation in the whole run of the README: 0.8 minutes at tt, 1.0 at ss and 1.0 at ff.
   * - P3
     - high
     - With vref held, ib_dtc still moved 0.61% for 10 mV of vdd, 3 ps at code 255.
     - The ramp current comes from the regulated rail across an rppd resistor in the DTC.
     - Not fixed. The ramp current still comes from ib_dtc; the earlier rework that took it from vdd_dtc across rppd moved the ramp slope 0.15% for a step of the DTC's own supply at tt, but was not landed (dtc_inl attempts 3 and 4, pending row review_p3).
   * - P4
     - high
     - One DC-path resistance could not serve both DCO banks: tracking units need 35 kOhm or more, the coarse MSB 2.6 kOhm or less.
     - DC paths sized per bit: coarse pull-downs of 180 Ohm (MSB) to 2.8 kOhm (bit 0) with 26 kOhm pull-ups, tracking pull-ups of 51 to 99 kOhm.
     - dco bench at tt, ss and ff, each at -40 and 125 C (signoff sim): overlap 38.9 to 46.3%, and every band set at the operating point and after the start agree within 0.07%.

Review of landings two to four
------------------------------

The landed project was run on a clean clone one bench at a time, and the waveforms of the dtc bench and of the settling runs were read cycle by cycle. The first loop stood. These findings remain.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - The DTC's INL is a smooth bow: every ramp starts near twice its settled slope and takes 300 to 500 ps to settle, so the shortest codes trip early and the delay bends at low codes (5.7 ps at ss).
     - Remove what injects the start transient, or start every ramp far enough below code 0's preset that it has died before the trip.
     - Not fixed. It is a cause for the DTC's INL rows, which stay pending with their attempts until every part of the specification is built (pending rows dtc_inl and dtc_inl_mismatch).
   * - V2
     - high
     - At ss (1.14 V, 125 C) vref is 1.017 V and the DTC's regulator has no headroom (vdd_dtc 0.924 V), so the rail follows vdd and a 10 mV step moves the delay 20.5 ps.
     - A rail low enough to stay in regulation at 1.14 V and 125 C, with the whole path from ref to ref_d on it.
     - Not fixed. It is a cause for the DTC's supply row, which stays pending with its attempts (pending row dtc_supply).
   * - V3
     - medium
     - The tdc bench steps dt by 5 ps, so the step of 12.14 ps at tt is known only to about 0.36 ps.
     - Each transition resolved to 0.5 ps or better, the step as the least-squares slope of the transitions, with the resolution printed.
     - Partly. The tdc bench (measure/tdc_bench.py) takes the step as the least-squares slope of the transitions, with step_resolution_ps and the largest bracket printed beside it. Since review W1 it bisects its 10 ps sweep to 0.5 ps only at the sign, the count-0 bin's edges, the last stage's transitions and jumps of two counts or more, and elsewhere to 6 ps. signoff sim on 05fa80d: 11.22 ps at tt (resolution 0.39 ps, range 163.5 ps), 15.96 ps at ss (range 234.1 ps), 9.96 ps at ff (range 144.0 ps), 10.96 to 11.81 ps in the mismatch samples; the sign's bracket read 0.65 ps at ss and 0.55 ps at ff after six rounds (pending row review_v3).
   * - V4
     - medium
     - In mismatch sample 2 at tt the first stage reads count 1 at +2.65 ps, and the post stops there, so tdc_codes_mismatch has no figure.
     - The post finds each code's bin wherever it lies and prints both edges of the count-0 bin.
     - The post finds each code's bin wherever it lies, prints both edges of the count-0 bin and judges missing codes on the bins. Sample 2's cause was the first and second edge gates, which pass dt with a gain of 0.2 to 0.5 near zero (doc/notes.rst, TDC); count 0 is now read by two first stages started straight from the PFD outputs. CI run on 52b948f: no missing code at tt, ss and in samples 1 and 2, but sample 3 reads no count 0 at all (codes -1 and +1 missing, pending row tdc_codes_mismatch).
   * - V5
     - high
     - In lock the TDC's words disagree with the analog error at its inputs: wrong signs for errors up to +4 ps at tt and +9.6 ps at ss, and words of +3 for errors near +5 ps on a channel that no bench uses.
     - The tdc bench drives its inputs from the DTC's output stage and the divider's retiming flop, compares in the loop's order and prints the largest misreading; the loop bench prints each word beside the analog error.
     - Partly. The tdc bench drives ref_d from a copy of the DTC's output stage and div_o from a copy of the divider's retiming flop with the loop's loads, runs 60 comparisons in the loop's order at 10 ns, and prints misread_max, misread_max_loop_order, sign_offset_ps and the words outside their sweep bins. The settling run's div_o comes through a copy of the divider's output inverter with its loads, and the loop bench prints misread_max and a misreading column over its last 32 comparisons (locked in 15 cycles at tt with misread_max 0.26, CI run on 52b948f). CI run on 52b948f: the sign flips at +3.65 ps at tt and +5.16 ps at ss, misreadings reach 2.94 word units at tt from bins that bow along the line, and loop-order words lie up to 7.5 ps outside their bins. The TDC is not mended for these (pending row review_v5).

Review of the plan changed for V1 to V5
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P5
     - high
     - After a restart the divider's first period was 32 or 33 DCO periods whatever p was, so its first edge came 1.6 to 2 ns late, and a band up to 7.6 MHz fast still read slow in band search.
     - While held, the divider's chain is loaded with the state just after a division edge, so its first period counts p + 16, and it is released by ref_d, which the controller holds at code 0 through the restart. The controller starts the accumulator from the residue of the remaining start offset and raises p for its whole periods at the first div_o edges (rtl/orislope_ctrl.sv, START PHASE), so the first comparison lands in phase. The retiming flop's rising div_o edge was made faster so the first edge stays within one DCO period at ss.
     - div bench at tt, ss and ff (signoff sim): first_count is p + 16 and the first edge's offset from the releasing edge plus p + 16 periods lies within one DCO period over five releases 0.2 periods apart (-28 to 301 ps at tt, 31 to 359 ps at ss, -151 to 177 ps at ff, T_ck 410 ps); a hand run at ss with the clock phase stepped puts the window's end near 409 ps, under 1 ps inside (doc/notes.rst, Divider). Logic bench: search targets swept across two bands with the first edge at both ends of its spread (case search_sweep), and a search step that ends with div_o behind ref_d (case slow_search_step).
   * - P6
     - high
     - The PI filter handed over from fine to tracking with a fixed 32 fine codes, but the built fine step spreads 30 to 134 kHz over corners (84 kHz at tt against a tracking step of 1.18 MHz), so a handover jumped about 1.5 MHz at tt. The loop benches rescaled kp and ki to each corner's fine step, which the product cannot do.
     - The controller measures the fine codes in one tracking unit and in one MHz in closed loop after its first settle, and uses them as the handover span and to normalise the PI gains (rtl/dco_gain.sv, rtl/pi_filter.sv). The loop benches use the controller's reset gains and normalisation.
     - logic bench (bench logic, cocotb on Verilator against the cycle model's tt tables): targets moved across tracking handovers on tables with fine steps of 30 and 134 kHz, with no loss of lock and no full-scale word, and fine_per_mhz and fine_per_track read back within 10% of the table (cases handover_fine_30k, handover_fine_134k). The loop and cycles benches run on the controller's reset gains.
   * - P7
     - high
     - The model's lock time, LMS time, spur and jitter would come from a copy of the controller in Python that no case checks against the RTL cycle by cycle.
     - The model runs the RTL itself, or a copy checked in lockstep against the RTL on the same TDC words.
     - Not built yet: it comes with the phase-domain model (pending row model).
   * - P8
     - high
     - Lock needs 64 cycles with abs(w) <= 1, so it depends on the count-0 bin, which in mismatch sample 2 at tt closes at +2.65 ps.
     - The first Vernier stage's offset is designed so each edge of the count-0 bin lies at least half a step from zero in every sample, and the lock cases also run on the sample tables.
     - Partly. Two first stages, one a sign, set the count-0 bin (doc/notes.rst, TDC), and measure/zero_bin_check.py, run by .ci/run after the sign-off, holds each edge of the printed bin at least half a step from zero in every tdc run. CI run on 52b948f: nearer edge 1.39 half steps from zero at tt and ss, 1.59 in sample 1 and 1.94 in sample 2 (-7.83/+16.00 ps at tt), but no count 0 in sample 3, so the check reads it short (pending row tdc_zero_bin). The lock cases of the model and logic bench on the sample tables come with the phase-domain model (pending row model).
   * - P9
     - high
     - Benches share no results, so the model bench would repeat each block's sweeps at every corner, 25 to 50 CPU-minutes a corner.
     - The model bench measures only what the model uses, and its minutes are recorded before any fault is added.
     - Not built yet: it comes with the phase-domain model (pending row model).

Review of the plan changed for W1 to W10
----------------------------------------

Only W1, X2 and X3 of this review and W10 of the review of landings five to seven are entered here so far. W2 to W9 and X1, X4 and X5 are not yet in this table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - high
     - The tdc bench cost 61 deck-minutes at tt on three processes, and its limit was raised from 30 to 60 minutes.
     - The tdc bench under 30 minutes a run and 40 deck-minutes, with its limit at 30 again: fewer coarse points, bisection only as far as the step's fit and the count-0 edges need.
     - Partly. One core, a 10 ps sweep, and bisection to 0.5 ps only at the key changes (see V3): 36.1 to 45.7 minutes a run at tt, ss, ff and in the samples in the CI run on 0203e1f (README), 12.0 to 13.2 deck-minutes of it in the loop's order (signoff sim on 05fa80d). Its limit stays at 60 minutes (pending row run_minutes). The model bench is not built.
   * - X2
     - medium
     - Lock from reset had about 20% margin and had run only on the tt tables.
     - The lock cases also run at the ss and ff DTC gain, from eight DCO start phases on channels 19 and 21. The gain measurement's windows have not been shortened.
     - logic bench cases lock_ss_gain_channel_19_phase_*, lock_ss_gain_channel_21_phase_*, lock_ff_gain_channel_19_phase_* and lock_ff_gain_channel_21_phase_* (the tt tables scaled to the dtc bench's full scale at trim 4, 606.9 ps at ss and 365.3 ps at ff), and ``make logic-sweep`` over all 121 channels at tt, ss and ff gain from start phase 0. At ff gain lock misses 30 us from five of the sixteen start phases (pending row lock_time). Tables of the ss and ff DCO, TDC and divider have not been run; on the 30 kHz fine-step table lock from reset takes 24.35 us on channel 50 (case handover_fine_30k). model.lock_time_us comes with the phase-domain model.
   * - W10
     - low
     - A case's first cycle read the last case's outputs; figures moved with case order.
     - Reset one cycle before each case. K reload on channel write in the bias wait: not built.
     - Start-phase figures equal whole and in groups.
   * - X3
     - high
     - CI runs eight runs at a time on 8 cores, so a run gets about one core.
     - Every run at most 25 deck-minutes, so that it ends inside 30 minutes on one core.
     - Partly. Every bench now runs one ngspice process at a time but the loop benches' preparation (two at times). In the CI run on 0203e1f (88 minutes in all) every run but the tdc bench's ended within 25 minutes; the tdc bench took 36.1 to 45.7 (W1), so it does not yet end inside 30 minutes (pending row run_minutes). The minutes of every run are in the README. In the CI run on 832ddad the logic bench failed, most likely past its 10 minutes, as its fault run took 237 s there against 114 s here; it now runs on Verilator, 2.3 minutes alone here against 6.7 on Icarus and 3.4 by signoff sim on 2079c6d beside seven other simulations, with every case's checks, failures, figures and cycle counts the same as in the Icarus run of the CI run on 0203e1f. The mismatch draws' TDC tables are not yet committed for the logic bench.
