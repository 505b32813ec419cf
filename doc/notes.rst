Design notes
============

Failures met while building the first loop, each with its cause and fix.

Bias
----

- A plain beta-multiplier current spread by more than 25% over temperature and the rppd corners. The output currents are now a temperature-flat voltage across an rppd resistor, forced by an op-amp loop.
- The flat voltage (an NMOS Vgs plus the multiplier's PTAT drop) is flat only near 0.41 V, too low for an NMOS-input op-amp. Both op-amps have PMOS input pairs.
- With vref at 0.95 V only 0.19 V of headroom is left at ss, and a strong-inversion PMOS mirror left saturation. vref is driven by a weak-inversion PMOS mirror.
- Mirror copies with unequal finger widths were 15% off. Every PMOS copy uses fingers of 2 um by 1 um.
- The long NMOS output mirrors see about 0.65 V on the drain against 0.3 V on the diode, which read 9 to 17% high. Their ratios were trimmed (4.5 for ib_dtc, 0.9 for ib_tdc).
- A pulse reference forced about 50 steps a cycle and six minutes a run. The bench squares a sine with a kit buffer and drives ref through 50 Ohm.
- A 1 Ohm supply source stopped trap integration with "timestep too small" during the 10 us ramp. The ramp drives vdd directly.
- Loose tolerances with 2 ns steps left the switched capacitor's charge unresolved, and ib_tdc read 12.8 uA instead of 18.4 uA. The bench keeps the default tolerances.
- An average over a window past the end of a run returned 0 without failing. A late sample feeds every figure, so a short run shows as failed.

Divider
-------

- A TSPC flop's output flipped back while the clock was high, because a falling input shared charge onto the first-stage node. The clock PMOS was moved next to that node.
- The first cell read the next cell's mod signal one input period after q1 rose, 393 ps after ck against a 410 ps period, which gave extra div_o pulses. The cells use the classic form that reads mod two input periods after q1 rises.
- Kit flip-flops of 34 devices made 20 ns of the bench take 2.3 minutes. The reference-rate registers are own flops of 16 to 20 devices.
- At 3 GHz and ss the word register missed its bit 3 (a count of 16 instead of 24), because a load on the slave node could not be written within the one-period clock pulse. The output is buffered from the slave, with a larger master inverter and a stronger register clock driver.
- The divider counts the word loaded one div_o edge before the period starts, and that word holds the carry sampled one edge earlier still. The controller first paired the code of a step with the carry of the same edge, which put the DTC two periods out of step with the divider. The controller now takes the code from the residue held twice, and rtl/tb/tb_ctrl.sv checks that latency.

Controller
----------

- Icarus 13's ``$isunknown`` reported a concatenation of about 105 bits as unknown when every bit was known. The reset check in rtl/tb/tb_ctrl.sv compares a reduction XOR with ``1'bx`` instead.
- Yosys ``read_verilog`` refused ``return`` in a function. The function assigns its result to its own name.
- Icarus warned that constant part selects in ``always_*`` blocks are not fully supported. The combinational selects were moved into continuous assignments.
- Icarus prints its own "Time: ... Scope:" line after ``$fatal``, so on a failure the bench's count line is carried inside the ``$fatal`` message.

Co-simulation
-------------

- d_cosim adds 1 ns to every output by default, which moved every divider edge of the settling run by one nanosecond. Its ``delay`` is set to 1 ps, the least it accepts, and the loop script counts that picosecond.
- An adc_bridge with ``in_low`` below ``in_high`` passes through an unknown state, and Verilog takes both 0 to X and X to 1 as rising edges, so one reference edge clocked the controller twice. Both thresholds are set to vdd/2.
