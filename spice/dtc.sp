.subckt dtc vdd vss ref ib_dtc vref code7 code6 code5 code4 code3 code2 code1 code0 trim2 trim1 trim0 ref_d

* RAMP CURRENT MIRROR
Xmin ib_dtc ib_dtc vdd vdd sg13_lv_pmos w=20u l=1u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u  $ 50 uA at 2.5 uA/um (L 1)
Xmbase nsrc ib_dtc vdd vdd sg13_lv_pmos w=336u l=1u ng=168 as=114.2p ad=114.2p ps=786.2u pd=786.2u  $ 16.8x, ramp floor at trim 0; L 1 holds the current within 0.2% over the presets
Xmtrim0 nsrc gtrim0 vdd vdd sg13_lv_pmos w=28u l=1u ng=14 as=9.52p ad=9.52p ps=65.52u pd=65.52u  $ 1.4x, 6.3% step at trim 4
Xmtrim1 nsrc gtrim1 vdd vdd sg13_lv_pmos w=56u l=1u ng=28 as=19.04p ad=19.04p ps=131u pd=131u
Xmtrim2 nsrc gtrim2 vdd vdd sg13_lv_pmos w=112u l=1u ng=56 as=38.08p ad=38.08p ps=262.1u pd=262.1u
Cwib_dtc ib_dtc vss 4f  $ wire
Cwnsrc nsrc vss 8f  $ wire
Xcgate ib_dtc vdd cap_cmim w=18u l=18u  $ 0.5 pF holds the gate on vdd

* TRIM SWITCHES
Xtrimpass0 gtrim0 trim0 ib_dtc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtrimoff0 gtrim0 trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwgtrim0 gtrim0 vss 2f  $ wire
Xtrimpass1 gtrim1 trim1 ib_dtc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtrimoff1 gtrim1 trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwgtrim1 gtrim1 vss 2f  $ wire
Xtrimpass2 gtrim2 trim2 ib_dtc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtrimoff2 gtrim2 trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwgtrim2 gtrim2 vss 2f  $ wire

* CASCODE AND REGULATOR BIAS
Xmcopy nbias ib_dtc vdd vdd sg13_lv_pmos w=20u l=1u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u
Xmnbias nbias nbias vss vss sg13_lv_nmos w=3.5u l=1u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u  $ 50 uA at 14.5 uA/um, vgs 0.55 (L 1)
Xmncas vcas nbias vss vss sg13_lv_nmos w=3.5u l=1u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
Xmpcas vcas vcas vdd vdd sg13_lv_pmos w=0.6u l=3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ |vgs| near 1 V sets 0.33 V across mbase
Xcvcas vcas vdd cap_cmim w=18u l=18u
Cwnbias nbias vss 2f  $ wire
Cwvcas vcas vss 4f  $ wire

* CURRENT STEERING
* The switches sit below the cascode, so the mirror always carries its current and the ramp sees only
* an off PMOS while it holds its preset.
Xmcasramp ncas vcas nsrc vdd sg13_lv_pmos w=100u l=0.26u ng=20 as=34p ad=34p ps=213.6u pd=213.6u  $ 1.1 mA at 11 uA/um, current within 0.2% from 0.1 to 0.5 V
Xmsteer ramp steer_ramp ncas vdd sg13_lv_pmos w=60u l=0.13u ng=12 as=20.4p ad=20.4p ps=128.2u pd=128.2u  $ gate on vss, ncas settles near 0.7 V
Xmdump vss steer_dump ncas vdd sg13_lv_pmos w=60u l=0.13u ng=12 as=20.4p ad=20.4p ps=128.2u pd=128.2u  $ same as msteer, so ncas holds its level across the switch-over
Cwncas ncas vss 4f  $ wire

