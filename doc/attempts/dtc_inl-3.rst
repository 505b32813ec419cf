dtc_inl attempt 3
=================

The start path, the code latches and the ramp current were reworked:

- ref drives a NAND, an inverter and the msteer driver on vdd_dtc (three gates, about 250 ps, against five gates and 435 ps on vdd before), and the dump opens one gate after msteer closes
- the code latches and the preset timing chain each have their own inverter pair off ref, on vdd, so the held bits no longer load the start path
- the ramp current is set by an op-amp that forces 0.58 of vdd_dtc across an 11 kOhm rppd through a cascoded one-unit copy of the ramp mirror, so the ramp current and the presets follow the same rail and ib_dtc only biases the op-amps and the cascode
- the cascode is 400/1 um and msteer and mdump are 120 um wide, because a saturated msteer sets ncas near 0.67 V and the 60 um switch left the cascode in triode at ss
- the regulator's pass device is 270/0.5 um (was 80/0.13 um) for a higher output resistance

Runs of ``signoff sim signoff/pll.toml dtc``: tt with the eight-trim search (41 minutes, with three mismatch samples that ran beside it and were stopped, then the post rerun by hand on the same waveforms), and ss with ``--samples 0`` and the two-run trim search (24 minutes).

========================  =======  =======
Figure                    tt       ss
========================  =======  =======
trim                      4        7
inl_ps                    12.83    11.06
full_scale_ps             481.8    540.0
dnl16_ps                  -0.07    0.14
dnl32_ps                  0.09     0.30
dnl64_ps                  0.06     0.27
dnl128_ps                 0.61     0.61
order_error_ps            -24.2    -23.6
repeat_spread_ps          0.97     3.70
vdd_dtc span, sweep (mV)  14.0     10.8
vdd_dtc from settled (mV) 13.1     9.5
vcas_v                    0.391    0.303
tau0_ps                   1043     1241
========================  =======  =======

The DNL at the major transitions dropped from 2.75 ps (code 128) and 1.55 ps (code 16) to 0.61 and -0.07 ps. The INL is a bow of -12 ps, and it follows the bias's vref, which rose from 946.6 to 960.5 mV during the sweep (edges 44 to 300) and settles only about 2 us after the operating point. vdd_dtc followed it by 14 mV. The ramp and the presets cancel that drift, but the 500 ps of gates on vdd_dtc do not. The bench now fails while vdd_dtc is more than 0.5 mV from its settled value, so neither run gave a row figure. The sweep needs a bias that settles before the warm-up ends.

At ss the bias's vref settles near 0.972 V, and with 1.14 V on vdd the regulator's pass device has too little headroom: vdd_dtc sat at 0.931 to 0.942 V, out of regulation.

To see the DTC without the bias's drift, the ss deck of that run was also run by hand with the bias replaced by a fixed vref of 0.9716 V (the settled value at ss) behind 10 kOhm and 2 pF and an ideal 50 uA sink on ib_dtc (20 minutes, post by hand). This is a design run, not a bench.

==========================  =======
Figure                      ss, hand
==========================  =======
trim                        7
inl_ps                      2.03
full_scale_ps               561.1
dnl128_ps                   0.74
largest DNL (ps)            1.66 at code 56
repeat_spread_ps            2.11
order_error_ps              1.32
vdd_dtc span, sweep (mV)    2.9
supply shift, DTC step (ps) 9.91
==========================  =======

The INL is still above the row. Its DNL is scattered over codes that are no bit transitions, and eight repeats of code 128 spread by 2.1 ps, so the regulator in dropout lets vdd_dtc wander with the code history. A pass device that stays saturated at ss comes first.

This design is not in the product. spice/dtc.sp keeps the circuit it had before this attempt until the bias settles before the bench measures, and the design of this attempt is kept on the branch dtc.
