dtc_supply attempt 3
====================

The design of dtc_inl attempt 6 (second version) with the start path on the regulated rail (review L4, commit 4c63ffa). ref drives the steering NAND directly, and the NAND, an inv_4 and an inv_16 into msteer's gate, the inv_8 into mdump's gate, the comparator's first output inverter and the fired_b inverter run from vdd_dtc. The reference buffers, the latch clocks and the preset timing stay on vdd.

In a hand transient at tt (the bench's deck, 45 ns, trim 7) msteer's gate reached 80% of its swing 345 ps after ref, against 417 ps through the five gates on vdd, and its fall from 80% to 20% took 107 ps. Three gates at 0.95 V are barely faster than five at 1.2 V.

Run: ``signoff sim`` of the dtc bench at tt with ``--samples 0`` (8.2 minutes, about twelve other ngspice processes on the machine).

==============================  =======
Figure                          tt
==============================  =======
trim                            3
full_scale_ps                   470.52
full_scale_trim3_ps (search)    493.56
inl_ps                          17.02
largest DNL (ps)                -1.80 at code 3
dnl128_ps                       0.01
repeat_spread_ps                19.74
supply_shift_ps                 13.86
vdd_dtc_span_mv                 11.61
==============================  =======

The supply shift did not improve (13.86 ps against 13.64 ps with the start path on vdd). The whole-supply step moves vdd_dtc by 5.8 to 6.3 mV through the bias's vref, and the start path on vdd_dtc moves about as much for 6 mV of its slower rail as it did for 10 mV of vdd. The INL grew to 17 ps in a smooth bow, and repeats of one code spread by 19.7 ps: the start path now follows vdd_dtc's drift of 11.6 mV over the sweep while the product's bias settles, as the 500 ps of gates on vdd_dtc did in dtc_inl attempt 3, where the ramp and the presets cancel that drift and the gates do not. The change was reverted (commit d1eae8e). It needs a bias whose vref has settled before the sweep and holds within about 0.5 mV for a 10 mV step.