* SUPPLY REGULATOR
Xmtail tail nbias vss vss sg13_lv_nmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u  $ 40 uA
Xminfb mirror vdd_dtc tail vss sg13_lv_nmos w=16u l=0.5u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u  $ 20 uA at 1.25 uA/um, weak inversion, vgs 0.4
Xminref gate_pass vref tail vss sg13_lv_nmos w=16u l=0.5u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
Xmmirror mirror mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u  $ weak inversion keeps minfb saturated
Xmmirrorout gate_pass mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
Xmsink gate_pass nbias vss vss sg13_lv_nmos w=0.7u l=1u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u  $ 10 uA through mdiode
Xmdiode gate_pass gate_pass vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ gate pole above the loop crossover
Xmpass vdd_dtc gate_pass vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16 as=27.2p ad=27.2p ps=170.9u pd=170.9u  $ 40x mdiode
Xmbleed vdd_dtc nbias vss vss sg13_lv_nmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u  $ 100 uA keeps the pass device on
* The preset draws the same 1.9 pC from vdd_dtc at every code; the decoupling holds the dip and the
* loop recovers it before the ramp.
Xcdec0 vdd_dtc vss cap_cmim w=57.7u l=57.7u  $ 5 pF
Xcdec1 vdd_dtc vss cap_cmim w=57.7u l=57.7u  $ 5 pF
Xcdec2 vdd_dtc vss cap_cmim w=57.7u l=57.7u  $ 5 pF
Xcdec3 vdd_dtc vss cap_cmim w=57.7u l=57.7u  $ 5 pF
Xcdec4 vdd_dtc vss cap_cmim w=57.7u l=57.7u  $ 5 pF
Xcdec5 vdd_dtc vss cap_cmim w=57.7u l=57.7u  $ 5 pF
Xcdec6 vdd_dtc vss cap_cmim w=57.7u l=57.7u  $ 5 pF
Xcdec7 vdd_dtc vss cap_cmim w=57.7u l=57.7u  $ 5 pF
Cwtail tail vss 1f  $ wire
Cwmirror mirror vss 1f  $ wire
Cwgate_pass gate_pass vss 1f  $ wire
Cwvdd_dtc vdd_dtc vss 10f  $ wire

* REFERENCE BUFFERS
Xrefn ref_n ref vdd vss sg13g2_inv_1
Xrefp ref_p ref_n vdd vss sg13g2_inv_2
Xrefpn ref_pn ref_p vdd vss sg13g2_inv_2
* The ramp stops once the comparator fires, so the mirror never collapses and never kicks ib_dtc
Xsteer steer ref_p fired_b vdd vss sg13g2_nand2_2
Xsteerb steer_b steer vdd vss sg13g2_inv_2
Xsteerr steer_ramp steer_b vdd vss sg13g2_inv_8
Xsteerd steer_dump steer vdd vss sg13g2_inv_8
Cwref_n ref_n vss 2f  $ wire
Cwref_p ref_p vss 2f  $ wire
Cwref_pn ref_pn vss 2f  $ wire
Cwsteer steer vss 2f  $ wire
Cwsteer_b steer_b vss 2f  $ wire
Cwsteer_ramp steer_ramp vss 3f  $ wire
Cwsteer_dump steer_dump vss 3f  $ wire

Xcompen comp_en ref_pn vdd vss sg13g2_inv_1
Cwcomp_en comp_en vss 2f  $ wire

* PHASE TIMING
Xslow1p slow1 ref_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xslow1n slow1 ref_n vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ slow fall sets the clear width
Xcslow1 slow1 vss cap_cmim w=2.6u l=2.6u
Xdly1 dly1 slow1 vdd vss sg13g2_inv_1
Xslow2p slow2 dly1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xslow2n slow2 dly1 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ slow fall sets the load width
Xcslow2 slow2 vss cap_cmim w=4u l=4u
Xdly2 dly2 slow2 vdd vss sg13g2_inv_1
Xclear clear ref_p dly1 vdd vss sg13g2_nor2_2
Xarm arm_slow ref_p dly2 vdd vss sg13g2_nor2_2
Xarmb arm arm_slow vdd vss sg13g2_inv_2
Xload load clear arm vdd vss sg13g2_nor2_2
Xloadn load_n load vdd vss sg13g2_inv_8
Xopena open_a arm vdd vss sg13g2_inv_2
Xopenb open_b open_a vdd vss sg13g2_inv_2
Xopenc open_c open_b vdd vss sg13g2_inv_2
Xopend open_d open_c vdd vss sg13g2_inv_2
* The plates fall four gates after mcharge opens, so no plate charge reaches the preset
Xopen open open_d vdd vss sg13g2_inv_4
Xopenn open_n open vdd vss sg13g2_inv_16
Cwslow1 slow1 vss 2f  $ wire
Cwdly1 dly1 vss 2f  $ wire
Cwslow2 slow2 vss 2f  $ wire
Cwdly2 dly2 vss 2f  $ wire
Cwclear clear vss 2f  $ wire
Cwarm_slow arm_slow vss 2f  $ wire
Cwarm arm vss 2f  $ wire
Cwload load vss 2f  $ wire
Cwopen_a open_a vss 2f  $ wire
Cwopen_b open_b vss 2f  $ wire
Cwopen_c open_c vss 2f  $ wire
Cwopen_d open_d vss 2f  $ wire
Cwload_n load_n vss 4f  $ wire
Cwopen open vss 4f  $ wire
Cwopen_n open_n vss 4f  $ wire
Xmclear ramp clear vss vss sg13_lv_nmos w=24u l=0.13u ng=6 as=8.16p ad=8.16p ps=52.08u pd=52.08u  $ 40 Ohm, 10 time constants inside the clear
Xmcharge ramp load_n vdd_dtc vdd_dtc sg13_lv_pmos w=64u l=0.13u ng=16 as=21.76p ad=21.76p ps=138.9u pd=138.9u  $ 50 Ohm, 0.1 ns on 2 pF

