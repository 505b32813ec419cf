lock_time attempt 2
===================

On top of attempt 1: the coarse step needs a jump of four TDC steps (a second difference of 8), lock detection needs 128 cycles with abs(w) <= 1 and 32 words of each sign, LMS runs during the DCO gain measurement as well, and the fine step doubles after three steps the same way.

Run: the logic bench on the 14 cases of attempt 1 and the two handover cases.

=============================  ===========  =====================  ==========================
Case                           Lock (us)    Error in lock (ps)     K at 40 us (end-point K)
=============================  ===========  =====================  ==========================
lock_ss_gain_channel_19        22.9         5.8                    176.0 (175.1)
lock_ss_gain_channel_21        21.2         5.7                    175.5 (175.0)
lock_ff_gain_channel_19        none         -                      -
lock_ff_gain_channel_21        24.1         9.3                    233.7 at trim 1 (236.2)
=============================  ===========  =====================  ==========================

The ss cases passed, and the tt cases but one (on channel 21 from the high seed K ended 1.3 codes below the end-point K). At ff the true K at trim 2 is 254.4 to 254.6 on channels 21 and 19, within a code of the 255 limit, and LMS settled against the limit. On channel 21 the pressure stepped the trim to 1 and K ended 2.5 codes low. On channel 19 no lock came within 30 us in this run. Run on its own in the order of the ff cases, the same case locked at trim 2 against the limit, and the trim then stepped to 1 in lock, which moved the phase by 33 ps. On fractions 1 and 99 the loop sits in lock for tens of cycles on one side of the sign's threshold before and after each wrap, and the second difference there followed the dither more than the jump: in a hand run of the logic bench's harness (a scratch cocotb test, not committed) on channel 21 at tt with LMS held and K 2 or 5 codes above the end-point K, its votes over 10 wraps averaged to zero.
