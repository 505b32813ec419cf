dtc_supply attempt 1
====================

The changes are those of dtc_inl attempt 3. The bench now steps the DTC's own supply first and the whole supply 130 ns later, each by 10 mV, and prints the shift of the start path (ref to msteer's gate), the ramp (to the comparator's trip) and the output (to ref_d) at the worst code.

Runs of ``signoff sim signoff/pll.toml dtc`` at tt and ss, the same runs as dtc_inl attempt 3.

===============================  =======  =======  =======  =======
Figure                           tt DTC   tt all   ss DTC   ss all
===============================  =======  =======  =======  =======
worst shift (ps)                 2.37     9.39     10.46    17.07
start path (ps)                  -1.19    -4.48    -2.66    -4.89
ramp (ps)                        -2.01    -4.02    -5.14    -7.55
output (ps)                      -0.47    -2.89    -3.09    -5.05
vdd_dtc (mV)                     0.41     4.48     3.68     6.63
ramp slope at code 255 (%)       0.05     0.50     0.49     0.77
vref (mV)                                 4.36              4.45
===============================  =======  =======  =======  =======

"DTC" steps the DTC's own supply, "all" then the whole supply, both against the same edges before the steps.

For the whole supply the bias's vref moves 4.4 mV, and vdd_dtc follows it. The start path and the comparator run from vdd_dtc, so their delay moves by about 0.16% per mV of vdd_dtc. The DTC's own step moves vdd_dtc by 0.4 mV through the regulator's finite output resistance. The output level shifter keeps the last gate on vdd from switching at a low overdrive (a plain inverter there moved 2.9 ps by itself in a hand run). At ss the regulator has dropped out (see dtc_inl attempt 3), so vdd_dtc follows the DTC's supply by 0.37 mV per mV. The row needs vref to hold within about 0.5 mV for a 10 mV step, a pass device that stays saturated with 0.17 V across it at ss, and the regulator's line rejection to improve.

This design is not in the product. spice/dtc.sp keeps the circuit it had before this attempt until the bias settles before the bench measures, and the design of this attempt is kept on the branch dtc.
