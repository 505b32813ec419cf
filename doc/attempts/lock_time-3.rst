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
