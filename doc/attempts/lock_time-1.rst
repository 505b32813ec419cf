lock_time attempt 1
===================

The controller's LMS of the DTC gain moved from the first difference of the word (acting only with abs(w) <= 7 on both words) to its second difference against the residue's, taken only where the run of equal residue steps breaks. A jump of two TDC steps or more (a second difference of 4 half steps) took a coarse step of 1.5 codes a half step and held off the next five comparisons, and smaller jumps took a fine step of 2 codes that halved at each reversal. Lock detection was unchanged (64 cycles).

Run: the logic bench (``python3 -m measure.logic --cases ...``, cocotb on Icarus against the cycle model's tt tables, with the ss and ff cases on those tables scaled by ``dtc_short`` to 606.9 and 365.3 ps at trim 4), 14 cases.

=============================  ===========  =====================
Case                           Lock (us)    Error in lock (ps)
=============================  ===========  =====================
lock_ss_gain_channel_19        20.9         9.8
lock_ss_gain_channel_21        19.9         13.6
lock_ff_gain_channel_19        22.5         12.2
lock_ff_gain_channel_21        19.7         17.7
lock_channel_50 (tt)           24.9         15.4
=============================  ===========  =====================

Every case now locked within 30 us, but 11 checks failed: the error over the 200 cycles after lock reached 12.2 to 17.7 ps against the step of 12.1 ps. A period-2 bang-bang dither alone gives a second difference of 4, so noise took coarse steps of 6 codes on every fraction with frequent events (K moved by +-6 codes at a time on channel 50), and 64 cycles of lock detection still fitted between two wraps.
