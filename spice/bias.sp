.subckt bias vdd vss en ref ib_dtc ib_dco ib_tdc vref

* ENABLE
XMenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* BETA MULTIPLIER
* Weak inversion, so the current is PTAT: I = n VT ln(8) / Rs, about 5 uA.
* The NMOS cascodes hold XMn2's drain at XMn1's, so the ratio no longer follows vdd.
XMn1 ng ng vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=21.2u pd=21.2u $ 0.5 uA/um, gm/ID 21 at L 1u
XMn2 n2 ng ns vss sg13_lv_nmos w=80u l=1u ng=16 as=13p ad=13p ps=95.2u pd=95.2u $ 8 units of XMn1
XRs ns vss vss rppd w=0.5u l=28u $ 14.6 kOhm, 75 mV of delta Vgs at 5 uA
XMnc1 nc nc ng vss sg13_lv_nmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=42.4u pd=42.4u $ 0.25 uA/um, gm/ID 25 at L 1u, low Vgs leaves XMp1 0.3 V at ss
XMnc2 pg nc n2 vss sg13_lv_nmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=42.4u pd=42.4u $ same density as XMnc1
XMp1 p1 pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=21.2u pd=21.2u $ 0.5 uA/um, gm/ID 16 at L 1u
XMp1c nc pc p1 vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=21.2u pd=21.2u $ holds XMp1's drain a fixed step under vdd
XMp2 pg pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=21.2u pd=21.2u

* PMOS CASCODE BIAS
* pc sits a strong-inversion Vsg under vdd, so the cascodes hold their mirrors' Vsd as vdd moves.
XMncb pc ng vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u $ 2.5 uA
XMpcb pc pc vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ 8 uA/um, Vsg near 0.75 V against 0.42 V at 0.4 uA/um

* START-UP
XMsp st enb vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ weak pull-up, tens of nA
XMsn st vflat vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ releases the kick once vflat is up
XMsoff st enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMkick pg st ng vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* POWER DOWN
XMoffpg pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMoffng ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMoffnc nc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMoffg1 g1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMoffg2 g2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMoffg2f g2f en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMoffgs gs enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMoffd1 nd1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMoffd2 nd2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* FLAT VOLTAGE
* Vgs of XMnf falls with temperature and the PTAT drop on XRf rises, so vflat stays near 0.4 V.
XMpf pf pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=21.2u pd=21.2u
XMpfc vflat pc pf vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=21.2u pd=21.2u
XRf vflat nf vss rppd w=0.5u l=52.6u $ 27.4 kOhm, 0.17 V PTAT, so vflat rises slightly with temperature and vref spreads less over corners
XMnf nf nf vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=21.2u pd=21.2u $ gm/ID 21, Vgs 0.26 V falling 0.47 mV/K
XCf vflat vss cap_cmim w=25.8u l=25.8u $ 1 pF

* RESISTOR LOOP
* vflat forced across XR1 gives 20 uA that follows only the rppd sheet.
XMt1 t1 pg vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u $ 2.5 uA tail
XMa1 o1 y1 t1 vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ 1.25 uA/um, Vsg near 0.5 V lifts t1
XMb1 g1 vflat t1 vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMl1a o1 o1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMl1b g1 o1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMq1 y1 g1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ 2 fingers of 10 uA, 5.6 uA/um at Vsg 0.7 V, L 1u
XR1 y1 vss vss rppd w=0.5u l=41.1u $ 21.5 kOhm, for the OTA offset of +20 mV
XCc1 g1 z1 cap_cmim w=18.3u l=18.3u $ 0.5 pF Miller
XRz1 z1 y1 vss rppd w=0.5u l=19u $ 10 kOhm

* DCO CURRENT
XMdco ib_dco g1 vdd vdd sg13_lv_pmos w=20u l=1u ng=10 as=3.48p ad=3.48p ps=27.5u pd=27.5u $ 10 fingers, 100 uA

* DTC CURRENT
XMdtc nd1 g1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 1 finger, 10 uA
XMnd1 nd1 nd1 vss vss sg13_lv_nmos w=10u l=2u ng=2 as=2.9p ad=2.9p ps=21.2u pd=21.2u $ L 2u for output resistance
XMno1 ib_dtc nd1 vss vss sg13_lv_nmos w=45u l=2u ng=9 as=7.25p ad=7.25p ps=52.9u pd=52.9u $ 4.5 fingers, 50 uA with its higher Vds

* REFERENCE VOLTAGE
* A shunt regulator: XMsrc feeds vref and XMsh sinks what the divider does not take. The op-amp's output
* and XMsh's gate are both referred to vss, so vref follows vdd only through vflat.
XMt3 t3 pg vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u $ 2.5 uA tail
XMa3 o3 vsc t3 vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ 1.25 uA/um, as the resistor loop
XMb3 gs vflat t3 vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMl3a o3 o3 vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ L 2u, gm/gds of 35 at L 1u left too little gain
XMl3b gs o3 vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMsrc vref pg vdd vdd sg13_lv_pmos w=80u l=2u ng=16 as=13p ad=13p ps=95.2u pd=95.2u $ about 20 uA at L 2u, 0.12 V across it at ss and 125 C
XMsh vref gs vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=2.32p ps=17.2u pd=17.2u $ 2 uA/um, gm/ID 14 at L 1u, takes most of XMsrc's current
XR4a vref vsc vss rppd w=0.5u l=282.8u $ 147.4 kOhm, vref 2.47 vflat
XR4b vsc vss vss rppd w=0.5u l=192u $ 100 kOhm, 4 uA leaves most of XMsrc's current to XMsh
XCc3 gs z3 cap_cmim w=18.3u l=18.3u $ 0.5 pF Miller
XRz3 z3 vref vss rppd w=0.5u l=19u $ 10 kOhm
XCvref vref vss cap_cmim w=36.5u l=36.5u $ 2 pF
XCvsc vsc vss cap_cmim w=25.8u l=25.8u $ 1 pF
XCa vref vsc cap_cmim w=21.3u l=21.3u $ 0.68 pF, XR4b over XR4a times XCvsc, so the divider adds no pole to the loop