* CODE LATCHES
* The pass gates load their clock by the held bit, so they get their own pair off ref and leave ref_n
* and ref_p, which start the ramp, the same load at every code.
Xlatchclkn latch_n ref vdd vss sg13g2_inv_1
Xlatchclkp latch_p latch_n vdd vss sg13g2_inv_1
Cwlatch_n latch_n vss 3f  $ wire
Cwlatch_p latch_p vss 3f  $ wire
Xlatchn0 held0 latch_n code0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlatchp0 held0 latch_p code0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwheld0 held0 vss 1f  $ wire
Xlatchn1 held1 latch_n code1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlatchp1 held1 latch_p code1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwheld1 held1 vss 1f  $ wire
Xlatchn2 held2 latch_n code2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlatchp2 held2 latch_p code2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwheld2 held2 vss 1f  $ wire
Xlatchn3 held3 latch_n code3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlatchp3 held3 latch_p code3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwheld3 held3 vss 1f  $ wire
Xlatchn4 held4 latch_n code4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlatchp4 held4 latch_p code4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwheld4 held4 vss 1f  $ wire
Xlatchn5 held5 latch_n code5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlatchp5 held5 latch_p code5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwheld5 held5 vss 1f  $ wire
Xlatchn6 held6 latch_n code6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlatchp6 held6 latch_p code6 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwheld6 held6 vss 1f  $ wire
Xlatchn7 held7 latch_n code7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlatchp7 held7 latch_p code7 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwheld7 held7 vss 1f  $ wire

