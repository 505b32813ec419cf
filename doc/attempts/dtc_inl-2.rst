dtc_inl attempt 2
=================

The preset was turned around so that every DAC plate sits on vss while the ramp runs. While ref is low the ramp is cleared to vss with the selected plates and a 1.1 pF offset plate rising to vdd_dtc, then mcharge connects the ramp to vdd_dtc, and the plates fall four gates after mcharge opens. The preset then draws the same charge (about 1.9 pC) from vdd_dtc at every code, and the ramp pushes no charge into vdd_dtc. Other changes:

- the regulator's op-amp has weak-inversion input and mirror devices, so its input pair stays saturated, and 40 pF of decoupling
- the ramp current switches below the cascode into the ramp or, through an equal PMOS, into vss, and stops once the comparator fires, so the mirror never collapses
- the mirror runs at L 1 (current within 0.2% from 0.1 to 0.5 V), the trim step is 1.4 units (6.3% at trim 4)
- the comparator has a footer that is off while ref is low, and ref gates the output
- a spare driver per bit charges the drain and wire load of each unselected plate
- the bench runs 40 cycles at code 128 before the sweep, for the bias's vref to settle

Runs by hand of benches/dtc.sp (run.sp built from signoff's tt and ss header, then model.dtc_post).

========================  =======  =======
Figure                    tt       ss
========================  =======  =======
trim                      3        6
inl_ps                    5.91     7.40
supply_shift_ps           11.6     21.0
full_scale_ps             497.2    490.1
tau0_ps                   990      1244
repeat_spread_ps          2.39     1.14
vdd_dtc span, sweep (mV)  12.5     5.5
run (minutes)             23       20
========================  =======  =======

At tt vdd_dtc rose by 12.5 mV during the sweep, following the bias's vref as it settled from its operating point (the tt run used spice/bias.sp before its XRsc change), which bends the INL by about 3 ps. The ss run used the changed bias, and vdd_dtc still moved by 5.5 mV. The DNL also steps by 2 to 3 ps at the transitions of bits 4 to 7 (tt at codes 32, 128, 144, 160, 168; ss at 32, 64, 80, 96, 128, 192), so the effective bit weights still differ from binary. The supply shift grew at ss. Its source (the buffers on vdd, the mirror or the bias) was not isolated.
