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
