Vernier TDC sweep of the input time difference

.param period=5n
.param first=1.2u
.param start=-275p
.param sweep=5p
.param edge=40p

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
vref_src ref_src 0 pulse(0 {vdd} 0.5n {edge} {edge} {5n-edge} 10n)
rref ref_src ref 1k

* INPUT EDGES
* One comparison every 5 ns from first, once ib_tdc has settled. div_o runs one sweep step slower
* than ref_d, so dt rises by that step each comparison, from -265 ps to +265 ps after the first
* two, which fall in the restart hold and are not read.
vrefd_src refd_src 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
rrefd refd_src ref_d 500
vdiv_src div_src 0 pulse(0 {vdd} {first+start} {edge} {edge} {period/2-edge} {period+sweep})
rdiv div_src div_o 500

* RESTART
vrst_src rst_src 0 pwl(0 {vdd} 0.3n {vdd} 0.34n 0)
rrst rst_src restart 1k

* BIAS
ven en_src 0 {vdd}
ren en_src en 1k
xbias vdd 0 en ref ib_dtc ib_dco ib_tdc_bias vref bias
vib_sense ib_tdc ib_tdc_bias 0
xdco_load ib_dco ib_dco 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ DCO bias input
xdtc_load ib_dtc ib_dtc vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ DTC bias input
xvref_load 0 vref 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ DTC regulator gate

* DEVICE UNDER TEST
xdut vdd 0 ref_d div_o ib_tdc q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 sign restart tdc

* CAPTURE FLOP INPUTS
* cap_cmim of the input capacitance of a sg13g2_dfrbp_1 D pin and its wire
xl14 q14 0 cap_cmim w=1u l=1u
xl13 q13 0 cap_cmim w=1u l=1u
xl12 q12 0 cap_cmim w=1u l=1u
xl11 q11 0 cap_cmim w=1u l=1u
xl10 q10 0 cap_cmim w=1u l=1u
xl9 q9 0 cap_cmim w=1u l=1u
xl8 q8 0 cap_cmim w=1u l=1u
xl7 q7 0 cap_cmim w=1u l=1u
xl6 q6 0 cap_cmim w=1u l=1u
xl5 q5 0 cap_cmim w=1u l=1u
xl4 q4 0 cap_cmim w=1u l=1u
xl3 q3 0 cap_cmim w=1u l=1u
xl2 q2 0 cap_cmim w=1u l=1u
xl1 q1 0 cap_cmim w=1u l=1u
xl0 q0 0 cap_cmim w=1u l=1u
xlsign sign 0 cap_cmim w=1u l=1u

* 109 comparisons, the last sampled 3 ns after its edges
.option method=trap trtol=1
.control
set num_threads=1
save i(vib_sense) v(ref_d) v(div_o) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(sign) v(ib_tdc) v(xdut.nbias)
tran 0.2n 1.7435u
rusage time totiter traniter tranpoints
wrdata tdc_inputs.dat v(ref_d) v(div_o)
wrdata tdc_bias.dat v(ib_tdc) v(xdut.nbias) i(vib_sense)
linearize v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(sign)
wrdata tdc_outputs.dat v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(sign)
.endc
.end
