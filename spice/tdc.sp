.subckt tdc vdd vss ref_d div_o ib_tdc q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 sign restart

* CELLS

* Starved domino cell. pre low precharges mid; with pre high, a rising in discharges mid through the
* starve device. The whole line thus resets at once when pre falls.
.subckt tdc_cell in out mid pre nbias vdd vss
xpre mid pre vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ outruns the starve current at reset
xin mid in tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ above the starve device, so tail rests at vss
xstarve tail nbias vss vss sg13_lv_nmos w=3.5u l=0.26u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ 14 times the bias diode, in triode because the tail peaks near 0.17 V
xpo out mid vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ sharp edge into the sampler tail, trips high on mid
xno out mid vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ reset edge only
cw1 mid vss 0.2f
cw2 tail vss 0.1f
cw3 out vss 0.3f
.ends tdc_cell

* strongarm sampler, q high when inp leads
.subckt tdc_sense clk inp inn q restart vdd vss
xtail tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.29p ps=5.36u pd=2.58u $ pulls the pair down within 15 ps
xin1 d1 inp tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rail-to-rail inputs, sized for speed
xin2 d2 inn tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn1 x1 x2 d1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xcn2 x2 x1 d2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xcp1 x1 x2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcp2 x2 x1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpr1 x1 clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ precharge between comparisons
xpr2 x2 clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* set-reset latch, holds while the sampler precharges
xps1 q x1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, light load on x1
xps2 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xns1 q x1 s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xns2 s1 qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpq1 qb x2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpq2 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnr1 qb x2 r1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnr2 r1 q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclear q restart vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ outruns xps2, so q starts low
cw1 tail vss 0.1f
cw2 d1 vss 0.1f
cw3 d2 vss 0.1f
cw4 x1 vss 0.2f
cw5 x2 vss 0.2f
cw6 qb vss 0.2f
cw7 q vss 0.4f
cw8 s1 vss 0.05f
cw9 r1 vss 0.05f
.ends tdc_sense

* Mutex between two rising edges, q high when a rose first. Equal inverters buffer the mutex from the
* latch, whose gate load follows its state and would otherwise tip a close decision towards the last one.
.subckt tdc_arbiter a b q restart vdd vss
xga1 x1 a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xga2 x1 x2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xga3 x1 x2 m1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xga4 m1 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgb1 x2 b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgb2 x2 x1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgb3 x2 x1 m2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgb4 m2 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1 x1b x1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi2 x1b x1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi3 x2b x2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi4 x2b x2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NOR latch, holds through the line reset
xl1 s1 qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xl2 q x2b s1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xl3 q x2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl4 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl5 r1 q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xl6 qb x1b r1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xl7 qb x1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl8 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclear q restart vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ outruns xl1 and xl2 in series
cw1 x1 vss 0.2f
cw2 x2 vss 0.2f
cw3 m1 vss 0.05f
cw4 m2 vss 0.05f
cw5 x1b vss 0.1f
cw6 x2b vss 0.1f
cw7 s1 vss 0.05f
cw8 r1 vss 0.05f
cw9 qb vss 0.2f
cw10 q vss 0.4f
.ends tdc_arbiter

* The sampler reads the slow cell's complementary pair (out rising, mid falling) on the fast cell's edge.
.subckt tdc_stage slow_in fast_in slow_out fast_out q pre_slow pre_fast nbias restart vdd vss
xslow slow_in slow_out slow_mid pre_slow nbias vdd vss tdc_cell
xc slow_mid vss cap_cmim w=1.43u l=1.43u $ sets the step, 11.1 ps at tt and 10.0 at ff
xfast fast_in fast_out fast_mid pre_fast nbias vdd vss tdc_cell
xsense fast_out slow_out slow_mid q restart vdd vss tdc_sense
.ends tdc_stage

* PFD flop, D high: bn falls on the rising clk edge and rises on rst. a holds low after a reset until
* clk falls, so an input still high after the reset does not set the flop again.
.subckt tdc_pfd clk rst bn vdd vss
xp1 s1 rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp2 a clk s1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn1 a rst vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xp3 bn a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn2 bn clk s2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast set, the edge that is timed
xn3 s2 a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw1 a vss 0.2f
cw2 s1 vss 0.05f
cw3 s2 vss 0.05f
cw4 bn vss 0.4f
.ends tdc_pfd

