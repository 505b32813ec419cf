* divider modulus bench: carry stepped across the reference period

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

* REFERENCE AND RESTART
* restart is held over one falling and one rising ref edge so that the
* carry and word registers are cleared and loaded; the chain starts on the
* rising edge at 15.2 ns.
vref refg 0 pulse({vdd} 0 0.2n 40p 40p 4.96n 10n)
rref refg ref 1k
vrs rsg 0 pwl(0 {vdd} 6n {vdd} 6.04n 0)
rrs rsg restart 1k

* WORD
* p = 0111 and then 1000, changed between div_o edges (the script checks).
vp3 p3g 0 pwl(0 0 71n 0 71.04n {vdd})
vp2 p2g 0 pwl(0 {vdd} 71n {vdd} 71.04n 0)
rp3 p3g p3 1k
rp2 p2g p2 1k
rp1 p2g p1 1k
rp0 p2g p0 1k

* CARRY
* Toggled every 2.022 ns, a fifth of the 9.63 ns mean division period plus
* 0.1 ns, so the first 20 edges land at offsets near 0.48 ns apart across the
* period. Carry changes once a reference period in the loop; the faster toggle
* keeps the run short and only the edge nearest each div_o is registered.
vcy cyg 0 pulse(0 {vdd} 29n 40p 40p {tcarry-40p} {2*tcarry})
rcy cyg carry 1k

* DIVIDER
xdiv vdd_div 0 ck p3 p2 p1 p0 carry restart ref div_o divider

* LOAD
* The TDC takes div_o on the clock pin of one kit flop (sg13g2_dfrbp_1, an
* inverter of 0.74/1.12 um, near 1.5 fF) with 0.4 fF of wire. A 5 fF cap_cmim
* stands in for it with margin, because the TDC's own devices would double
* the run time.
xload div_o 0 cap_cmim w=1.83u l=1.83u

.control
set num_threads=1
tran 8p 97n
wrdata div_wave.txt v(ck) v(div_o) v(carry) v(restart) v(p3) v(p2) v(p1) v(p0) i(vdiv) v(vdd)
.endc

.end