* DAC DRIVERS ON VDD_DTC
* Selected plates rise while the ramp is cleared, then the ramp charges to vdd_dtc: C_ramp * vdd_dtc at
* every code. Every plate sits on vss during the ramp, the same at every code. A spare driver charges
* the same drain and wire load for each unselected bit.
Xselect0 select0 open held0 vdd vss sg13g2_nand2_1
Xplateup0 plate0 select0 vdd_dtc vdd_dtc sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xplatedown0 plate0 select0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Cwselect0 select0 vss 1f  $ wire
Cwplate0 plate0 vss 0.52f  $ wire
Xsparesel0 spare_sel0 held0 open_n vdd vss sg13g2_or2_1
Xspareup0 spare0 spare_sel0 vdd_dtc vdd_dtc sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsparedown0 spare0 spare_sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Cwspare_sel0 spare_sel0 vss 1f  $ wire
Cwspare0 spare0 vss 0.52f  $ wire
Xselect1 select1 open held1 vdd vss sg13g2_nand2_1
Xplateup1 plate1 select1 vdd_dtc vdd_dtc sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xplatedown1 plate1 select1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Cwselect1 select1 vss 1f  $ wire
Cwplate1 plate1 vss 0.54f  $ wire
Xsparesel1 spare_sel1 held1 open_n vdd vss sg13g2_or2_1
Xspareup1 spare1 spare_sel1 vdd_dtc vdd_dtc sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsparedown1 spare1 spare_sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Cwspare_sel1 spare_sel1 vss 1f  $ wire
Cwspare1 spare1 vss 0.54f  $ wire
Xselect2 select2 open held2 vdd vss sg13g2_nand2_1
Xplateup2 plate2 select2 vdd_dtc vdd_dtc sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xplatedown2 plate2 select2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwselect2 select2 vss 1f  $ wire
Cwplate2 plate2 vss 0.58f  $ wire
Xsparesel2 spare_sel2 held2 open_n vdd vss sg13g2_or2_1
Xspareup2 spare2 spare_sel2 vdd_dtc vdd_dtc sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsparedown2 spare2 spare_sel2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwspare_sel2 spare_sel2 vss 1f  $ wire
Cwspare2 spare2 vss 0.58f  $ wire
Xselect3 select3 open held3 vdd vss sg13g2_nand2_1
Xplateup3 plate3 select3 vdd_dtc vdd_dtc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xplatedown3 plate3 select3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwselect3 select3 vss 1f  $ wire
Cwplate3 plate3 vss 0.66f  $ wire
Xsparesel3 spare_sel3 held3 open_n vdd vss sg13g2_or2_1
Xspareup3 spare3 spare_sel3 vdd_dtc vdd_dtc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsparedown3 spare3 spare_sel3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwspare_sel3 spare_sel3 vss 1f  $ wire
Cwspare3 spare3 vss 0.66f  $ wire
Xselect4 select4 open held4 vdd vss sg13g2_nand2_1
Xplateup4 plate4 select4 vdd_dtc vdd_dtc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xplatedown4 plate4 select4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwselect4 select4 vss 1f  $ wire
Cwplate4 plate4 vss 0.82f  $ wire
Xsparesel4 spare_sel4 held4 open_n vdd vss sg13g2_or2_1
Xspareup4 spare4 spare_sel4 vdd_dtc vdd_dtc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xsparedown4 spare4 spare_sel4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwspare_sel4 spare_sel4 vss 1f  $ wire
Cwspare4 spare4 vss 0.82f  $ wire
Xselectn5 select_n5 open held5 vdd vss sg13g2_nand2_2
Xselectb5 select_b5 select_n5 vdd vss sg13g2_inv_2
Xselect5 select5 select_b5 vdd vss sg13g2_inv_2
Cwselect_n5 select_n5 vss 1f  $ wire
Cwselect_b5 select_b5 vss 1f  $ wire
Xplateup5 plate5 select5 vdd_dtc vdd_dtc sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xplatedown5 plate5 select5 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cwselect5 select5 vss 1f  $ wire
Cwplate5 plate5 vss 1.14f  $ wire
Xsparen5 spare_n5 held5 open_n vdd vss sg13g2_or2_2
Xspareb5 spare_b5 spare_n5 vdd vss sg13g2_inv_2
Xsparesel5 spare_sel5 spare_b5 vdd vss sg13g2_inv_2
Cwspare_n5 spare_n5 vss 1f  $ wire
Cwspare_b5 spare_b5 vss 1f  $ wire
Xspareup5 spare5 spare_sel5 vdd_dtc vdd_dtc sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xsparedown5 spare5 spare_sel5 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cwspare_sel5 spare_sel5 vss 1f  $ wire
Cwspare5 spare5 vss 1.14f  $ wire
Xselectn6 select_n6 open held6 vdd vss sg13g2_nand2_2
Xselectb6 select_b6 select_n6 vdd vss sg13g2_inv_2
Xselect6 select6 select_b6 vdd vss sg13g2_inv_4
Cwselect_n6 select_n6 vss 1f  $ wire
Cwselect_b6 select_b6 vss 1f  $ wire
Xplateup6 plate6 select6 vdd_dtc vdd_dtc sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
Xplatedown6 plate6 select6 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
Cwselect6 select6 vss 1f  $ wire
Cwplate6 plate6 vss 1.78f  $ wire
Xsparen6 spare_n6 held6 open_n vdd vss sg13g2_or2_2
Xspareb6 spare_b6 spare_n6 vdd vss sg13g2_inv_2
Xsparesel6 spare_sel6 spare_b6 vdd vss sg13g2_inv_4
Cwspare_n6 spare_n6 vss 1f  $ wire
Cwspare_b6 spare_b6 vss 1f  $ wire
Xspareup6 spare6 spare_sel6 vdd_dtc vdd_dtc sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
Xsparedown6 spare6 spare_sel6 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
Cwspare_sel6 spare_sel6 vss 1f  $ wire
Cwspare6 spare6 vss 1.78f  $ wire
Xselectn7 select_n7 open held7 vdd vss sg13g2_nand2_2
Xselectb7 select_b7 select_n7 vdd vss sg13g2_inv_2
Xselect7 select7 select_b7 vdd vss sg13g2_inv_8
Cwselect_n7 select_n7 vss 1f  $ wire
Cwselect_b7 select_b7 vss 1f  $ wire
Xplateup7 plate7 select7 vdd_dtc vdd_dtc sg13_lv_pmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u  $ 75 ps on 294 fF, settles inside the clear
Xplatedown7 plate7 select7 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u  $ 20 ps on 294 fF holds the plate during the ramp
Cwselect7 select7 vss 1f  $ wire
Cwplate7 plate7 vss 3.06f  $ wire
Xsparen7 spare_n7 held7 open_n vdd vss sg13g2_or2_2
Xspareb7 spare_b7 spare_n7 vdd vss sg13g2_inv_2
Xsparesel7 spare_sel7 spare_b7 vdd vss sg13g2_inv_8
Cwspare_n7 spare_n7 vss 1f  $ wire
Cwspare_b7 spare_b7 vss 1f  $ wire
Xspareup7 spare7 spare_sel7 vdd_dtc vdd_dtc sg13_lv_pmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
Xsparedown7 spare7 spare_sel7 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
Cwspare_sel7 spare_sel7 vss 1f  $ wire
Cwspare7 spare7 vss 3.06f  $ wire
Xoffsetup plate_offset open_n vdd_dtc vdd_dtc sg13_lv_pmos w=80u l=0.13u ng=20 as=27.2p ad=27.2p ps=173.6u pd=173.6u  $ 60 Ohm, settles inside the clear
Xoffsetdown plate_offset open_n vss vss sg13_lv_nmos w=40u l=0.13u ng=10 as=13.6p ad=13.6p ps=86.8u pd=86.8u  $ 27 Ohm on 1.1 pF
Cwplate_offset plate_offset vss 5f  $ wire