* Flop on the falling clk edge with an inverted output, qn = not d
.subckt tdc_hold clk d qn x y vdd vss
xn1 s1 d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, runs at the reference rate
xn2 x clk s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1 x d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn3 y clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2 y x s2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp3 s2 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn4 qn y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp4 qn clk s3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp5 s3 y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
cw1 x vss 0.1f
cw2 y vss 0.1f
cw3 s1 vss 0.05f
cw4 s2 vss 0.05f
cw5 s3 vss 0.05f
cw6 qn vss 0.2f
.ends tdc_hold

* STARVE BIAS
xpb ib_tdc ib_tdc vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.58p ps=9.36u pd=4.58u $ 20 uA at vsg near 0.6 V (gmid.csv pmos l=0.5 vgs=0.6: 5.2 uA/um)
xpm nbias ib_tdc vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.58p ps=9.36u pd=4.58u $ 1:1 copy
xnb nbias nbias vss vss sg13_lv_nmos w=0.25u l=0.26u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ 20 uA at 80 uA/um, one fourteenth of each starve device
xcb nbias vss cap_cmim w=20u l=20u $ 600 fF against the kicks of 31 starve drains
cw1 ib_tdc vss 0.4f
cw2 nbias vss 3f

* RESTART HOLD
* The PFD stays in reset until two falling ref_d edges after restart falls, so the divider's first div_o
* meets its own ref_d and never the one of the edge that released the divider.
xh1 ref_d restart held1_n hold1_x hold1_y vdd vss tdc_hold
xh2 ref_d held1_n held2 hold2_x hold2_y vdd vss tdc_hold

* The dynamic nodes of both flops are set while restart is high, whatever the level of ref_d, so
* held2 is high at the operating point and through the first falling edge after restart.
xh1_clear_x hold1_x restart vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh1_clear_q held1_n restart vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh2_clear_y hold2_y restart vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh2_set_q held2 held1_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ on while held1_n is low
xrp1 rst_s1 restart vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series
xrp2 rst_s2 held2 rst_s1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrp3 rst_n last rst_s2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrn1 rst_n restart vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xrn2 rst_n held2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xrn3 rst_n last vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ reset once the last sampler has its edge
xri1 rst rst_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xri2 rst rst_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
cw3 rst_s1 vss 0.05f
cw4 rst_s2 vss 0.05f
cw5 rst_n vss 0.2f
cw6 rst vss 0.5f
cw7 held1_n vss 0.1f
cw8 held2 vss 0.3f
cw9 restart vss 0.4f

* PFD
xup ref_d rst up_n vdd vss tdc_pfd
xdn div_o rst dn_n vdd vss tdc_pfd
cw10 ref_d vss 0.4f
cw11 div_o vss 0.4f

* FIRST AND SECOND EDGE
* Strong gates into small loads, tapered up to the precharge drivers. A slow gate output would still be
* moving when the other edge arrives, and the first edge's delay would then follow dt.
xup_p up up_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xup_n up up_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xdn_p dn dn_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdn_n dn dn_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xlp1 lead_s up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first edge, nor, slow rise at reset only
xlp2 lead_n dn lead_s vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xln1 lead_n up vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xln2 lead_n dn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgp1 lag_n up vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ second edge, nand
xgp2 lag_n dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgn1 lag_n up lag_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgn2 lag_s dn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw12 up vss 0.2f
cw13 dn vss 0.2f
cw14 lead_s vss 0.05f
cw15 lag_s vss 0.05f

* LINE ENTRY
* Each line's precharge driver also drives its first cell, so the first cell sees the same release at
* every dt.
xsp1 lead lead_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn1 lead lead_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp2 lead_b lead vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xsn2 lead_b lead vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xsp3 pre_slow lead_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=0.87p ps=13.36u pd=6.58u $ 17 precharge gates and wire, near 30 fF
xsn3 pre_slow lead_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.435p ps=7.36u pd=3.58u
xfp1 lag lag_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfn1 lag lag_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfp2 lag_b lag vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xfn2 lag_b lag vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xfp3 pre_fast lag_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=0.87p ps=13.36u pd=6.58u $ 16 precharge gates and wire
xfn3 pre_fast lag_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.435p ps=7.36u pd=3.58u
cw16 lead_n vss 0.1f
cw17 lag_n vss 0.1f
cw18 lead vss 0.1f
cw19 lag vss 0.1f
cw20 lead_b vss 0.2f
cw21 lag_b vss 0.2f
cw22 pre_slow vss 3f
cw23 pre_fast vss 3f
* A sampler still reads its slow pair as leading when the slow cell's input arrives up to about its
* decision time after the fast edge. The slow line therefore starts with one extra loaded cell, which
* puts the lines' first threshold about one step from zero. Its sampler is read by nothing (see FIRST
* STAGE) and stays as the load that stage 2 was set with.
xentry pre_slow slow0 entry_mid pre_slow nbias vdd vss tdc_cell
xentry_c entry_mid vss cap_cmim w=2.15u l=2.15u $ 1.9 um left stage 1 reading 1 at dt = 0 once ib_tdc settled

