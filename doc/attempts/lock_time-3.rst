lock_time attempt 3
===================

On top of attempt 2: in lock every fine step is 2^-mu codes, the trim steps once K has been pushed 4 codes past 248 or below 136 (soft bounds inside the 128 to 255 range), so a K near a limit is trimmed during acquisition and not in lock. On fractions within 6 of an integer the fine vote is the sum of the 8 words after the wrap less the 8 before, cast 8 cycles late, and on the other fractions it is every change of the word against the change of the residue. K is judged against the K of least RMS DTC error over the channel's residues (``best_k`` in rtl/tb/test_logic.py), which with the tables' INL lies up to 0.9 code from the end-point K.

Run: the whole logic bench (``python3 -m measure.logic``, 35 cases) and ``make logic-sweep``.

=============================  ===========  =====================  ===========================
Case                           Lock (us)    Error in lock (ps)     K at 40 us (least-RMS K)
=============================  ===========  =====================  ===========================
lock_ss_gain_channel_19        21.8         7.0                    176.7 (176.0)
lock_ss_gain_channel_21        21.9         6.5                    176.1 (175.8)
lock_ff_gain_channel_19        26.2         4.7                    236.6 at trim 1 (236.4)
lock_ff_gain_channel_21        28.0         4.7                    236.9 at trim 1 (236.4)
k_seed_channel_19_high         24.9         6.1                    214.4 (213.4)
k_seed_channel_21_high         21.2         5.2                    214.2 (213.4)
=============================  ===========  =====================  ===========================

Every lock case passes, at tt, ss and ff gain, and ``make logic-sweep`` locked all 121 channels from reset at tt, ss and ff gain within 30 us (slowest 27.35 us at tt on channel 32, 27.47 us at ss on channel 30, 28.01 us at ff on channel 21), each with the error within one TDC step over the 200 cycles after lock. Before the fine step was held at 2^-mu codes in lock, that sweep read 15.3 ps at ss and 13.4 ps at ff on channel 69 and 55.0 ps at ff on channel 81, where K wandered by up to 2 codes in lock. One check still fails: on channel 19 from a seed 10% high, K ends 1.01 codes above the least-RMS K after 40 us, against one code. The window vote settles up to 1.2 codes above that K on fractions 1 and 99 on the tt tables. A second difference of three 8-word windows (slope removed) and 4-word windows were each tried once on the 9 cases of channels 19 and 21 and were worse (K up to 3.9 codes off at ss, no lock at ff), so they were not kept. The case stays in the bench as a listed miss (measure/logic.py).

From eight DCO start phases
---------------------------

The figures above came from a harness whose reset read the controller's outputs in the cycle in which it lowered rst_n, so each case's first cycle ran on the outputs the previous case left, and each lock case ran from a DCO start phase set by the case before it. The harness now asserts the reset one reference period before a case's first cycle. The 32 start-phase cases below gave the same figures in the whole bench as in runs of their own group of eight or sixteen cases, and three of them (ff channel 21 from 4/8 and 6/8, ff channel 19 from 7/8) run alone gave them too. The same run with the old harness, each case run first, gives the same figures for ff channel 21 from phases 4/8 and 6/8.

Run: ``python3 -m measure.logic`` on 2ddc776, the RTL of 10ec4c9 with the new harness (63 cases); cases lock_<corner>_gain_channel_<n>_phase_<e>of8, the DCO started e/8 of its period from phase zero, cycle model, no noise.

=================  ============================  =====================================  ==========================
Gain, channel      Lock from enable (us)         Misses of 30 us (lock, band searches)  K at 40 us (least-RMS K)
=================  ============================  =====================================  ==========================
ss, 19             21.79 to 24.39                none                                   176.47 to 176.72 (176.00)
ss, 21             21.52 to 22.49                none                                   175.98 to 176.05 (175.75)
ff, 19             23.02 to 26.30 (five phases)  1/8, 3/8, 5/8: 39.60 to 40.14, two     235.85 to 236.93 (236.38)
ff, 21             26.97 to 28.90 (six phases)   0, 6/8: 38.82 and 38.86, two           235.82 to 239.04 (236.38)
=================  ============================  =====================================  ==========================

The time error stays within one TDC step over the 200 cycles after every lock. At ff the reset trim 4 needs K near 291 codes, so LMS steps the trim from 4 to 1, and each step leaves K near 236 to 243 codes, to be pushed 4 codes past 248 before the next. On fractions 1 and 99 a wrap, and so a fine vote, comes once in 100 cycles. From the start phases that miss, the walk has not settled when the 1500-cycle acquisition time-out runs band search again, and lock comes near 39 to 40 us. On channel 21 from phases 1/8 and 5/8, K left the step to trim 1 and rose to 239.8 codes before lock at 27 us, and in lock LMS moves it 1/16 code a wrap: at 40 us it reads 239.04 against 236.38. From phase 0, lock came at 38.82 us and K reads 1.44 codes above. These seven cases stay in the bench as listed misses (measure/logic.py), with k_seed_channel_19_high, which now reads 214.57 against 213.38 (1.19 codes).

``make logic-sweep`` runs each channel from start phase 0 only.
