dtc_inl attempt 5
=================

The product's DTC (first cut with the later fixes) with one change for review L5. The eight code-latch pass gates took their clocks from ref_n and ref_p, which also start the ramp, and their gate load depends on the held bit. They now take them from their own pair of inverters off ref, on vdd (Xlatchclkn, Xlatchclkp), so ref_n and ref_p carry the same load at every code. The latches are still transparent while ref is low and hold while it is high, which suits the controller that changes the code on the falling ref edge.

Run: ``signoff sim`` of the dtc bench at tt with ``--samples 0``, commit b7a50eb, 8.5 minutes with about twelve other ngspice processes on the machine. The DNL and the bit weights are a hand fit of the run's dtc_tau.csv.

==============================  =======
Figure                          tt
==============================  =======
trim                            3
full_scale_ps                   500.01
inl_ps                          6.84
dnl16_ps                        0.29
dnl32_ps                        1.16
dnl64_ps                        0.29
dnl128_ps                       1.58
largest DNL (ps)                5.17 at code 114
repeat_spread_ps                2.53
supply_shift_ps                 11.71
vdd_dtc_v                       0.952
vdd_dtc_span_mv                 12.42
preset0_v, preset255_v          0.372, 0.080
trip_v                          0.637
==============================  =======

The DNL at the major transitions fell from the review's 2.75 ps (code 128) and 1.55 ps (code 16) to 1.58 and 0.29 ps. The INL did not follow: it is 6.84 ps against 6.32 ps in the whole run on main, and it lies in a bow and in steps of 4 to 5 ps around codes 108 to 116 that belong to no bit. vdd_dtc moves by 12.4 mV over the sweep while the product's bias settles (review L7), at about 4 ps per mV of the rail, so this bench cannot show an INL near the row until the bias settles before the sweep. The vcas of this design is 17 mV (hand DC deck of the mirror at tt), as in the review.

After dtc_inl attempt 6 and dtc_supply attempt 3 were reverted, this is the design on the branch (commit 60b1903, whose spice/dtc.sp is that of b7a50eb). It was run at ss and ff with ``signoff sim`` of the dtc bench (``--samples 0``, 8.0 and 9.0 minutes side by side), and the settling run (loop bench, ``--samples 0``) was run at tt and ss on the same spice/dtc.sp.

==============================  =======  =======
Figure                          ss       ff
==============================  =======  =======
trim                            6        0
full_scale_ps                   496.81   497.88
inl_ps                          6.28     6.14
dnl16_ps                        0.52     0.36
dnl32_ps                        -0.20    0.24
dnl64_ps                        -0.61    0.32
dnl128_ps                       1.57     1.94
repeat_spread_ps                1.55     2.50
supply_shift_ps                 20.37    8.09
vdd_dtc_v                       0.912    0.970
vdd_dtc_span_mv                 5.91     8.68
==============================  =======  =======

The INL is 6.28 ps at ss against 7.00 ps in the whole run on main, and 6.14 ps at ff against 5.79 ps, while vdd_dtc drifts by 5.9 and 8.7 mV over the sweep. At ff the largest steps (4 to 6.5 ps at codes 149 to 169) belong to no bit. The DNL at code 128 stays between 1.6 and 1.9 ps at every corner, so some of L5's step is left. A fit to eight bit weights gives bit 7 a weight of 1.007 to 1.008 LSB a unit at ss and ff.

The settling run printed locked = 1 at tt (settled in 27 cycles, 0.9 minutes of preparation and 9.4 of deck) and at ss (24 cycles, 0.8 and 8.3 minutes). Over the last 31 comparisons the phase from ref_d to the divider's edge ran from -2.60 to 4.24 ps at tt and from -3.32 to 12.27 ps at ss (hand fit of the runs' waveforms).
