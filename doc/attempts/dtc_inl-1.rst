dtc_inl attempt 1
=================

First cut. The DAC plates sit on vdd_dtc through 50 Ohm PMOS pull-ups while the ramp runs, and the ramp is cleared to vss before each preset. The regulator is an NMOS-input op-amp with a diode-loaded output and a PMOS pass device that cannot sink. Dummy capacitors charge for selected bits. The ramp current source runs into vdd once the ramp passes the trip point.

Runs by hand of benches/dtc.sp (run.sp and .spiceinit from build/signoff/pll.sim.dtc, then model.dtc_post), about 11 minutes each.

========================  =======  =======
Figure                    tt       ss
========================  =======  =======
trim                      4        7
inl_ps                    4.69     17.0
supply_shift_ps           10.3     18.5
full_scale_ps             491.5    559.6
tau0_ps                   744      923
repeat_spread_ps          1.6      16.8
========================  =======  =======

The ramp pushes about 0.7 pC a cycle into vdd_dtc through the plates, and vdd_dtc wanders between 914 and 928 mV with the code history. A 10 mV supply step moves vdd_dtc by 5 mV, because the op-amp's input pair sits 30 mV from triode behind its diode-connected PMOS load.