* SWITCHED-CAPACITOR LOOP
XMt2 t2 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=42.4u pd=42.4u $ 10 uA tail slews Cc2 0.5 V in 0.1 us
XMa2 o2 sc t2 vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 1.25 uA/um, Vsg near 0.5 V lifts t2
XMb2 g2 vsc t2 vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMl2a o2 o2 vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=2.32p ps=17.2u pd=17.2u
XMl2b g2 o2 vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=2.32p ps=17.2u pd=17.2u
XMq2 sc g2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ 2 fingers, 20 uA
XCc2 g2 z2 cap_cmim w=36.5u l=36.5u $ 2 pF Miller
XRz2 z2 sc vss rppd w=0.5u l=19u $ 10 kOhm, cancels the right-half-plane zero
* The switches never overlap, so sc has no DC path through Csw: XRsc gives it one at the operating point.
* It returns to vss, because a path into vsc dragged vref's divider while sc started from zero.
XRsc sc vss vss rppd w=0.5u l=1920u $ 1 MOhm, 0.4 uA or 2% of ib_tdc
XCx sc vss cap_cmim w=57.7u l=57.7u $ 5 pF, 40 mV ripple

* SWITCHED CAPACITOR
* I = f_ref * Csw * vsc = 100 MHz * 0.5 pF * 0.4 V = 20 uA
XMsa sc pha cs vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ 0.25 ns with Csw
XMsb cs phb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ full discharge at ss and -40 C
XCsw cs vss cap_cmim w=17.4u l=17.4u $ 0.45 pF, with 0.05 pF of perimeter and junctions

* PHASES
* pha closes only after phb has opened, and opens with the NAND, so the switches never overlap.
XMnap refn ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMnbp refn en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMnan refn ref nm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMnbn nm en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi1p refd refn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi1n refd refn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMi2p phb refd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi2n phb refd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMnoap nom refn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMnobp pha phb nom vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMnoan pha refn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMnobn pha phb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* TDC CURRENT
* Filter g2 before the copy, so the 100 MHz ripple of the loop stays out of ib_tdc.
XRg2 g2 g2f vss rppd w=0.5u l=57.7u $ 30 kOhm
XCg2 g2f vdd cap_cmim w=36.5u l=36.5u $ 2 pF, 60 ns, ripple down 38 times at 100 MHz
XMtdc nd2 g2f vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ copy of XMq2, 20 uA
XMnd2 nd2 nd2 vss vss sg13_lv_nmos w=10u l=2u ng=2 as=2.9p ad=2.9p ps=21.2u pd=21.2u
XMno2 ib_tdc nd2 vss vss sg13_lv_nmos w=9u l=2u ng=2 as=2.61p ad=2.61p ps=19.2u pd=19.2u $ 20 uA with its higher Vds

* WIRE
Cw_en en vss 2f
Cw_ref ref vss 2f
Cw_enb enb vss 2f
Cw_ng ng vss 4f
Cw_nc nc vss 3f
Cw_p1 p1 vss 1f
Cw_pc pc vss 3f
Cw_pf pf vss 1f
Cw_n2 n2 vss 2f
Cw_pg pg vss 6f
Cw_ns ns vss 1f
Cw_st st vss 1f
Cw_vflat vflat vss 3f
Cw_nf nf vss 1f
Cw_t1 t1 vss 1f
Cw_o1 o1 vss 1f
Cw_z1 z1 vss 1f
Cw_g1 g1 vss 8f
Cw_y1 y1 vss 2f
Cw_dco ib_dco vss 4f
Cw_nd1 nd1 vss 2f
Cw_dtc ib_dtc vss 4f
Cw_t3 t3 vss 1f
Cw_o3 o3 vss 1f
Cw_gs gs vss 2f
Cw_z3 z3 vss 1f
Cw_vref vref vss 4f
Cw_vsc vsc vss 2f
Cw_t2 t2 vss 1f
Cw_o2 o2 vss 1f
Cw_g2 g2 vss 2f
Cw_z2 z2 vss 1f
Cw_sc sc vss 3f
Cw_cs cs vss 1f
Cw_refn refn vss 1f
Cw_nm nm vss 0.5f
Cw_refd refd vss 1f
Cw_phb phb vss 1f
Cw_nom nom vss 0.5f
Cw_pha pha vss 1f
Cw_g2f g2f vss 2f
Cw_nd2 nd2 vss 2f
Cw_tdc ib_tdc vss 4f
.ends bias