* RAMP CAPACITOR
Xcoff ramp plate_offset cap_cmim w=27.3u l=27.3u  $ lowers every preset below 0.45 V
Cwramp ramp vss 5f  $ wire
* One cap_cmim a bit keeps the loop decks short, and the drawn DAC keeps its 2.3 fF units.
* Each side gives the capacitance of 2^k units with their sidewall term, so the weights stay
* binary at tt and move under 0.1 LSB of end-point INL at the capacitor corners.
Xcdac0 ramp plate0 cap_cmim w=1.185u l=1.185u  $ 2.30 fF unit
Xcdac1 ramp plate1 cap_cmim w=1.695u l=1.695u  $ 2 units
Xcdac2 ramp plate2 cap_cmim w=2.42u l=2.42u  $ 4 units
Xcdac3 ramp plate3 cap_cmim w=3.445u l=3.445u  $ 8 units
Xcdac4 ramp plate4 cap_cmim w=4.895u l=4.895u  $ 16 units
Xcdac5 ramp plate5 cap_cmim w=6.945u l=6.945u  $ 32 units
Xcdac6 ramp plate6 cap_cmim w=9.845u l=9.845u  $ 64 units
Xcdac7 ramp plate7 cap_cmim w=13.945u l=13.945u  $ 128 units

* COMPARATOR AND OUTPUT
Xcompn fired_n ramp comp_foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcompf comp_foot comp_en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ off while ref is low: no preset crowbar current
Xcompp fired_n ramp vdd_dtc vdd_dtc sg13_lv_pmos w=11u l=0.13u ng=2 as=3.74p ad=3.74p ps=23.36u pd=23.36u  $ trip near 0.6 V behind the footer
Xout1 fired fired_n vdd vss sg13g2_inv_1
Xfiredb fired_b fired vdd vss sg13g2_inv_1
Xout2 out_n fired comp_en vdd vss sg13g2_nand2_2
Xout3 ref_d out_n vdd vss sg13g2_inv_4
Cwfired_n fired_n vss 1f  $ wire
Cwcomp_foot comp_foot vss 1f  $ wire
Cwfired fired vss 1f  $ wire
Cwfired_b fired_b vss 1f  $ wire
Cwout_n out_n vss 1f  $ wire
Cwref_d ref_d vss 2f  $ wire
.ends dtc
