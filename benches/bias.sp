bias start-up from a slow supply ramp, then a power cycle and a supply step

.option method=trap

* SUPPLY AND CONTROLS
* The ramp drives vdd directly. Behind a 1 Ohm source the supply node is so stiff that trap
* integration stops with a timestep too small between 8 and 19 us.
Vsupply vdd 0 PWL(0 0 10u {vdd} 24u {vdd} 24.1u {vdd+0.02} 30u {vdd+0.02})
Vmeter vdd vdd_bias 0
* en follows the ramp, falls at 20 us and rises again at 21 us, through a kit buffer.
Venable enable 0 PWL(0 0 10u {vdd} 20u {vdd} 20.01u 0 21u 0 21.01u {vdd} 30u {vdd})
xenable en enable vdd 0 sg13g2_buf_2
* A sine squared by a kit buffer gives real edges without the pulse corners that would stop each step.
Vclock osc 0 SIN({vdd/2} {vdd/2} 100meg)
Rosc osc osc_in 50
xdriver clk osc_in vdd 0 sg13g2_buf_2
Rclock clk ref 50
* A step that spans a buffered ref edge stopped the run with "timestep too small". This source drives
* nothing and puts time points 0.1 ns before each ref edge, so no step spans one.
Vgrid grid 0 PULSE(0 1 4.9n 0.1n 0.1n 0.1n 5n)
Rgrid grid 0 1meg

* DEVICE UNDER TEST
xbias vdd_bias 0 en ref ib_dtc ib_dco ib_tdc vref bias

* LOADS
* DCO mirror input
Vdco ib_dco dco_in 0
XMdco dco_in dco_in 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 as=2.9p ad=2.9p ps=21.2u pd=21.2u

* DTC mirror input
Vdtc dtc_in ib_dtc 0
XMdtc dtc_in dtc_in vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=2.9p ad=2.9p ps=21.2u pd=21.2u

* TDC mirror input
Vtdc tdc_in ib_tdc 0
XMtdc tdc_in tdc_in vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u

* DTC regulator input pair
XMreg 0 vref 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u

.tran 1n 26u

* FIGURES
.meas tran i_dco avg i(Vdco) from=19u to=20u
.meas tran i_dtc avg i(Vdtc) from=19u to=20u
.meas tran i_tdc avg i(Vtdc) from=19u to=20u
.meas tran v_ref avg v(vref) from=19u to=20u
.meas tran i_supply avg i(Vmeter) from=19u to=20u
.meas tran v_supply avg v(vdd) from=19u to=20u
* An avg window past the end of the run reads 0 without failing. v_late fails there, and every figure uses it.
.meas tran v_late find v(vdd) at=25.99u

.meas tran ib_dco_ua param='i_dco*1e6 + 0*v_late'
.meas tran ib_dtc_ua param='i_dtc*1e6 + 0*v_late'
.meas tran ib_tdc_ua param='i_tdc*1e6 + 0*v_late'
.meas tran vref_v param='v_ref + 0*v_late'
.meas tran bias_power_mw param='i_supply*v_supply*1e3 + 0*v_late'

* Every window is tested on a measured value, so a failed measure leaves started failed, never 1.
.meas tran started param='(v_late > 0.5 && i_dco > 75e-6 && i_dco < 125e-6 && i_dtc > 37.5e-6 && i_dtc < 62.5e-6 && i_tdc > 15e-6 && i_tdc < 25e-6 && v_ref > 0.855 && v_ref < 1.045) ? 1 : 0'

* SETTLING AND SUPPLY STEP
* measure.bias_post reads these on a 1 ns grid and prints the settling time of each output after en
* rises at 21 us and the shift of vref for the supply step at 24 us.
.control
run
linearize i(Vdco) i(Vdtc) i(Vtdc) v(vref) v(vdd)
wrdata bias_settle.dat i(Vdco) i(Vdtc) i(Vtdc) v(vref) v(vdd)
quit
.endc

.end