* SIGN
* Read from the first stage's own start edges, so the sign and the count-0 bin share one offset
xsign_arb up_go dn_go sign restart vdd vss tdc_arbiter

* FIRST STAGE
* Count 0 is not read from the lines. The first and second edge gates join both PFD outputs, and when
* these come within about 25 ps of each other the NOR fires early and the NAND late, so the lines saw
* at least 20 ps at dt = 0 and a few ps of mismatch moved the first threshold by 10 ps or more. Two
* stages started straight from up_n and dn_n, one per sign, read it instead.
xub1 up_go up_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.58p ps=9.36u pd=4.58u $ one stage, three small ones spread 3 ps between the signs
xub2 up_go up_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdb1 dn_go dn_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.58p ps=9.36u pd=4.58u
xdb2 dn_go dn_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ref_d first: a loaded cell from up_go against a plain cell from dn_go
xps up_go pslow ps_mid up_go nbias vdd vss tdc_cell
xps_c ps_mid vss cap_cmim w=1.2u l=1.2u $ first threshold near one step, 11 ps at tt
xpf dn_go pfast pf_mid dn_go nbias vdd vss tdc_cell
xpq pslow pfast q0_p restart vdd vss tdc_arbiter

* div_o first, the mirror
xns dn_go nslow ns_mid dn_go nbias vdd vss tdc_cell
xns_c ns_mid vss cap_cmim w=1.2u l=1.2u
xnf up_go nfast nf_mid up_go nbias vdd vss tdc_cell
xnq nslow nfast q0_n restart vdd vss tdc_arbiter

* q0, either sign
xor1 q0_s q0_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xor2 q0_nor q0_n q0_s vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xor3 q0_nor q0_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xor4 q0_nor q0_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xor5 q0 q0_nor vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ capture flop input
xor6 q0 q0_nor vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw36 up_go vss 1f
cw37 dn_go vss 1f
cw38 pslow vss 0.2f
cw39 pfast vss 0.2f
cw40 nslow vss 0.2f
cw41 nfast vss 0.2f
cw42 q0_s vss 0.05f
cw43 q0_nor vss 0.1f

* VERNIER LINES
xs1 slow0 pre_fast slow1 fast1 q0_line pre_slow pre_fast nbias restart vdd vss tdc_stage
xs2 slow1 fast1 slow2 fast2 q1 pre_slow pre_fast nbias restart vdd vss tdc_stage
xs3 slow2 fast2 slow3 fast3 q2 pre_slow pre_fast nbias restart vdd vss tdc_stage
xs4 slow3 fast3 slow4 fast4 q3 pre_slow pre_fast nbias restart vdd vss tdc_stage
xs5 slow4 fast4 slow5 fast5 q4 pre_slow pre_fast nbias restart vdd vss tdc_stage
xs6 slow5 fast5 slow6 fast6 q5 pre_slow pre_fast nbias restart vdd vss tdc_stage
xs7 slow6 fast6 slow7 fast7 q6 pre_slow pre_fast nbias restart vdd vss tdc_stage
xs8 slow7 fast7 slow8 fast8 q7 pre_slow pre_fast nbias restart vdd vss tdc_stage
xs9 slow8 fast8 slow9 fast9 q8 pre_slow pre_fast nbias restart vdd vss tdc_stage
xs10 slow9 fast9 slow10 fast10 q9 pre_slow pre_fast nbias restart vdd vss tdc_stage
xs11 slow10 fast10 slow11 fast11 q10 pre_slow pre_fast nbias restart vdd vss tdc_stage
xs12 slow11 fast11 slow12 fast12 q11 pre_slow pre_fast nbias restart vdd vss tdc_stage
xs13 slow12 fast12 slow13 fast13 q12 pre_slow pre_fast nbias restart vdd vss tdc_stage
xs14 slow13 fast13 slow14 fast14 q13 pre_slow pre_fast nbias restart vdd vss tdc_stage
xs15 slow14 fast14 slow15 fast15 q14 pre_slow pre_fast nbias restart vdd vss tdc_stage
xlast_p last_n fast15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ loads fast15 like a next cell would
xlast_n last_n fast15 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlast_p2 last last_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reset gate
xlast_n2 last last_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
cw28 slow0 vss 0.3f
cw30 last_n vss 0.1f
cw31 last vss 0.4f
cw29 slow15 vss 0.3f
.ends tdc
