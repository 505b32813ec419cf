dtc_supply attempt 2
====================

The changes are those of dtc_inl attempt 4 (rail at 0.9 vref, 540 um pass device, settling bias). The runs are the same as dtc_inl attempt 4.

===============================  =======  =======  =======  =======
Figure                           tt DTC   tt all   ss DTC   ss all
===============================  =======  =======  =======  =======
worst shift (ps)                 1.02     13.04    3.33     12.96
start path (ps)                  0.63     -4.22    -0.58    -3.81
ramp (ps)                        1.10     -4.43    -2.71    -6.01
output (ps)                      -0.56    -4.38    -1.51    -4.41
vdd_dtc (mV)                     0.19     3.14     0.49     4.40
ramp slope at code 255 (%)       0.09     0.41     0.22     0.62
vref (mV)                                 2.03              3.14
===============================  =======  =======  =======  =======

"DTC" steps the DTC's own supply, "all" then the whole supply, both by 10 mV and against the same edges before the steps.

For its own supply the DTC now meets the row at tt (1.02 ps against 2 ps), with vdd_dtc moving 0.19 mV. For the whole supply the bias's vref moves 2.03 mV within 130 ns of the step, and vdd_dtc moves 3.14 mV, more than the 1.83 mV that the divider passes on from vref. Every part of the path then moves by about 4.3 ps, so the delay follows vdd_dtc by about 4 ps per mV. At ss the DTC's own step moves vdd_dtc by 0.49 mV and the delay by 3.33 ps, and the whole step moves vref by 3.14 mV. The row needs vref to move under about 0.3 mV for a 10 mV step within the first cycles after it, and a regulator whose output moves under 0.1 mV for its own supply's step.

With the regulator's sink back at 10 uA the ss deck gave 4.14 ps for the DTC's own step (vdd_dtc 0.50 mV) and 15.49 ps for the whole step (vref 3.14 mV, vdd_dtc 4.35 mV).
The tt rerun with that sink and the later bias gave 2.43 ps for the DTC's own step (vdd_dtc 0.35 mV) and 13.88 ps for the whole step (vref 2.03 mV, vdd_dtc 3.30 mV).

This design is not in the product (see dtc_inl attempt 4). It is kept on the branch dtc.

``signoff sim signoff/pll.toml dtc --corner tt --samples 0`` on the changed bench (16:32 to 16:59) gave 2.40 ps for the DTC's own step (vdd_dtc 0.34 mV) and 14.59 ps for the whole step (vref 2.03 mV, vdd_dtc 3.28 mV): start path -5.23 ps, ramp -8.21 ps, output stage -4.30 ps. The ss deck (16:35 to 17:02) gave 6.51 ps for the DTC's own step and 17.44 ps for the whole step (vref 4.21 mV, vdd_dtc 5.08 mV).
