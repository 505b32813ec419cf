Design notes
============

Failures met while building the first loop, each with its cause and fix.

The branches named below (bias, dtc, tdc, tdcclear, candx) held reworks that were run but not landed. They are not kept in the repository; doc/attempts and these notes record their changes and figures.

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
- A rework for settling within 1 us and for vref's supply rejection (cascoded beta multiplier, vref from vflat through an op-amp and a resistor ratio, a faster switched-capacitor loop) stopped the bias bench with "timestep too small" at node en at 125 C. en was only the first node in matrix order to fail the convergence test: the stop came at random ref edges, needed the clock to reach the bias's logic, and persisted with gear, KLU and tighter step control. A step of up to 1 ns spanning a buffered ref edge failed at every smaller retry. The bench now has a pulse source that drives nothing and puts time points just before each ref edge, and en and ref come from kit cells. The ib_tdc wander of 0.2 to 2.4% at ff -40 C was the same step pattern's noise and went with it. The bench now takes 9 to 10 minutes a run.
- The rework's single NOR phase generator let both switched-capacitor switches conduct at ff (pha at 0.78 V while phb was still at 0.36 V). The phases come from a cross-coupled NOR pair with L 0.5 um delays.
- The rework settles in 0.40 to 0.71 us at every corner and temperature, with vref following vdd by 0.05 mV/mV or less (bias bench, signoff sim, branch bias). vref spreads from 0.859 V (ff) to 1.038 V (ss) with the threshold of the flat-voltage NMOS, and only a trim would hold it nearer 0.95 V. The rework is not in the product: with it and the TDC rework of the branch tdc the ten-cycle run took 26.2 minutes at tt against 24.4 without, and the settling run at ss read w = +-3 among its last 32 comparisons (locked = 0, where main locks). With the bias rework alone (signoff sim, main at bb79e14 with branch bias) the settling run at ss still read w = +-3 among its last 32 comparisons (locked = 0), and the ten-cycle run at tt printed correct = 1 and 7.01 mW in 25.2 minutes, so the loss of lock at ss comes with the bias rework. That rework was not landed (see the second rework below).
- With the bias rework and the product's DTC, the settling run at ss (signoff sim, main at 9d9abf1 with branch bias) read dt from -20.4 to +18.4 ps over its last 32 comparisons. A line fitted to ref_d's delay against the code in that run gives 1.943 ps a code where K assumed 2.049 ps (-5.2%), with 6.5 ps rms left: the preparation read a full scale of 522.4 ps on the first two edges after the operating point, and the loop's own edges give 495.4 ps. With the product's bias the same fit gives -2.8% at ss, -0.5% at tt and +0.6% at ff, with 5.1, 3.5 and 2.7 ps rms left (the whole run before this round's). The loss of lock at ss comes through the DTC's gain read, and the bias rework lands with the DTC's warm-up (see DTC).
- A second rework (branch bias, merged) keeps the aims of the first and its lessons. The first form drove a PMOS pass device for vref from an op-amp whose output is referred to vss, so the pass device's gate followed vdd only through the op-amp's gain, and vref moved 0.13 to 0.63 mV for a mV of vdd (hand DC sweeps at tt, ss and ff). vref is now a shunt regulator: a PMOS source from pg feeds it, and an NMOS shunt driven by the op-amp sinks what a resistor divider does not take, so the op-amp's output and the shunt's gate are both referred to vss. vref is 2.47 vflat.
- With NMOS cascodes alone vflat still moved 0.016 to 0.024 mV/mV through the PMOS mirrors, whose source-drain voltage followed vdd. PMOS cascodes biased a strong-inversion Vsg under vdd bring it to 0.007 to 0.012 mV/mV. The resistor loop's op-amp has the same vss-referred output into a PMOS from vdd, so ib_dco and ib_dtc still move about 0.5% for 10 mV of vdd.
- A DC sweep with ref stopped read vref 5 to 55 mV low, because the switched-capacitor op-amp railed and the DC-path resistor on sc pushed up to 1.2 uA into vsc (ff, 125 C). In the transient the same resistor held the shunt off while sc started from zero, and vref overshot to 1.18 V. The resistor returns to vss through 1 MOhm.
- The divider's 59 kOhm with the 1 pF on vsc put a pole near the vref loop's crossover and left a 0.3 us tail. 0.68 pF across the upper resistor compensates the divider.
- The filter on g2 (200 kOhm and 2 pF, a 400 ns pole) alone took about 2 us to settle. It is 30 kOhm. With a 2.5 uA tail the switched-capacitor op-amp slewed its Miller capacitor for 0.4 us, and with 5 uA ib_tdc still took 1.07 us at ss and -40 C. With 10 uA every output settles within 0.84 us of en at every corner and temperature (bias bench, signoff sim), and the loop overshoots by up to 47% of ib_tdc for about 0.1 us at ff and -40 C (hand deck).
- With the second rework and the controller's code retimed on the falling edge (see Controller) the settling run locked at tt, ss and ff (settled in 20, 11 and 13 cycles, signoff sim, branch bias at b138478), so the loss of lock at ss through the DTC's gain read did not come back.
- vflat spreads about +-9% over process with the threshold of the flat-voltage NMOS, against the started window's +-10% (0.855 to 1.045 V). A larger flat-voltage resistor (27.4 kOhm) makes vflat rise slightly with temperature, which gives vref 0.862 V at ff and -40 C and 1.030 V at ss and -40 C.
- At ss and 125 C vref is 1.017 V, 0.12 V under vdd. Its PMOS source leaves saturation, so vref follows vdd by 0.070 mV/mV there against 0.020 to 0.039 elsewhere, and the DTC's regulator, which holds vdd_dtc at vref, drops out (vdd_dtc 0.924 V in the dtc bench at ss). Not fixed. The ten-cycle run at ss failed once on this bias with the DTC's latches still on ref_n and ref_p (the divider's edges came about 0.8 ns after their ref_d edges, so the start alignment missed), and printed correct = 1 with the latches on their own clock pair.
- The bias bench's en through a kit buffer stopped the run with "timestep too small" at xenable.net1 at 16 us (tt, -40 C). A pulse source that drives nothing puts time points before each ref edge, as in the first rework. Its control block ran the deck's .tran twice in batch mode, and the second pass failed every param measure, so the block ends with quit.

DCO and coil
------------

- The RF varactors stopped the transient with "timestep too small" when fine bits switched, because fast edges drove a 0.2 fF node. Each varactor node has 1 fF of wire and drivers of L 0.5 um.
- ck_out swung only 53% of vdd at ss and 125 C in the lowest band, with a tank swing of 0.16 V a side. A second inverter follows each self-biased clock stage.
- A kick of 0.1 V across the tank drove 75 mA into the coil. The benches kick the tank with 20 mV, or with 10 fC of charge, after which the swing settles within 6 ns.
- The fine step measures 30 to 134 kHz over corners against 50 kHz planned, because the RF varactor model adds 0.48 um of charge width even at the least width. The loop benches scaled kp and ki to the fine step they measured until the controller took its gains in fine codes at 16 a MHz, normalised by its fine_per_mhz register. They now run with the controller's reset gains and print them beside the measured step.
- The coarse and tracking switches had no DC path at their drain and source, so a bit that was high at the operating point left its switch off (coarse_p4 sat at 1.10 V under a 1.2 V gate). The settling run's band fit read bands 19 to 23 at 2.60 to 2.66 GHz instead of about 2.38 GHz. Each switch node now has a pull-down on the bit, sized for the bit's capacitance (180 Ohm for the MSB, 2.8 kOhm for bit 0), and a pull-up of 26 kOhm rppd to the bit's complement. A tracking unit has PMOS pull-ups of 51 to 99 kOhm over corners, because an rppd of 40 kOhm would add 3.7 fF to its off capacitance. The dco bench checks that bands set at the operating point and after the start agree (within 0.07% at every corner).
- A single pull resistance for both directions could not serve both banks. An off bit loads the tank with about 1/(2R) whatever its weight, so a 2.6 kOhm path would cost about 10% of the tank's conductance in band 0. The fast path is the pull-down, and the pull-up is slow and high-valued (150 uS for every bit off, Q from 10 to 9.6).
- ck_out swung only 79% of vdd at ss and -40 C in the lowest bands. Both first clock stages are 3/6 um.
- At ss and 125 C the dco bench read points while the tank's amplitude was still recovering, up to +4 MHz just after bit 0 switched on. The holds are set per kind of transition, the pull-downs are L 0.13 um, and fewer bits fall within a run.
- A second `tran` in one deck started without the coil current of the `.ic` kick, so the tank took 5 ns to grow from 40 mV. The bench runs `reset` before each run.

Divider
-------

- A TSPC flop's output flipped back while the clock was high, because a falling input shared charge onto the first-stage node. The clock PMOS was moved next to that node.
- The first cell read the next cell's mod signal one input period after q1 rose, 393 ps after ck against a 410 ps period, which gave extra div_o pulses. The cells use the classic form that reads mod two input periods after q1 rises.
- Kit flip-flops of 34 devices made 20 ns of the bench take 2.3 minutes. The reference-rate registers are own flops of 16 to 20 devices.
- At 3 GHz and ss the word register missed its bit 3 (a count of 16 instead of 24), because a load on the slave node could not be written within the one-period clock pulse. The output is buffered from the slave, with a larger master inverter and a stronger register clock driver.
- The divider counts the word loaded one div_o edge before the period starts, and that word holds the carry sampled one edge earlier still. The controller first paired the code of a step with the carry of the same edge, which put the DTC two periods out of step with the divider. The controller now takes the code from the residue held twice, and rtl/tb/tb_ctrl.sv checks that latency.
- After a restart the first period counted 32 or 33 ck periods whatever p was. Every flop was reset, which leaves all four cells low with no mod signal. From there the chain takes 16 ck edges, with no division edge, to the state that follows a division edge for a word of 0, and then 16 more (logic model of the chain). The chain is now loaded, while it is held, with the state just after a division edge whose next period counts the word register: q1 of each cell equals its word bit and q2 of the last cell its complement, every other flop reset. The five flops this sets need a second hold input that holds qb low (x pulled low, y pulled high, qb pulled low), so the word register's bit chooses a reset or a set. A logic model of the chain gives p + 16, then p + 16 again (the word the cells read during the first period), for every word from 0 to 15 and every word read next.
- The chain was released by the hold flop, 0.4 ns after the releasing ref edge at tt: the flop's minimum output inverter drove eight gates. The first period then began one ck period late at most phases (offsets of 265 to 511 ps at tt). The releasing edge now lets the chain go through a NAND with hold1 (go), and hold2 falls later behind it. Only cell 0's loaded flop changes on the first ck edge, so only its release (rsa0 or sta0, three gates after ref) sets where the first period begins.
- The first div_o edge can only come a ck-to-div_o delay after a ck edge, so against the releasing edge plus p + 16 ck periods it lies anywhere in a window one ck period wide, (x, x + T_ck], as the ck phase moves. x is the chain's threshold behind the releasing edge, plus the ck-to-div_o delay, less T_ck. Both are gate delays and T_ck is not, so x moves with the corner, and no one delay puts the window inside (0, T_ck) at every corner. With two more inverters before go (83 ps at tt) the div bench's five releases read 343 to 589 ps at ss and -37 to 292 ps at ff. Without them its five releases, 0.2 ck periods apart, read 16 to 345 ps at tt, 93 to 422 ps at ss and -120 to 208 ps at ff, which puts x between -66 and +16 ps at tt, +12 and +93 ps at ss, and -202 and -120 ps at ff (the edges just counted and just missed bound the threshold). The first comparison after a restart then lies within one ck period of ref_d at code 0, widened by x: up to about 0.5 ck periods more at ff. Not fixed: a threshold that tracks T_ck less the ck-to-div_o delay needs a replica of the output path clocked by ck, which leaves too little time at ss.
- Besides the loaded flop, only q2 of cell 0 changes on the first ck edge (when p0 is 1), and its rst falls about 50 ps after sta0, so a ck edge in between is counted by one and missed by the other. q2 of cell 0 is read only late in the period and follows q1 again on the next edge, so the miss mends itself (logic model of the chain, every word).
- Released by ref, the chain would start tau0 (0.6 ns at tt, 1.2 ns at ss) ahead of the ref_d edge that the controller holds at code 0, and the first comparison would come that much early. The release clock is ref_d, which carries one small inverter and one NAND input more.
- After a restart the word register is loaded with p during the hold and the carry flop is cleared, so the second and third periods after the release count p + 16 with no carry, while the controller's DTC codes for those edges still come from the zeroed accumulator. In the cycle model each of these periods moves the time error by -(fraction/100) T_dco, and the hold that follows sits there: on channel 1 the first live comparison reads about -1.05 ns with an ideal DTC and -1.21 ns on the tt tables, beyond the TDC's range and of the size that misleads band search (review P5). The controller now starts each restart in phase (see Controller).
- The first div_o edge after a release must lie within one ck period of the releasing edge plus p + 16 ck periods, on either side, because the first comparison then errs by the offset less frac T_ck, which the controller's start phase takes out. At ss the div bench's five releases read 93 to 422 ps, one of them 12 ps past T_ck (410 ps), because the window (x, x + T_ck] lies latest at ss. The retiming flop's output stack and y pull-down were widened for the rising div_o edge (a 2.4 um stack) and div_o's inverter was skewed to a 5 um PMOS, which cut the steady ck-to-div_o delay from 220 to 176 ps at tt, from 304 to 241 ps at ss and from 161 to 130 ps at ff, and moved each window earlier by as much. The five releases now read -28 to 301 ps at tt, 31 to 359 ps at ss and -151 to 177 ps at ff, with no miscount and a first count of p + 16 at every corner. The script counts a first miss when the offset is at least T_ck either way.
- Five releases only bound the threshold. A hand run of the div bench's first release at ss, with the ck phase stepped, puts cell 0's threshold between 167.5 and 168.4 ps after ref_d, so the window at ss ends at about 409 ps, less than 1 ps inside T_ck, at a ck phase that the bench does not sample. From the bench's releases the window ends between 301 and 382 ps at tt and starts between -233 and -151 ps at ff. A release path to cell 0's loaded flop 30 to 40 ps faster at ss would give margin. Cell 1's flops are let go 350 ps after ref_d at ss (same hand run), by estimate about 100 ps before cell 1's clock can first rise, so their release would have to move with it.

DTC
---

- A series PMOS steering switch at the ramp node dropped 0.2 V at 1.1 mA. The switch moved to the source side, with one cascode per branch.
- Weak plate drivers let the DAC plates follow the ramp, and the plates of set bits followed the ramp reset (0.19 V of preset at code 255). Every plate is held hard during the ramp, the same at every code.
- A late arm signal into 320 fF let the plates fall after the reset released, and at ss the preset phase ended 0.4 ns before ref rose. The arm signal is buffered and the delay chain is shorter.
- The MSB plate was not discharged in time after the reset was shortened, which gave -50 ps of DNL at the MSB. Bits 5 to 7 have buffered selects.
- A 50 ps maximum step put one sample on the ref_d edge. The bench adds a grid of breakpoints around each expected edge, and its script fails an edge that falls in a coarse step.
- The regulator's input pair sat 30 mV from triode behind a strong-inversion load, so vdd_dtc moved 5 mV for 10 mV of vdd. The pair and its mirror work in weak inversion.
- Plates held at vdd_dtc during the ramp pushed up to 0.7 pC a cycle, varying with code, into a rail that cannot sink. The plates now sit on vss during the ramp, the ramp is precharged to vdd_dtc, and an offset plate of 1.1 pF sets the range.
- The ramp source saturated and kicked ib_dtc through the mirror's gate-drain capacitance. The ramp stops when the comparator fires.
- The mirror had 0.17 V across it at L 0.5 um, so its current fell 2% over the ramp. The mirror is L 1 um with a weaker cascode diode, and its current now moves 0.2%.
- The floating cascode source leaked 8 to 10 mV into the held preset, and an NMOS dump pulled the cascode drain to 0.1 V, which gave a ramp start that depended on the preset. The switches sit below the cascode and the dump is a PMOS equal to the ramp switch.
- The comparator drew shoot-through current at presets above the NMOS threshold. A footer is off while ref is low.
- In the schematic each DAC bit is one cap_cmim of the bit's whole capacitance (2^k units of 2.30 fF, sidewall included), because each cap_cmim adds an inner node and a resistor to every loop deck. Matched by area alone, bit 7 came out 8% light. The drawn array keeps its units.
- The comparator and output gates switch nodes of a few fF, whose charge lies below ngspice's default chgtol, so the delay followed the step limit: 14 ps long with 200 ps steps, 52 ps short with reltol 3e-3. The loop decks hold a 50 ps step limit, and the settling run's DTC preparation uses the same control as its deck.
- A rework of the start path onto vdd_dtc, own latch clocks, a ramp current from vdd_dtc across rppd and a live cascode (dtc_inl attempt 3, dtc_supply attempt 1) cut the DNL at code 128 from 2.75 to 0.61 ps. Its bench ran while the bias's vref was still rising (14 mV of vdd_dtc over the sweep), which bowed the INL to 12.8 ps, and at ss the regulator's pass device dropped out. It is not in the product yet: it needs a bias that settles first.
- In the settling run at tt of the whole run of the README, a fit of the ref_d edges per bit against the 63 codes the loop visited weighs bit 0 at -0.14 ps and bit 3 at 11.73 ps, against 1.95 and 15.58 ps, with 2.1 ps rms left. These low-bit errors move the phase at the TDC by several ps from one comparison to the next. They came mostly from the controller's code changing while the DTC's latches closed (see Controller): with the code retimed on the falling edge the same fit at tt weighs the bits 0.55, 3.61, 7.31, 14.72, 29.71, 62.57, 124.95 and 252.20 ps with 1.05 ps rms left, and a line leaves 1.50 ps rms (signoff sim of the settling run, hand fit of its edges).
- In the rework, the regulator's pass device dropped out at ss, where vref reaches 1.02 to 1.04 V on a 1.14 V supply. The rail sits at 0.9 of vref through an rppd divider and the pass device is 540/0.5 um (dtc_inl attempt 4, not in the product).
- The settling run's preparation reads codes 0 and 255 on the first two edges after the operating point. With the rework the rail dips 36 mV at the first preset there, so the full scale read 489.7 ps against 533.8 ps from the loop's own delays, and K was set 8.3% wrong. Not fixed yet: the preparation must let the DTC settle for about ten cycles first.
- The preparation of branch dtc runs ten DTC cycles at code 128 before it reads codes 0 and 255 (by hand at tt, the full scale read 499.2 ps after ten cycles and 502.4 ps after thirty). With it, the DTC rework and the bias rework, the settling run at tt locked (signoff sim, branch dtc at a0366bf: locked = 1, settled in 25 cycles, 4.0 minutes of preparation and 23.5 of deck). K came within 0.35% of a fit to the loop's own edges, and after edge 30 a fit per bit leaves 1.22 ps rms. Over the last 32 comparisons dt ran from 2.9 to 8.7 ps, and w flipped between -1 and +1 near 5.5 ps. That DTC is not in the product: its bench took 26.6 and 28.1 minutes at tt with five or six ngspice processes on the machine, and at ss 26.8 minutes once and over its 30 minutes once, so the met row dtc_full_scale would fail on a time-out in the whole run. The warm-up while the bias settles from the operating point is about 20% of that deck and the 10 ps edge grid about 12%. Its figures at tt: INL 2.98 ps, full scale 501.4 ps, supply shift 14.6 ps, of which 2.4 ps through the DTC's own supply.
- The rework's post compared every sweep sample with the rail at the supply-step codes, but the rail follows the held code, so the post failed at ss with no drift. On branch dtc the settling is judged on the mean rail at code 128 before and after the sweep, against the same 0.5 mV.
- The step control puts an error into the INL. The comparator trips about 325 ps before ref_d on 50 ps steps counted from the ref edge, and the output stage's delay follows where the trip falls among them: 1.6 ps peak to peak at tt, repeating every 25 codes. One breakpoint 370 ps before each expected ref_d edge cut that share from 1.07 to 0.24 ps rms and the INL from 2.98 to 2.78 ps, and moved the supply shift from 14.59 to 16.68 ps (hand run, tt, branch dtc, not committed). The figures carry about 2 ps of numerical scatter.
- At ss the rework's vdd_dtc wanders 0.7 mV from cycle to cycle at one code, with 1.8 ps of repeat spread, and the pattern changed with small numerical changes to the deck. Not explained yet.
- Main at de4dec2 with branch dtc merged (branch candx, the bias and DTC reworks with the ten-cycle warm-up), six runs side by side on the machine (signoff sim): the settling run at tt locked again (settled in 25 cycles, 4.3 + 23.5 minutes), while at ss it ran away, its words growing from -5 to -31 and dt from about 200 to 421 ps, where the same bias with the product's DTC stayed within +-20 ps. The ten-cycle run printed correct = 1 at tt (6.95 mW, first error -15.3 ps) and at ss (6.34 mW, first error -43.3 ps), and at ff its deck ran past its limit after 8.0 minutes of preparation. The dtc bench at ss gave INL 3.58 ps, full scale 561.0 ps and supply shift 17.4 ps in 29.8 minutes. The runaway at ss is not explained yet.
- The eight code-latch pass gates took their clocks from ref_n and ref_p, which also start the ramp, and loaded them by the held bit (review L5). They have their own inverter pair off ref. At tt the DNL fell from 2.75 to 1.58 ps at code 128 and from 1.55 to 0.29 ps at code 16, and 1.6 to 1.9 ps is left at code 128 at ss and ff. The INL did not follow (6.84 ps at tt, 6.28 at ss, 6.14 at ff, signoff sim, dtc_inl attempt 5): it bows with vdd_dtc, which moves 6 to 12 mV over the sweep while the product's bias settles, at about 4 ps per mV of the rail.
- A saturated ramp cascode (review L6) first starved the mirror: the 0.6/3 um bias diode could not carry 50 uA, and a stronger diode left the mirror itself in triode with 0.12 V across it, so the ramp current fell 22% and no trim reached 500 ps. An 800/1 um cascode with 240 um switches held the current within 0.09% at tt and 0.63% at ss, but at ss and 125 C the cascode still sat 16 mV under its saturation voltage, and with it the settling run at tt read w = +-3 at cycles 48 to 54 (locked = 0) although its phase errors spread no more than without it. The cause was not found and the change was reverted (dtc_inl attempt 6).
- The start path on vdd_dtc (review L4) was only about 70 ps faster than five gates on vdd, because its three gates run at 0.95 V, and it made the start follow vdd_dtc's drift while the bias settles: INL 17 ps at tt, supply shift still 13.9 ps. Reverted (dtc_supply attempt 3). A 10 mV supply step moves vdd_dtc by 5.7 to 6.3 mV at tt and about 8 mV at ss through vref, so dtc_supply waits for a vref that holds.
- The rows dtc_inl and dtc_supply are still missed. The records are in doc/attempts.

TDC
---

- In the first cut the starve device sat on the output side, and its source swung 0.67 V and kicked nbias 0.2 V. The starve device moved to the vss side.
- The sampler lost its decision when the slow node turned during its slow regeneration. Each sampler has a two-inverter clock buffer.
- Kit or2 and and2 gates compressed time differences below about 40 ps. The first and second edges are formed by own NAND and NOR gates after sharp inverters.
- The first cut's starved cells took about 200 ps a stage, so the lines stayed active for 3 ns and the loop's settling run spent 440 time points a cycle. The cells are precharged starved cells of 65 ps and 78 ps a stage, released together and reset together, and the lines stop about 100 ps after the last fast stage fires. The TDC now takes about 150 time points a comparison.
- The samplers decided about 20 ps late, which read code 2 at a zero time difference and gave a +43 ps offset. An extra loaded starved cell at the slow-line entry removed it.
- The last stage's threshold came only 2.5 ps after the one before, because its fast output also drove the sign sampler and the reset gate. A two-inverter buffer now loads it like a next cell.
- With a 10 ps print step, ngspice limited its step to 10 ps and spent 500 steps a comparison while idle. The bench's print step is 0.2 ns.
- The deck's own ".param vdd=1.2" overrode each corner's supply. It was removed.
- The loop never read w = +-1, because once ib_tdc had settled near 19 uA the first sampler read the slow line as leading even at a zero time difference. The sampler's decision time does not scale with ib_tdc and the entry cell's delay does, so the old bench, which swept while ib_tdc was still 14 to 16 uA, showed a first transition at +7.7 ps and hid the fault. The entry cell's capacitor grew from 1.9 to 2.15 um, which puts the first transition about 15 ps from zero on either sign.
- The sixteen sense latches and the restart-hold flops had no DC state, and at ff and -40 C the latches sat at mid-rail with held2 low, so the operating point needed source stepping. Restart now clears each latch and sets the hold flops.
- At ss an output can still be resolving 3 ns after its edges when a sweep point lands on a threshold, as q13 did at +265 ps. Not fixed yet.
- In the settling run at tt the TDC read count 1 at dt near 0 right after a comparison that read count 1 (three times in the last 32). Each strongarm sampler read the slow cell's output against its own mid, which cross near 0.28 V, below the input pair's threshold, so near dt = 0 the sampler stopped at half swing and its set-reset latch kept the previous bit. A sampler that reads against the next slow cell's mid removed the history in a front-end deck of bias, DTC and TDC, but still stopped at half swing, and the loop still showed it (branch tdc, 7b1440e). A mutex between the slow and fast edges of each stage, with the stage latch closed during the line reset, always ends at full swing and reads no history in that deck, but it nearly doubled the step (18.9 ps) and leaves the first stage nearly blind to dt within about -5 to +10 ps (branch tdc, 3c28f08). Not in the product yet.
- The second-edge NAND was 7 ps slower when dn arrived last than when up did, because of its series stack, which put the count-0 bin 3.5 ps off the sign threshold. Two half stacks with the inputs in both orders fix it (branch tdc, not in the product yet).
- Branch tdcclear clears every stage latch and the sign latch at the start of each conversion, from a pulse made at the PFD outputs, and each line's entry has two more inverters so the pulse ends about one fast cell before the first sampler clock at tt, ss and ff (hand runs). A pulse taken from lead_b through three inverters had risen 160 ps after lead, over the first sampler clock. A clear device on q pulled it only to 0.3 to 0.6 V against the hold PMOS and the capture load. q is now driven through an inverter from the latch, whose hold PMOS is weak and long. With the bias rework the tdc bench at tt read a step of 10.18 ps, range 150.0 ps, no missing code, count 0 from -10.0 to +10.0 ps and an ib_tdc drift of -0.002% (signoff sim), and its front-end decks read no history. The settling run at tt still read count 1 at dt from about -4 to +6 ps, unrelated to the previous word or the code, and the tdc bench took 29 minutes at tt and ran past 30 at ff, so it is not in the product. With it, the DTC rework and the bias rework together, the settling deck ran past its 24.7 minutes and read w = +-3 in about half of its last comparisons, where the same branch with the product's TDC locked (see DTC). Not explained yet.
- A later rework for review L8 (a second branch tdc, not landed) put the starve devices in moderate inversion: a 2.4 um diode carries 19 uA with nbias near 0.44 V, each starve device is six diodes wide, and xin is 2 um so the tail stays above the starve device's saturation voltage. The starved cells then no longer slowed down at ss as the samplers and the first and second edge gates do (hand decks: the second edge 20 ps after the first at dt = 0 at tt, 34 ps at ss and 14 ps at ff), so stage 1 read count 2 at dt = 0 at ss with the 2.15 um entry capacitor. An entry capacitor of 2.5 um kept count 0 at dt = 0 at every corner, but count 0 then spanned about +-45 ps, four steps each side, which throws away the converter's resolution near lock. With a MIM step capacitor the step followed the kit's capacitor corners and not ib_tdc (8.93 ps and a range of 133.9 ps at ff); a gate load of 1.08 um read 10.90, 10.18 and 10.00 ps at tt, ss and ff (range 160.7, 150.0 and 150.0 ps, no missing code, signoff sim), but the tdc bench's operating point at ff then failed through gmin and source stepping, and converged only with a shunt at every node, cause unknown. Not landed: the count-0 bin must come back to about one step each side with an entry that tracks the samplers over corners, and the settling and ten-cycle runs were not run with it.
- The step read 12.14 ps at tt with a 1.49 um step capacitor, over the specification's 12 ps. The capacitor is 1.43 um: the tdc bench read 11.07 ps at tt (range 160.6 ps) and 9.997 ps at ff (range 149.9 ps), both at the bench's 5 ps grid, and the settling run locked at tt and ss (settled in 25 and 17 cycles, signoff sim of the tdc and loop benches at tt, ff and ss). The sign still flips off zero in the loop: over the last 32 comparisons at tt words of -1 came for div_o less ref_d up to +2.94 ps, and at ss every word was -1 for -1.79 to +3.87 ps (review V5, not fixed). Mismatch sample 2 at tt still reads count 1 at +2.65 ps.
- The tdc bench swept from 1.2 us while the first-cut bias still brought ib_tdc up with a time constant near 0.65 us (ss), so even a 3 us warm-up left 1.16% of drift at ss. With the second bias rework the bias settles within 0.84 us, and the bench's sweep at 1.2 us drifts 0.015% at tt (signoff sim, branch bias).
- In mismatch sample 2 at tt no point of the 5 ps sweep read count 0 (count 1 from about -24.8 to +25.1 ps). Hand decks of that sample at dt from -27 to +23 ps showed the cause: when up and dn come within about 25 ps of each other, the first-edge NOR fires early and the second-edge NAND late (20.1 against 27.4 ps, and 34.2 against 27.1 ps, at abs(dt) = 27 ps), so the lines saw at least 20.2 ps at dt = 0 and dt passed to them with a gain of only 0.2 to 0.5 near zero. About 6 ps of path mismatch (gate delays +2.0, precharge drivers +1.2, entry cell +2.0, stage-1 cells +0.9 ps) then pulled the first threshold under that floor. Count 0 is now read by two small first stages started straight from up_n and dn_n through one 4/2 um inverter each, one stage a sign, each a cell loaded with 1.2 um racing a plain cell into a mutex with a hold latch. q0 is the OR of the two, and the old stage-1 sampler stays only as stage 2's load. On the 5 ps grid the tdc bench then read count 0 from -9.82 to +10.19 ps at tt, every code in the three mismatch samples at tt with both edges 9.8 to 15.2 ps from zero, and -14.7/+20.3 ps at ss (signoff sim of the deck bench, branch tdc-design).
- A mutex driving its hold latch directly took about 2.5 ps of hysteresis from the latch's state-dependent gate load. Two equal inverters between them removed it. The strongarm samplers of stages 2 to 15 show the same memory (stage 2 switched at +21.4 ps sweeping down and beyond +25 ps sweeping up), and that was part of the old +2.7 ps offset of the count-0 bin, because the bench swept upward. Not fixed in stages 2 to 15.
- A three-inverter start buffer from up_n took 108 ps and spread 3 to 5 ps between the signs under mismatch. A single inverter is used.
- The sign is read by a mutex on the same two start edges, so the sign and the count-0 bin share one offset. It is centred at tt, ss and ff, but flips at -4.8 ps in mismatch sample 3 (the old mutex: +5.2 ps). Not explained yet.
- The tdc bench drove its inputs from pulse sources through 500 Ohm, so it could not show the offset between the DTC's ref_d edge and the divider's div_o edge. It is now a command bench (measure/tdc_bench.py) whose ref_d comes from a copy of the DTC's output stage and whose div_o comes from a copy of the divider's retiming flop, each with the loop's loads, started from the settled bias instead of a 1.2 us warm-up. The retiming flop's output node holds its charge only while ck is low, so the copy's clock comes in a burst around each timed edge and rests high between comparisons.
- Simulator steps on the input edges reach 15 ps, and a straight line through two samples put a crossing up to 0.14 ps off. The post fits a cubic through the samples around each crossing.
- In the CI run on 84d9d75 the spec check ran up to 20 ngspice processes on the 8 cores, three in each of the six tdc runs, and an ngspice time point took up to 2.8 times as long as alone (70 ms against 25 ms in a coarse deck). Runs of dtc (tt, ss and mismatch sample 1) and div (tt) ran past their limits, and the tdc runs at ff and in the three mismatch samples stopped at the bench's own limit of 28 minutes a deck. Raising the limits (to 60 minutes for dtc and 90 for tdc) was tried in 9bd80aa and taken back, because review W1 and X3 ask each run to fit one core. KLU in the tdc decks was about a fifth faster at tt with dt the same to 0.001 ps, but at ss and ff its operating point stopped on a singular matrix at a PSP noise node, so it is not used. The tdc bench now runs its decks one after another on one core, sweeps at 10 ps and bisects only the sign, the count-0 bin's edges, the last stage's transitions and jumps of two counts or more to 0.5 ps, and the other transitions to 6 ps; a deck stops a minute inside the bench's 60 minutes. It took 35.6 to 39.3 deck-minutes a run at tt, ss, ff and in the samples (signoff sim on 05fa80d), against 61 at tt on three processes in the CI run on 52b948f, with the step (11.22 ps at tt) and the range within 0.4 ps of that run at tt and ss, and the count-0 bin's edges at tt within 0.1 ps.
- With the real drivers and the first TDC (before the new first stages) count 0 spanned -11.0 to +18.9 ps at tt and the sign flipped at +2.9 ps. The bins also bow along the line, 13 to 15 ps wide near zero and 7 to 9 ps at the end, so the least-squares step leaves a 4.6 ps rms and the word for dt = +129 ps reads +19, 3.25 word units short of 2 dt / step (tdc bench at tt, branch tdc-bench). In the loop's order at 10 ns, 11 of 60 words lay outside their bins of the 5 ns sweep, by up to 8.6 ps. Not fixed.

Controller
----------

- Icarus 13's ``$isunknown`` reported a concatenation of about 105 bits as unknown when every bit was known. The reset check in rtl/tb/tb_ctrl.sv compares a reduction XOR with ``1'bx`` instead.
- Yosys ``read_verilog`` refused ``return`` in a function. The function assigns its result to its own name.
- Icarus warned that constant part selects in ``always_*`` blocks are not fully supported. The combinational selects were moved into continuous assignments.
- Icarus prints its own "Time: ... Scope:" line after ``$fatal``, so on a failure the bench's count line is carried inside the ``$fatal`` message.
- The controller registered the DTC code on the rising reference edge, the edge on which the DTC's code latches close. In the loop decks the new code reached the latches 50 to 90 ps after the reference's mid-swing, while they closed, and part of the next code's preset leaked into the edge. A hand run of the bias and the DTC at tt on 17 codes (hand deck, not committed) moved the delays by -9.5 to +19.4 ps when the codes changed 2 ps after the reference's mid-swing, as the loop's bridges change them, against the same codes changed at the falling edge, which gave the preparation's delays within 1.5 ps. No block bench showed it, because the dtc bench and the preparation change codes 2.5 and 1 ns after the rising edge. The code is now registered on the rising edge and retimed on the falling edge, so it is held for half a period on either side of the latches' closing and the latency is unchanged. rtl/tb/tb_ctrl.sv checks that the code does not move from 1 ns before to 0.5 ns after each rising edge, and pairs the code read 1 ns before each edge with its carry. A first try registered the code on the falling edge from the same residue, which fired each code one edge early: the settling run then started 389 ps late and read w = 31 every fifth comparison, and the pairing check now fails on that form.
- After a restart the divider counts its first three periods without carries, and the release edge fires code 0 while the codes after it hold a whole DCO period at r = 0. The logic bench measured the start at -(1 + 3 fraction/100) DCO periods plus the release phase, -1.4 to -4.2 periods (0.6 to 1.8 ns), so band search read a biased sign: on a development table (not from the benches) it kept a band 4 MHz slow and ten of 54 swept targets never locked. The accumulator now starts from the residue of 1 + 3 fraction/100 periods, and p is one higher at the first one to three div_o edges for the whole periods. p is launched on the falling edges, half a period from the release and from each div_o edge. The start then lies within -0.64 to +0.37 DCO periods at every channel and release phase (cycle model), the search trials start within 193 ps of ref_d on the tt tables, and every swept target locks on its first search. The divider's start phase is complete after the third div_o edge, so the first six captures are ignored instead of four.
- The PI filter rounded its target to a whole fine code. In lock the words are +-1 and the lock gains move the target by about 0.37 codes, so a word moved nothing and the phase drifted across the TDC's count-0 bin to its edges (-9.8 and +15.2 ps at tt) before any correction. The part of a code below the target is now carried into the next cycle's code, so the mean fine code follows the target. On integer channel 20 the phase then settles to 0.2 ps mean and 0.17 ps rms, and the bandwidth from a 2 ps reference modulation reads 0.94 MHz with a plain low-pass shape, where the rounded filter gave 1.36 MHz with a dip at 0.8 MHz.
- On the tt tables the time error over the 64 cycles after lock reaches 14 to 21 ps on the fractional channels, over the TDC step of 12.1 ps. The phase sits near +14 ps when lock is declared and takes about 400 cycles with the lock gains to settle within 4 ps. A lock rule that also asks for both signs in the 64 words was tried and changed little, so it was not kept. Not fixed.
- With the fine step scaled to 30 kHz (one tracking unit is 39.6 fine codes and 1 MHz is 34), the loop did not lock within 30 us on the tt tables. On a development table the DCO gain measurement aborted twice there and kept its seeds (11.9 codes a MHz and 14 a unit), because a tracking step or a 1 MHz offset from the fine bank's centre runs past its end. Not fixed.
- The logic bench read a lock on channels 0 and 119 with the time error reaching 15 to 28 ps, because lock was declared while the phase sat at one edge of the count-0 bin, held there by a frequency error the integral had not yet taken up. Lock now needs both signs among the 64 words, at least 16 of each.
- K walked 10 to 40 codes away during pull-in. Sign-sign LMS on (1/2 - r) acted on an error of one sign, and the sign of (1/2 - r) over the residues a channel visits is seldom balanced (3 of 5 on fraction 80; on fraction 99 the residue falls one unit a cycle, so its sign holds for 50 cycles). Only words with abs(w) <= 7 act now, which stops the walk through long pull-ins but not through an error parked inside the count-0 bin. A high-pass of the word (the word less its 16-cycle mean) was tried, and its own lag after each wrap of the residue walked K down on channel 119. LMS now takes the change of the word between comparisons against the change of the residue, so an error of one sign does not act, and the seed is scaled to the channel's frequency (K at 2.44 GHz in the register). With these every lock, K and trim case of the logic bench passes.
- The first DCO gain measurement stepped tracking by one unit and the channel by 1 MHz, each from the fine code at lock. At a 30 kHz fine step these are 46 and 33 fine codes and neither fits the 64-code bank from its centre, so the measurement aborted and the seeds stood, with gains 2.8 times low. The measurement now steps tracking with the channel one unit the other way (fine moves by the difference, 13 codes), then the channel alone from there, and takes the phase drift of each window out using the words at its ends. It reads within 4% of the table at 30 and 134 kHz.
- Acquisition at a 30 kHz fine step wound the PFD's phase up to 2 ns while fine sat at its end, and the loop overshot the frequency to unwind it, so the first settle took over 1500 cycles. After 32 full-scale words in a row the divider is realigned with the bank codes kept.
- With kp_lock 1/2 the bandwidth from the reference modulation read 1.31 to 1.36 MHz once the lock words were carried below a code. kp_lock is 3/8, which reads 0.96 MHz.
- From reset with the reset seed and trim, against the DTC gain of ss and ff (the tt tables scaled to the dtc bench's full scale at trim 4, 606.9 ps at ss and 365.3 ps at ff, against 499.4 ps at tt), the logic bench's new cases on the RTL before this change did not lock within 30 us on channels 19 and 21 at ff and on channel 19 at ss, and on channel 21 at ss they read locked with errors up to 80.3 ps at the wraps. The seed scaled to the channel is 212 codes, where the end-point K is 175 at ss and 291 at ff, so at ff LMS must also walk the trim down by two or three steps. LMS acted only on a change of the word with abs(w) <= 7, in steps of 1/4 code. On fractions 1 and 99 a wrap comes every 100 cycles, its jump was gated out while K was far, and in lock the words stay on one side of the sign's threshold for tens of cycles around each wrap, so few changes voted. Lock detection judged 64 cycles, which fit between two wraps. LMS now acts only where the accumulator wraps: a coarse step sized by the jump, then a fine gear, with a window vote on fractions within 6 of an integer. Lock needs 128 cycles, LMS runs during the gain measurement, and the trim keeps K between 136 and 248 codes so that it is set before lock. The attempts are in doc/attempts/lock_time-1.rst to lock_time-3.rst.
- In the CI run on 832ddad spec:logic_bench failed (its faults check says so; the part of that run's output kept for us does not give the reason). With the 32 lock cases from eight start phases the bench took 6.7 minutes alone here on Icarus, and on the CI machine it runs about twice as long (the fault run took 237 s there against 114 s here), so it most likely ran past its 10 minutes. A bare reference cycle of the controller (one Timer wait) cost about 440 us in Icarus and 14 us in Verilator here, and the harness wrote four pins a cycle. The bench now builds the RTL with Verilator (one make job), writes the register bus only when it changes and reuses one Timer: 2.3 minutes alone here, 79 s of it in the cases against 395 s on Icarus, and 3.4 minutes by signoff sim on 2079c6d beside seven other simulations, and every case's checks, failures, figures and cycle counts are the same as on Icarus. A build at -O0 saved 4 s of its 48 s and doubled the cases' time, so it stays at Verilator's default. The reset test stays on Icarus, as it counts unknown bits.

Co-simulation and loop benches
------------------------------

- d_cosim adds 1 ns to every output by default, which moved every divider edge of the settling run by one nanosecond. Its ``delay`` is set to 1 ps, the least it accepts, and the loop script counts that picosecond.
- An adc_bridge with ``in_low`` below ``in_high`` passes through an unknown state, and Verilog takes both 0 to X and X to 1 as rising edges, so one reference edge clocked the controller twice. Both thresholds are set to vdd/2.
- The Icarus shim reports "time reversal" when ngspice rejects a step that ended past a controller event, once at each behavioural divider edge. The shim then waits for ngspice to catch up. Every divider edge in the controller's log was found in the analog waveform, 24 ps later as the bridge's delay and edge give, so the loop scripts do not count that message as a failure.
- With ngspice's transient step tied to its print step (2 ps), the settling run took 20 ms of simulated time a minute. The print step is 200 ps, which leaves the step to the truncation error and the sources' breakpoints.
- The bias's switched-capacitor reference takes about 2 us to reach its current from the DC operating point, and for those 2 us the TDC read nearly zero current and gave no usable word. The loop scripts run the bias alone for 3 us first and start every deck from its inner node voltages.
- The DCO's operating point did not converge with the first bias. With the bias held at its settled state it does, and a 10 fC kick across the tank starts the oscillation.
- KLU was tried for the settling run and stopped with "timestep too small" in the first DTC edge, so the sparse solver stays.
- The TDC's PFD was released with restart, one reference edge before the divider starts, so the first ref_d found no div_o and stayed in the PFD. If the first div_o then came before its own ref_d, every later comparison would pair a divider edge with the reference edge before it. The PFD is now held until two falling edges of ref_d have passed after restart.
- After restart the divider's carry registers are empty, so its first two periods have no carry while the accumulator already runs. Those two comparisons carry a residue step of frac T_dco each (680 ps on channel 1), which through kp moved the fine count to its end. The controller ignores the captures until its third divider edge, and rtl/tb/tb_ctrl.sv checks that the word is held for them.
- The ten-cycle bench never started its loop. ngspice's Icarus shim reads only the first 32 bits of a Verilog port, and on the controller wrapper's 99-bit output its bit loop never ended, so ngspice hung at the first output change. Every wrapper port is now 32 bits or less, and the 57 ns deck that had run for 15 minutes without a reference edge finished in 6 minutes.
- Moving the reference cannot start the ten-cycle run in lock. After a restart the divider's first period is 32 or 33 DCO periods whatever p is, and its second counts the word held from the operating point, so the first edge comes 1.6 to 2 ns late. The bench sets a start word on p while restart is high and times the kick that starts the DCO, from a short run of the oscillator and divider alone.
- With the divider released by ref_d and loaded with its word, the first two periods count the start word and the third p + 16 plus the carry flop's state, so the start word moves the divider's phase by two DCO periods a step. The deck also sets the carry flop (which a restart clears) to reach odd steps, and the kick sets the phase within one period. The start run has no DTC, so its release clock is the reference delayed by 600 ps through two kit inverters, and the deck's threshold is the start run's, moved from its ref_d edge to the deck's (ref_d edge 1 at code K). The first period is counted from the chain's first counted DCO edge, the last one before cell 0's loaded flop first changes.
- The kick search then stopped with "no kick time keeps the DCO edges clear of the divider's start" at tt: with a start word of 13 to 15 the first period ends past the start run's last DCO edge. Past its end the edges go on at its period.
- The first ten-cycle run of that start came one DCO period late at tt (first error 400.2 ps, predicted 0.1 ps; correct = 1). ref_d edge 1, the DTC's first edge after the operating point, came 1542 ps after its reference edge, against 1400 ps for the next three at the same code, which is what the preparation's DTC runs measure. The DCO edge meant to be the first counted fell before the chain's threshold. The releasing edge is now measured on its own: a DTC run from the operating point with code K set at 1 ns, as the boot pulses set it.
- The kick alone did not set the DCO's phase, because the DCO starts by itself within about 10 ns and bank bits that switch at the first reference edge seed it too. The presets are held from the operating point and the kick comes at about 0.5 ns.
- The word register of the divider keeps whatever the operating point gives it. The ten-cycle deck's node sets come from an operating point with the start word.
- ngspice sets trtol to 1 whenever an XSPICE device is present, and `.option trtol` does not undo it. `set xtrtol=7` before `run` does. In the ten-cycle deck this cut the time points of 57 ns from 11218 to 7987.
- KLU stopped the ten-cycle deck with singular matrices in gmin stepping and with "timestep too small" at 82 and 92 ns. The sparse solver stays.
- The DCO fit measured the band too early. From a 10 fC kick the tank takes about 10 ns to settle and its frequency rises 1.8% with the swing, so a 6 ns start read the band 5 MHz low and gave the tracking step the wrong sign. The fit kicks with 100 fC and waits 8 ns. The band table comes from one AC run, scaled by the ratio of a measured oscillating frequency to the AC resonance (about 1%).
- At ff with trim 4 the DTC's full scale is 386 ps, shorter than a DCO period, so K was 277 codes and wrapped in its 16-bit register to 21. The loop benches trim the DTC to the full scale nearest 500 ps, and a gain that does not fit fails the run.
- The settling run was planned at 22 minutes for 200 reference cycles. With the blocks as built it took about 400 accepted time points a cycle at 20 to 50 ms each, so 200 cycles needed one to two hours. The run now starts 50 ps late and lasts 64 cycles, judged on the last 32. With trtol 9 restored for XSPICE, a charge tolerance of 2e-15 and a 50 ps maximum step it spends about 360 accepted and 90 rejected points a cycle, 18 to 20 s of CPU a cycle at tt, ss and ff, and the preparation 2 to 3.5 minutes.
- The bridges from the controller hold its outputs low at the operating point, so restart was low there and the TDC's latches were left undecided, and the operating point of the settling and ten-cycle decks failed. A source in series with the restart bridge holds restart high at the operating point, as the controller's reset does, and falls as the bridge rises.
- The behavioural divider started its phase when the controller's side saw the reference edge, up to one time step (3 to 24 ps) after the analog crossing, so the start error moved with the step settings and some settings looked wrong. The divider now counts from the reference's analog crossing, and the run prints the start error it measured.
- The TDC's decisions in the settling deck depend on the tolerances: the default chgtol, a reltol of 2e-3 and a trtol of 12 each misread comparisons against a reference run with 20 ps steps and chgtol 1e-16. The deck keeps a 50 ps maximum step, chgtol 2e-15 and trtol 9.
- With ki 1/16 (at 50 kHz a fine code) the 50 ps start wound the integral up by about 3.6 fine codes, more than the proportional path corrects at w = +-1. At tt the phase settled in 14 cycles and drifted out of the count-0 bin about 40 cycles later. ki is 1/64, which keeps the windup below kp. The bandwidth is set mostly by kp, so by estimate it moves little; the model that measures it is not built yet.
- The divider's latches (the restart-hold flops, the carry flop and the word register) keep whatever state the operating point finds, and the oscillator's operating point needs source stepping, which drops node sets. Two operating points at tt landed in opposite states, one with the divider already running at t = 0. The ten-cycle deck sets every node of those flops with .ic to the state half a period after restart falls, and checks the initial solution.
- Since the DCO's bank switches got their DC paths, a relative tolerance of 3e-3 collapsed the step within the first nanosecond at xdco.fine_sd*, once the initial conditions were released or the kick came. This was also the ff start run's stop at 0.91 ps. The ten-cycle decks run at 2e-3. A 12.5 ps step limit (33 steps a DCO period) stopped the start run the same way at 1.2 ps, so the step stays at 10 ps.
- The first hold flop samples restart on the falling reference edge and the second on the rising one, so a restart that fell early still released the divider on the second edge. The first flop is preset low and a fourth boot pulse releases it on the first edge, which cut the deck from 142 to 132 ns.
- The ten-cycle run's words were -9 to -5 because the kick search kept clock edges 80 ps from the divider's start, so the best first error it could reach was -66.6 ps. The window is 15 ps on the side the start run showed, and the first error is now 3.5 ps at tt and -3.3 ps at ss.
- The DCO fit runs at an 8 ps step and the ten-cycle deck at 10 ps, and trap's frequency error depends on the step: the start run read -0.84 to -1.55 MHz at the fitted presets. The presets are retuned from the start run.
- A 10 fC kick took about 10 ns to build the swing. The ten-cycle deck kicks with 1 pC, which gives the steady period from the first cycle.
- The ten-cycle run took about 29 minutes at tt (5.9 minutes of preparation, operating points and start run, and about 12.4 s a nanosecond for a 132 ns deck), and stopped at the bench's 30 minutes in the whole run. The deck now ends just after the tenth reference cycle (103.7 ns) and judges every divider period in it, the two start periods against their own counts, and the seven corrections the controller makes in it. The DTC runs and the converter's operating point run in a second process beside the DCO fit and the start run, the operating points are guided by the runs before them, the DCO fit keeps its first band where the tracking bank reaches the target, and the deck saves only the vectors it writes out. At tt it took 24.4 minutes with the machine loaded (signoff sim).
- A 15 ps step in the ten-cycle deck saved little, because the edges set most of its time points, and its frequency error drifted the phase by up to -52 ps at ss. The step stays at 10 ps.
- With ki 1/64 the settling run still does not lock at tt, while ss and ff do. Its crossings of div_o and ref_d at 0.6 V show the TDC in the loop reading count 1 from about +5 to +7 ps, and near 0 ps after a comparison that read count 1 (see TDC), against a count-0 bin of about 15 ps each side in the tdc bench, and the DTC's low-bit errors (see DTC) move the phase at the TDC by several ps from cycle to cycle. Those errors came from the code race at the DTC's latches (see Controller). With the code retimed on the falling edge the settling run locked at tt, ss and ff (signoff sim: settled in 19, 18 and 15 cycles), and over its last 40 comparisons at tt the divider's edge met ref_d within -2.5 to +3.4 ps (hand fit of its edges).
- The preparation ran the DCO fit's second band after the first. The next band now runs beside the first, the band table runs in two halves, and the ten-cycle run's DTC and converter runs go beside the start run, with at most two ngspice processes at once. The ten-cycle preparation at ff fell from 5.95 to 4.55 minutes and the settling run's at ss from 3.43 to 1.99, with every deck and printed figure unchanged (signoff sim).
- The ten-cycle deck's time is about 80% device evaluation, 1756 PSP transistors at about 10 us each an iteration, 54% of them in the TDC and DTC, and about half its steps are 6 to 8 ps, set by the truncation error on the DCO's waveform. In 10 ns runs at ff, KLU cut the factoring from 14 to 6 s and left the run as long (113 against 111 s), and a limit of 20 Newton iterations a point changed nothing. ngspice's OSDI models have no bypass. The run at ff stays near 26 minutes.
- The controller's direct-mode start needs eight clock edges before its enabling write acts (two through the reset synchroniser and six register writes: channel, K seed, trim, band, start codes and ctrl) and four more until restart falls. Both wrappers clock it with boot pulses of 150 ps period ORed into its clock before reference edge 1. The settling run gives the last four to reference edges 1 to 4, so the divider is still released on edge 5, and the ten-cycle run has four more boot pulses, so restart falls at 1.83 ns, before edge 1 as before.
- The boot module drove the reset low at time zero from its own initial block, and Icarus ran it before the controller's flops waited on their edges. The fall from the unknown start was missed, the synchronised reset went from unknown straight to high, no register took its reset value, and the sequencer left idle for the bias wait with enable unknown (wrapper alone in Icarus, before any deck). The reset is asserted after a zero delay.
- The DTC's trim pins take the controller's trim through the bridges. The controller drives its reset trim 4 until two edges after the enabling write, so each wrapper shows the written trim from time zero, held at the operating point by a source in series with each high bit as for restart and the DCO presets, and the controller's own trim once its restart has fallen.
- With the controller's reset gains (kp 1.48 and ki 0.0087 fine codes per word unit at its fine_per_mhz of 11.875) the settling run locked at tt and ff (settled in 26 and 14 cycles, signoff sim) but not at ss (locked = 0, w = -3 at comparisons 40, 41 and 61). At the fine step of 66.8 kHz at ss these gains give 99 kHz per word unit, where the scripts' rescaling gave kp 2.0 and ki 0.0117 (134 kHz). The gains are not the cause. Over the last 32 comparisons div_o less ref_d at mid-rail ran as a sawtooth of -14 to +11 ps with the residue, rising 0.10 ps a code, because K was 4.4% off: a line through ref_d's delays against the code over the deck's own edges gives a full scale of 512.3 ps, where the preparation read 536.0 ps on the first two edges after the operating point (see DTC). The same fit gives -0.7% at tt and +0.6% at ff. The deck with fine_per_mhz written to 16.0, which gives exactly the rescaled kp 2.0 and ki 0.0117, settled sooner but still read w = -3 at comparison 56 (locked = 0, hand run of the ss deck). With K from the deck's own full scale and the reset gains it locked (settled in 17 cycles, sawtooth slope -0.005 ps a code, hand run). Not fixed in the bench: the preparation must read the DTC's gain after it has settled, or the settling run must let the LMS act.
- At ss the code-0 delay of the first four reference edges after the operating point rose from 1198 to 1212 ps, so the DTC is still settling where the preparation reads its gain. At tt and ff the same edges stay within 1.5 ps.
- The settling run prints each of its last 32 words beside div_o less ref_d at mid-rail. The sign flips near +2 to +3 ps at tt, near 0 ps at ff and near +7 to +8 ps at ss, and at ss count 1 was read at -14.6 to -4.8 ps and at +13.5 ps, so the count-0 bin in the loop is narrower and more lopsided than the tdc bench shows (see TDC).
- This controller fires DTC code 0 at the releasing reference edge, where the previous one fired K. While the divider was released by ref, that moved nothing in the ten-cycle run: at tt the previous controller on the same deck gave the same counts, first error (-12.4 ps) and power (6.90 mW), and only the fine counts differed, by the gains (signoff sim of both). Since the divider is released by ref_d, its releasing edge carries code 0, and the DTC's first edge after the operating point comes about 560 ps after its later edges at code 0 (1529 ps in the start's own DTC run at tt, 1542 ps in the deck), so the start's DTC run measures that edge at code 0.
- The ten-cycle run's first judged error was -12.4 ps at tt, -10.5 at ss and -8.1 at ff, and -16.6 ps at tt with the divider released by ref_d, against a predicted 0.1 ps. At tt ref_d at code 212 came 7.4 ps later than the line through the preparation's codes 0 and 255, 4.5 ps more with the divider's release gate on ref_d, and the divider's edge 4.8 ps earlier than the start run's. Not fixed, because the run judges counts and signs, which were right at every corner.
- With the faster rising div_o edge (see Divider) the ten-cycle run at tt came one DCO period late again: first error 406.6 ps against a predicted 5.7 ps, with correct = 1 and the loop taking the error back at words of 31. The kick search keeps the DCO edges 15 ps clear of the start run's threshold (72.6 ps after its ref_d edge), measured from the predicted ref_d edge 1. That edge came 14.4 ps later than predicted (1541.9 against 1527.5 ps after its reference edge, and 12.7 ps late in the run before the change), so the DCO edge meant to be the first counted came 73.0 ps after the measured ref_d edge, 0.4 ps past the threshold, and was not counted. Not fixed: the margin does not cover the error of the ref_d prediction.
- The preparation read the DTC's gain on the first two edges after the operating point, where at ss the code-0 delay was still rising, so K came out 4.4% off and the settling run at ss did not lock. The loop benches now give the DTC eight warm-up edges (codes 0 and 128 in turn) and read K and the trim choice from a line through the next ten edges over codes 0 to 255. They print the code-0 delay of every code-0 edge and its drift over the line's edges (dtc_drift_ps). At ss the code-0 delay at trim 7 ran 1192.8, 1201.1, 1204.8 and 1205.3 ps over the warm-up and 1204.6 and 1202.9 ps at the line's first and last edges, and the full scale read 513.4 ps against the deck's own 512.3 ps. The settling run then locked at every corner with the controller's reset gains (settled in 19, 17 and 10 cycles at tt, ss and ff, signoff sim). Over its last 32 comparisons the sign flipped near +2 ps at tt and near 0 ps at ff, and at ss every word was -1 with div_o less ref_d at -1.6 to +6.2 ps, inside the TDC's lopsided count-0 bin. Each DTC run of the preparation takes 0.6 to 0.8 minutes, so the preparation takes 1.5 to 2.7 minutes.
- With K read from the settled line, the ten-cycle run's first judged error was -18.6 ps at tt, -25.3 at ss and -17.0 at ff (signoff sim), against -16.6 ps at tt before with the divider released by ref_d (the -10.5 at ss and -8.1 at ff above came with the divider released by ref). By estimate the old reading at ss put code K about 13 ps later (a full scale 23.7 ps longer, less a code-0 delay about 6 ps shorter), which hid part of the deck's ref_d lag behind the preparation's line (see the note above). Not fixed, because the counts and signs stay right (correct = 1 at every corner).
- The settling run's sign offset came largely from its own div_o: the d_cosim bridge drove it through 1k as a 40 ps ramp into the TDC alone, not with the divider's edge and loads. div_o now comes through a copy of the divider's output inverter with the divider's loads on div_o (its wire, the top-level wire and a copy of the word register's clock gate). With the first TDC the run at tt then locked in 26 cycles, the sign turned near -0.8 ps where it had sat near +3 ps, and over the last 32 comparisons no word lay more than 0.15 word units outside its bin against 2 e / step (signoff sim of the loop bench at tt, branch split-run). The copy adds its own delay, so the run starts 62.3 ps late against the 50 ps aimed.
