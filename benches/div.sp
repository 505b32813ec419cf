* divider bench: modulus with carry stepped across the reference period, first period after each restart

.option method=trap
.param tck={1/2.44g}
.param tcarry=2.022n

* SUPPLIES
vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}

* CLOCK
* The DCO's output inverter is stood in for by two kit inverters, so the
* divider sees the same edge shape and source impedance.
vck ckg 0 pulse(0 {vdd} 0.1n 30p 30p {tck/2-30p} {tck})
rck ckg ck0 50
xsh1 ck1 ck0 vdd 0 sg13g2_inv_1
xsh2 ck ck1 vdd 0 sg13g2_inv_4
cw1 ck1 0 0.4f $ wire
cw2 ck 0 1f $ wire

* RELEASE CLOCK
* ref_d as the DTC drives it: an inv_4 after an inv_1, loaded by the TDC's
* PFD and hold flops (about 6 um of gate, a 6 fF cap_cmim here), the DTC's
* own 2 fF and the analog top's 5 fF of wire. Rising edges near 5.2 ns + 10k ns.
vref refg 0 pulse({vdd} 0 0.2n 40p 40p 4.96n 10n)
rref refg ref0 50
xrd1 ref1 ref0 vdd 0 sg13g2_inv_1
xrd2 ref_d ref1 vdd 0 sg13g2_inv_4
cwref1 ref1 0 0.4f $ wire
cwref_d ref_d 0 7f $ wire
xtdc_in ref_d 0 cap_cmim w=2u l=2u

* RESTART
* Each restart is held over one falling and one rising ref_d edge, so that
* the carry and word registers are cleared and loaded. It changes 1 ns after
* a rising edge, clear of the edges that sample it. The first releases the
* chain on the edge at 15.2 ns, four more on the edges at 125.2, 155.2, 185.2
* and 215.2 ns. 110 ns is 268.4 ck periods and 30 ns is 73.2, so the five
* releases fall 0.2 ck periods apart across the ck period.
vrs rsg 0 pwl(0 {vdd} 6n {vdd} 6.04n 0
+ 106.2n 0 106.24n {vdd} 116.2n {vdd} 116.24n 0
+ 136.2n 0 136.24n {vdd} 146.2n {vdd} 146.24n 0
+ 166.2n 0 166.24n {vdd} 176.2n {vdd} 176.24n 0
+ 196.2n 0 196.24n {vdd} 206.2n {vdd} 206.24n 0)
rrs rsg restart 1k

* WORD
* p = 7 from the start, 8 from 71 ns (between div_o edges, the script
* checks), then 9, 7, 8 and 9 for the four later restarts, each set while
* restart is high and 7.5 ns before the word register loads it.
vp3 p3g 0 pwl(0 0 71n 0 71.04n {vdd} 137.7n {vdd} 137.74n 0 167.7n 0 167.74n {vdd})
vp2 p2g 0 pwl(0 {vdd} 71n {vdd} 71.04n 0 137.7n 0 137.74n {vdd} 167.7n {vdd} 167.74n 0)
vp1 p1g 0 pwl(0 {vdd} 71n {vdd} 71.04n 0 137.7n 0 137.74n {vdd} 167.7n {vdd} 167.74n 0)
vp0 p0g 0 pwl(0 {vdd} 71n {vdd} 71.04n 0 107.7n 0 107.74n {vdd} 137.7n {vdd} 167.7n {vdd} 167.74n 0
+ 197.7n 0 197.74n {vdd})
rp3 p3g p3 1k
rp2 p2g p2 1k
rp1 p1g p1 1k
rp0 p0g p0 1k

* CARRY
* Toggled every 2.022 ns, a fifth of the 9.63 ns mean division period plus
* 0.1 ns, so the first 20 edges land at offsets near 0.48 ns apart across the
* period. Carry changes once a reference period in the loop; the faster toggle
* keeps the run short and only the edge nearest each div_o is registered.
vcy cyg 0 pulse(0 {vdd} 29n 40p 40p {tcarry-40p} {2*tcarry})
rcy cyg carry 1k

* DIVIDER
xdiv vdd_div 0 ck p3 p2 p1 p0 carry restart ref_d div_o divider

* LOAD
* The TDC takes div_o on its PFD and hold flops much as it takes ref_d. A
* 5 fF cap_cmim stands in for them, because the TDC's own devices would
* double the run time, with the analog top's 10 fF of wire.
xload div_o 0 cap_cmim w=1.83u l=1.83u
cwdiv div_o 0 10f $ wire

.control
set num_threads=1
tran 8p 227n
wrdata div_wave.txt v(ck) v(div_o) v(carry) v(restart) v(p3) v(p2) v(p1) v(p0) i(vdiv) v(vdd) v(ref_d)
.endc

.end
