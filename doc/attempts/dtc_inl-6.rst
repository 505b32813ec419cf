dtc_inl attempt 6
=================

The design of dtc_inl attempt 5 with the ramp cascode brought out of triode (review L6, DTC part). Xmpcas (0.6/3 um) could not carry Xmncas's 50 uA, so vcas sat at 17 mV and Xmcasramp worked as a switch with 0.13 V across it.

Two versions were run. Both widen msteer and mdump and take vcas from a PMOS diode on vdd fed by a 10 uA copy of nbias (Xmncas 0.7/1 um), so that vcas, and with it nsrc, follows vdd.

- First (commit 11602d1): cascode 400/1 um, switches 120/0.13 um, Xmpcas 1.5/1 um, vcas 0.48 V at tt. This left only 0.12 V across Xmbase, which then worked in triode. The ramp current fell by 22% (1.10 to 0.85 mA at trim 4 in the hand deck), and the trim search found 551 ps at trim 7, so no trim reached the 500 ps target at tt.
- Second (commit 910e4db): cascode 800/1 um, switches 240/0.13 um, Xmpcas 0.7/1 um. Xmbase keeps about 0.28 V at every corner, where its current moves 0.3% per 10 mV, and the 240 um switches set ncas near 0.6 V instead of 0.72 V, which leaves the headroom to the cascode.

Hand DC deck of the mirror, cascode and switches alone (ideal 50 uA into ib_dtc, the ramp node forced, trim 4 at tt, 7 at ss, 1 at ff):

==================================  =======  =======  =======  =======
Figure                              before   tt       ss       ff
==================================  =======  =======  =======  =======
vcas (V)                            0.018    0.335    0.232    0.461
Xmbase Vsd (V)                               0.287    0.289    0.280
cascode Vsd at ramp 0.3 V (V)       0.12     0.308    0.231    0.404
cascode vdsat at ramp 0.3 V (V)              0.191    0.247    0.150
ramp current at 0.3 V (mA)          1.095    1.079    1.276    0.877
current change, 0.05 to 0.5 V (%)   -0.35    -0.02    -0.12    -0.01
current change, 0.05 to 0.6 V (%)   -0.62    -0.05    -0.33    -0.02
current change, 0.05 to 0.65 V (%)  -0.86    -0.09    -0.63    -0.03
==================================  =======  =======  =======  =======

"before" is the product's mirror at tt. At ss the product's mirror fell 1.6% from 0.05 to 0.5 V and 4.2% to 0.65 V. At ss 125 C the supply leaves no room for both Xmbase and the cascode above the model's vdsat with the steering switch's gate on vss: the cascode sits 16 mV under it at mid-ramp, and its current still holds within 0.33% up to 0.6 V. It falls 0.63% up to 0.65 V, just above the trip.

Runs: ``signoff sim`` of the dtc bench at tt with ``--samples 0`` (8.6 minutes for the first version and 8.1 minutes for the second, with about twelve other ngspice processes on the machine). The DNL and bit weights are hand fits of each run's dtc_tau.csv.

==============================  ============  ============
Figure                          first, tt     second, tt
==============================  ============  ============
trim                            7             3
full_scale_ps                   549.89        499.91
inl_ps                          5.28          6.71
dnl16_ps                        0.63          1.63
dnl32_ps                        0.42          -1.99
dnl64_ps                        0.57          0.39
dnl128_ps                       0.19          0.06
repeat_spread_ps                1.97          1.78
supply_shift_ps                 15.01         13.64
vdd_dtc_span_mv                 12.46         12.43
preset0_v, preset255_v          0.383, 0.097  0.403, 0.128
trip_v                          0.629         0.624
==============================  ============  ============

The DNL at code 128 fell to 0.06 ps. The INL stays near 6.7 ps because vdd_dtc drifts by 12.4 mV over the sweep while the product's bias settles, and the largest steps (3 to 4 ps at codes 4, 5, 123, 124 and 220) belong to no bit. The supply shift moved from 11.71 ps (attempt 5) to 13.64 ps. A hand split of the supply-step edges into start, ramp and output on the run's waveforms gives about -4, -3 and -3.5 ps at every code in both runs, with vdd_dtc moving 5.7 to 6.2 mV for the 10 mV step. Outside the bench's edge grid the waveform is sampled every 50 ps, so the split and the difference between the runs lie within the bench's numerical scatter of about 2 ps.

The second version at ss (``signoff sim`` of the dtc bench, ``--samples 0``, 7.9 minutes) gave trim 5, full scale 488.37 ps, INL 11.69 ps, DNL 0.44, 0.56, 0.29 and 0.29 ps at codes 16, 32, 64 and 128, supply shift 20.83 ps, repeat spread 1.46 ps and a vdd_dtc span of 5.63 mV. The INL is a smooth bow of -11 ps with its peak near code 86, and a fit to eight bit weights leaves 3.0 ps rms, so it follows the rail's drift over the sweep rather than the bits. The first cut read 7.00 ps at ss in the whole run on main.

The settling run at tt with the second version (``signoff sim`` of the loop bench, ``--samples 0``, 8.8 minutes) printed locked = 0. The words read +-1 from cycle 29 on, with a run of +-3 at cycles 48 to 54 and one -3 at cycle 69, inside the last 32. The same run with the design of attempt 5 locked (below), and the phase at the TDC did not spread more with the cascode: from ref_d to the divider's edge, at half the supply, the last 31 comparisons ran from -1.75 to 3.99 ps, against -2.60 to 4.24 ps with attempt 5's design. Why the TDC read +-3 there was not found. The second version's 240 um switches and the 800/1 um cascode load the mirror's nodes (nsrc, ncas, vcas) with several pF and the steering drivers with 0.33 pF, which switch at the trip, shortly before the TDC samples. The cascode change was reverted (commit 60b1903), so the product keeps the first cut's cascode in triode.
