.subckt dco vdd vss lp ln ib_dco coarse4 coarse3 coarse2 coarse1 coarse0 track15 track14 track13
+ track12 track11 track10 track9 track8 track7 track6 track5 track4 track3 track2 track1 track0
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50
+ fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36
+ fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22
+ fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ck_div ck_out

* CORE
xm_pair_p lp ln tail vss sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u      $ gm/ID 12.3, 10.4 uA/um at L 0.13u: 1.25 mA, gm 15 mS, twice 2/Rp of the coil
xm_pair_n ln lp tail vss sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u
xm_diode ib_dco ib_dco vss vss sg13_lv_nmos w=6.8u l=0.5u ng=4 as=1.802p ad=1.292p ps=12.32u pd=8.32u      $ gm/ID 8.4, 14.8 uA/um at L 0.5u for 100 uA
xm_tail tail ib_dco vss vss sg13_lv_nmos w=170u l=0.5u ng=100 as=32.81p ad=32.3p ps=212u pd=208u      $ 25 times the diode: 2.5 mA, 3 mW
x_c_tail tail vss cap_cmim w=26u l=26u      $ about 1 pF, shorts the second harmonic
x_c_fixed lp ln cap_cmim w=32u l=32u      $ 1.5 pF, sets fmax near 2.66 GHz with 2.0 nH
c_wire_lp lp vss 6f      $ wire
c_wire_ln ln vss 6f      $ wire
c_wire_tail tail vss 1f      $ wire
c_wire_ib_dco ib_dco vss 1f      $ wire

* COARSE BANK
* Each switch's drain and source are pulled to vss while the bit is high and to vdd while it is
* low, so a bit set at power-up takes effect. The pull-up is an rppd to the bit's complement and
* the same for every bit, because an off bit loads the tank with 1/(2R) whatever its weight. A
* pull-down switch on the bit drains the node fast when the bit rises.
x_c_coarse_p0 lp coarse_p0 cap_cmim w=5.9u l=5.9u      $ 52.22 fF a unit, 23 fF of tank a step
x_c_coarse_n0 ln coarse_n0 cap_cmim w=5.9u l=5.9u
xm_coarse0 coarse_p0 coarse0 coarse_n0 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u      $ Ron near 120 ohm, Q 20 with the unit
xm_coarse_down_p0 coarse_p0 coarse0 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u      $ 2.8 kohm, drains the 60 fF node in 0.2 ns when the bit rises
xm_coarse_down_n0 coarse_n0 coarse0 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xm_coarse_off_n0 coarse_off0 coarse0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ complement for the pull-ups
xm_coarse_off_p0 coarse_off0 coarse0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x_r_coarse_p0 coarse_p0 coarse_off0 vss rppd w=0.5u l=50u      $ 26 kohm, 19 uS across the tank while the bit is off
x_r_coarse_n0 coarse_n0 coarse_off0 vss rppd w=0.5u l=50u
c_wire_coarse_p0 coarse_p0 vss 0.3f      $ wire
c_wire_coarse_n0 coarse_n0 vss 0.3f      $ wire
c_wire_coarse0 coarse0 vss 0.5f      $ wire
c_wire_coarse_off0 coarse_off0 vss 1f      $ wire, both resistors
x_c_coarse_p1 lp coarse_p1 cap_cmim w=11.8u l=5.9u
x_c_coarse_n1 ln coarse_n1 cap_cmim w=11.8u l=5.9u
xm_coarse1 coarse_p1 coarse1 coarse_n1 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xm_coarse_down_p1 coarse_p1 coarse1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ 1.4 kohm
xm_coarse_down_n1 coarse_n1 coarse1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_coarse_off_n1 coarse_off1 coarse1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_coarse_off_p1 coarse_off1 coarse1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x_r_coarse_p1 coarse_p1 coarse_off1 vss rppd w=0.5u l=50u
x_r_coarse_n1 coarse_n1 coarse_off1 vss rppd w=0.5u l=50u
c_wire_coarse_p1 coarse_p1 vss 0.4243f      $ wire
c_wire_coarse_n1 coarse_n1 vss 0.4243f      $ wire
c_wire_coarse1 coarse1 vss 0.5f      $ wire
c_wire_coarse_off1 coarse_off1 vss 1f      $ wire, both resistors
x_c_coarse_p2 lp coarse_p2 cap_cmim w=23.6u l=5.9u
x_c_coarse_n2 ln coarse_n2 cap_cmim w=23.6u l=5.9u
xm_coarse2 coarse_p2 coarse2 coarse_n2 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xm_coarse_down_p2 coarse_p2 coarse2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ 700 ohm
xm_coarse_down_n2 coarse_n2 coarse2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_coarse_off_n2 coarse_off2 coarse2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_coarse_off_p2 coarse_off2 coarse2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x_r_coarse_p2 coarse_p2 coarse_off2 vss rppd w=0.5u l=50u
x_r_coarse_n2 coarse_n2 coarse_off2 vss rppd w=0.5u l=50u
c_wire_coarse_p2 coarse_p2 vss 0.6f      $ wire
c_wire_coarse_n2 coarse_n2 vss 0.6f      $ wire
c_wire_coarse2 coarse2 vss 0.5f      $ wire
c_wire_coarse_off2 coarse_off2 vss 1f      $ wire, both resistors
x_c_coarse_p3 lp coarse_p3 cap_cmim w=47.2u l=5.9u
x_c_coarse_n3 ln coarse_n3 cap_cmim w=47.2u l=5.9u
xm_coarse3 coarse_p3 coarse3 coarse_n3 vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xm_coarse_down_p3 coarse_p3 coarse3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ 350 ohm
xm_coarse_down_n3 coarse_n3 coarse3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_coarse_off_n3 coarse_off3 coarse3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_coarse_off_p3 coarse_off3 coarse3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x_r_coarse_p3 coarse_p3 coarse_off3 vss rppd w=0.5u l=50u
x_r_coarse_n3 coarse_n3 coarse_off3 vss rppd w=0.5u l=50u
c_wire_coarse_p3 coarse_p3 vss 0.8485f      $ wire
c_wire_coarse_n3 coarse_n3 vss 0.8485f      $ wire
c_wire_coarse3 coarse3 vss 0.5f      $ wire
c_wire_coarse_off3 coarse_off3 vss 1f      $ wire, both resistors
x_c_coarse_p4 lp coarse_p4 cap_cmim w=94.4u l=5.9u
x_c_coarse_n4 ln coarse_n4 cap_cmim w=94.4u l=5.9u
xm_coarse4 coarse_p4 coarse4 coarse_n4 vss sg13_lv_nmos w=128u l=0.13u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u
xm_coarse_down_p4 coarse_p4 coarse4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ 180 ohm, drains the 0.9 pF node in 0.2 ns when the bit rises
xm_coarse_down_n4 coarse_n4 coarse4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_coarse_off_n4 coarse_off4 coarse4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_coarse_off_p4 coarse_off4 coarse4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x_r_coarse_p4 coarse_p4 coarse_off4 vss rppd w=0.5u l=50u      $ 26 kohm, lifts the 0.9 pF node to vdd in about 25 ns
x_r_coarse_n4 coarse_n4 coarse_off4 vss rppd w=0.5u l=50u
c_wire_coarse_p4 coarse_p4 vss 1.2f      $ wire
c_wire_coarse_n4 coarse_n4 vss 1.2f      $ wire
c_wire_coarse4 coarse4 vss 0.5f      $ wire
c_wire_coarse_off4 coarse_off4 vss 1f      $ wire, both resistors

* TRACKING BANK
* Each unit has a long PMOS pull-up on either side and one pull-down, which drains the other
* side through the switch. An rppd of 40 kohm or more would add its end capacitance to a 6 fF unit.
x_c_track_p0 lp track_p0 cap_cmim w=2u l=2u      $ 6 fF, an eighth of a coarse step
x_c_track_n0 ln track_n0 cap_cmim w=2u l=2u
xm_track0 track_p0 track0 track_n0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ Ron near 1 kohm, Q 20 with the unit
xm_track_down0 track_p0 track0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u      $ 2.9 kohm, drains both sides through the switch
xm_track_up_p0 track_p0 track0 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u      $ 68 kohm (51 kohm at ff -40 C), so an off unit shows 1.5 fF a side
xm_track_up_n0 track_n0 track0 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_track_p0 track_p0 vss 0.2f      $ wire
c_wire_track_n0 track_n0 vss 0.2f      $ wire
c_wire_track0 track0 vss 0.5f      $ wire
x_c_track_p1 lp track_p1 cap_cmim w=2u l=2u
x_c_track_n1 ln track_n1 cap_cmim w=2u l=2u
xm_track1 track_p1 track1 track_n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_down1 track_p1 track1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_p1 track_p1 track1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_n1 track_n1 track1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_track_p1 track_p1 vss 0.2f      $ wire
c_wire_track_n1 track_n1 vss 0.2f      $ wire
c_wire_track1 track1 vss 0.5f      $ wire
x_c_track_p2 lp track_p2 cap_cmim w=2u l=2u
x_c_track_n2 ln track_n2 cap_cmim w=2u l=2u
xm_track2 track_p2 track2 track_n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_down2 track_p2 track2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_p2 track_p2 track2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_n2 track_n2 track2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_track_p2 track_p2 vss 0.2f      $ wire
c_wire_track_n2 track_n2 vss 0.2f      $ wire
c_wire_track2 track2 vss 0.5f      $ wire
x_c_track_p3 lp track_p3 cap_cmim w=2u l=2u
x_c_track_n3 ln track_n3 cap_cmim w=2u l=2u
xm_track3 track_p3 track3 track_n3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_down3 track_p3 track3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_p3 track_p3 track3 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_n3 track_n3 track3 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_track_p3 track_p3 vss 0.2f      $ wire
c_wire_track_n3 track_n3 vss 0.2f      $ wire
c_wire_track3 track3 vss 0.5f      $ wire
x_c_track_p4 lp track_p4 cap_cmim w=2u l=2u
x_c_track_n4 ln track_n4 cap_cmim w=2u l=2u
xm_track4 track_p4 track4 track_n4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_down4 track_p4 track4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_p4 track_p4 track4 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_n4 track_n4 track4 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_track_p4 track_p4 vss 0.2f      $ wire
c_wire_track_n4 track_n4 vss 0.2f      $ wire
c_wire_track4 track4 vss 0.5f      $ wire
x_c_track_p5 lp track_p5 cap_cmim w=2u l=2u
x_c_track_n5 ln track_n5 cap_cmim w=2u l=2u
xm_track5 track_p5 track5 track_n5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_down5 track_p5 track5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_p5 track_p5 track5 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_n5 track_n5 track5 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_track_p5 track_p5 vss 0.2f      $ wire
c_wire_track_n5 track_n5 vss 0.2f      $ wire
c_wire_track5 track5 vss 0.5f      $ wire
x_c_track_p6 lp track_p6 cap_cmim w=2u l=2u
x_c_track_n6 ln track_n6 cap_cmim w=2u l=2u
xm_track6 track_p6 track6 track_n6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_down6 track_p6 track6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_p6 track_p6 track6 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_n6 track_n6 track6 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_track_p6 track_p6 vss 0.2f      $ wire
c_wire_track_n6 track_n6 vss 0.2f      $ wire
c_wire_track6 track6 vss 0.5f      $ wire
x_c_track_p7 lp track_p7 cap_cmim w=2u l=2u
x_c_track_n7 ln track_n7 cap_cmim w=2u l=2u
xm_track7 track_p7 track7 track_n7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_down7 track_p7 track7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_p7 track_p7 track7 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_n7 track_n7 track7 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_track_p7 track_p7 vss 0.2f      $ wire
c_wire_track_n7 track_n7 vss 0.2f      $ wire
c_wire_track7 track7 vss 0.5f      $ wire
x_c_track_p8 lp track_p8 cap_cmim w=2u l=2u
x_c_track_n8 ln track_n8 cap_cmim w=2u l=2u
xm_track8 track_p8 track8 track_n8 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_down8 track_p8 track8 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_p8 track_p8 track8 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_n8 track_n8 track8 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_track_p8 track_p8 vss 0.2f      $ wire
c_wire_track_n8 track_n8 vss 0.2f      $ wire
c_wire_track8 track8 vss 0.5f      $ wire
x_c_track_p9 lp track_p9 cap_cmim w=2u l=2u
x_c_track_n9 ln track_n9 cap_cmim w=2u l=2u
xm_track9 track_p9 track9 track_n9 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_down9 track_p9 track9 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_p9 track_p9 track9 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_n9 track_n9 track9 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_track_p9 track_p9 vss 0.2f      $ wire
c_wire_track_n9 track_n9 vss 0.2f      $ wire
c_wire_track9 track9 vss 0.5f      $ wire
x_c_track_p10 lp track_p10 cap_cmim w=2u l=2u
x_c_track_n10 ln track_n10 cap_cmim w=2u l=2u
xm_track10 track_p10 track10 track_n10 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_down10 track_p10 track10 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_p10 track_p10 track10 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_n10 track_n10 track10 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_track_p10 track_p10 vss 0.2f      $ wire
c_wire_track_n10 track_n10 vss 0.2f      $ wire
c_wire_track10 track10 vss 0.5f      $ wire
x_c_track_p11 lp track_p11 cap_cmim w=2u l=2u
x_c_track_n11 ln track_n11 cap_cmim w=2u l=2u
xm_track11 track_p11 track11 track_n11 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_down11 track_p11 track11 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_p11 track_p11 track11 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_n11 track_n11 track11 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_track_p11 track_p11 vss 0.2f      $ wire
c_wire_track_n11 track_n11 vss 0.2f      $ wire
c_wire_track11 track11 vss 0.5f      $ wire
x_c_track_p12 lp track_p12 cap_cmim w=2u l=2u
x_c_track_n12 ln track_n12 cap_cmim w=2u l=2u
xm_track12 track_p12 track12 track_n12 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_down12 track_p12 track12 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_p12 track_p12 track12 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_n12 track_n12 track12 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_track_p12 track_p12 vss 0.2f      $ wire
c_wire_track_n12 track_n12 vss 0.2f      $ wire
c_wire_track12 track12 vss 0.5f      $ wire
x_c_track_p13 lp track_p13 cap_cmim w=2u l=2u
x_c_track_n13 ln track_n13 cap_cmim w=2u l=2u
xm_track13 track_p13 track13 track_n13 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_down13 track_p13 track13 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_p13 track_p13 track13 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_n13 track_n13 track13 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_track_p13 track_p13 vss 0.2f      $ wire
c_wire_track_n13 track_n13 vss 0.2f      $ wire
c_wire_track13 track13 vss 0.5f      $ wire
x_c_track_p14 lp track_p14 cap_cmim w=2u l=2u
x_c_track_n14 ln track_n14 cap_cmim w=2u l=2u
xm_track14 track_p14 track14 track_n14 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_down14 track_p14 track14 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_p14 track_p14 track14 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_n14 track_n14 track14 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_track_p14 track_p14 vss 0.2f      $ wire
c_wire_track_n14 track_n14 vss 0.2f      $ wire
c_wire_track14 track14 vss 0.5f      $ wire
x_c_track_p15 lp track_p15 cap_cmim w=2u l=2u
x_c_track_n15 ln track_n15 cap_cmim w=2u l=2u
xm_track15 track_p15 track15 track_n15 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_track_down15 track_p15 track15 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_p15 track_p15 track15 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_track_up_n15 track_n15 track15 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_track_p15 track_p15 vss 0.2f      $ wire
c_wire_track_n15 track_n15 vss 0.2f      $ wire
c_wire_track15 track15 vss 0.5f      $ wire

* FINE BANK
* Units alternate between lp and ln. A high bit pulls the channel low and adds the varactor.
* The drivers are long and every channel node keeps 1 fF of wire. With fast edges on 0.2 fF the
* RF model's NQS charge stalled the transient (timestep too small) when the bits switched.
xm_fine_var0 fine_sd0 lp fine_sd0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1      $ minimum; the RF model adds 0.48u of charge width
xm_fine_dn0 fine_sd0 fine0 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u      $ static driver, slow edge on the varactor
xm_fine_up0 fine_sd0 fine0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd0 fine_sd0 vss 1f      $ wire
c_wire_fine0 fine0 vss 0.5f      $ wire
xm_fine_var1 fine_sd1 ln fine_sd1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn1 fine_sd1 fine1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up1 fine_sd1 fine1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd1 fine_sd1 vss 1f      $ wire
c_wire_fine1 fine1 vss 0.5f      $ wire
xm_fine_var2 fine_sd2 lp fine_sd2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn2 fine_sd2 fine2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up2 fine_sd2 fine2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd2 fine_sd2 vss 1f      $ wire
c_wire_fine2 fine2 vss 0.5f      $ wire
xm_fine_var3 fine_sd3 ln fine_sd3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn3 fine_sd3 fine3 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up3 fine_sd3 fine3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd3 fine_sd3 vss 1f      $ wire
c_wire_fine3 fine3 vss 0.5f      $ wire
xm_fine_var4 fine_sd4 lp fine_sd4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn4 fine_sd4 fine4 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up4 fine_sd4 fine4 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd4 fine_sd4 vss 1f      $ wire
c_wire_fine4 fine4 vss 0.5f      $ wire
xm_fine_var5 fine_sd5 ln fine_sd5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn5 fine_sd5 fine5 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up5 fine_sd5 fine5 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd5 fine_sd5 vss 1f      $ wire
c_wire_fine5 fine5 vss 0.5f      $ wire
xm_fine_var6 fine_sd6 lp fine_sd6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn6 fine_sd6 fine6 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up6 fine_sd6 fine6 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd6 fine_sd6 vss 1f      $ wire
c_wire_fine6 fine6 vss 0.5f      $ wire
xm_fine_var7 fine_sd7 ln fine_sd7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn7 fine_sd7 fine7 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up7 fine_sd7 fine7 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd7 fine_sd7 vss 1f      $ wire
c_wire_fine7 fine7 vss 0.5f      $ wire
xm_fine_var8 fine_sd8 lp fine_sd8 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn8 fine_sd8 fine8 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up8 fine_sd8 fine8 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd8 fine_sd8 vss 1f      $ wire
c_wire_fine8 fine8 vss 0.5f      $ wire
xm_fine_var9 fine_sd9 ln fine_sd9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn9 fine_sd9 fine9 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up9 fine_sd9 fine9 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd9 fine_sd9 vss 1f      $ wire
c_wire_fine9 fine9 vss 0.5f      $ wire
xm_fine_var10 fine_sd10 lp fine_sd10 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn10 fine_sd10 fine10 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up10 fine_sd10 fine10 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd10 fine_sd10 vss 1f      $ wire
c_wire_fine10 fine10 vss 0.5f      $ wire
xm_fine_var11 fine_sd11 ln fine_sd11 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn11 fine_sd11 fine11 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up11 fine_sd11 fine11 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd11 fine_sd11 vss 1f      $ wire
c_wire_fine11 fine11 vss 0.5f      $ wire
xm_fine_var12 fine_sd12 lp fine_sd12 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn12 fine_sd12 fine12 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up12 fine_sd12 fine12 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd12 fine_sd12 vss 1f      $ wire
c_wire_fine12 fine12 vss 0.5f      $ wire
xm_fine_var13 fine_sd13 ln fine_sd13 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn13 fine_sd13 fine13 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up13 fine_sd13 fine13 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd13 fine_sd13 vss 1f      $ wire
c_wire_fine13 fine13 vss 0.5f      $ wire
xm_fine_var14 fine_sd14 lp fine_sd14 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn14 fine_sd14 fine14 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up14 fine_sd14 fine14 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd14 fine_sd14 vss 1f      $ wire
c_wire_fine14 fine14 vss 0.5f      $ wire
xm_fine_var15 fine_sd15 ln fine_sd15 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn15 fine_sd15 fine15 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up15 fine_sd15 fine15 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd15 fine_sd15 vss 1f      $ wire
c_wire_fine15 fine15 vss 0.5f      $ wire
xm_fine_var16 fine_sd16 lp fine_sd16 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn16 fine_sd16 fine16 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up16 fine_sd16 fine16 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd16 fine_sd16 vss 1f      $ wire
c_wire_fine16 fine16 vss 0.5f      $ wire
xm_fine_var17 fine_sd17 ln fine_sd17 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn17 fine_sd17 fine17 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up17 fine_sd17 fine17 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd17 fine_sd17 vss 1f      $ wire
c_wire_fine17 fine17 vss 0.5f      $ wire
xm_fine_var18 fine_sd18 lp fine_sd18 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn18 fine_sd18 fine18 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up18 fine_sd18 fine18 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd18 fine_sd18 vss 1f      $ wire
c_wire_fine18 fine18 vss 0.5f      $ wire
xm_fine_var19 fine_sd19 ln fine_sd19 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn19 fine_sd19 fine19 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up19 fine_sd19 fine19 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd19 fine_sd19 vss 1f      $ wire
c_wire_fine19 fine19 vss 0.5f      $ wire
xm_fine_var20 fine_sd20 lp fine_sd20 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn20 fine_sd20 fine20 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up20 fine_sd20 fine20 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd20 fine_sd20 vss 1f      $ wire
c_wire_fine20 fine20 vss 0.5f      $ wire
xm_fine_var21 fine_sd21 ln fine_sd21 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn21 fine_sd21 fine21 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up21 fine_sd21 fine21 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd21 fine_sd21 vss 1f      $ wire
c_wire_fine21 fine21 vss 0.5f      $ wire
xm_fine_var22 fine_sd22 lp fine_sd22 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn22 fine_sd22 fine22 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up22 fine_sd22 fine22 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd22 fine_sd22 vss 1f      $ wire
c_wire_fine22 fine22 vss 0.5f      $ wire
xm_fine_var23 fine_sd23 ln fine_sd23 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn23 fine_sd23 fine23 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up23 fine_sd23 fine23 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd23 fine_sd23 vss 1f      $ wire
c_wire_fine23 fine23 vss 0.5f      $ wire
xm_fine_var24 fine_sd24 lp fine_sd24 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn24 fine_sd24 fine24 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up24 fine_sd24 fine24 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd24 fine_sd24 vss 1f      $ wire
c_wire_fine24 fine24 vss 0.5f      $ wire
xm_fine_var25 fine_sd25 ln fine_sd25 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn25 fine_sd25 fine25 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up25 fine_sd25 fine25 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd25 fine_sd25 vss 1f      $ wire
c_wire_fine25 fine25 vss 0.5f      $ wire
xm_fine_var26 fine_sd26 lp fine_sd26 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn26 fine_sd26 fine26 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up26 fine_sd26 fine26 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd26 fine_sd26 vss 1f      $ wire
c_wire_fine26 fine26 vss 0.5f      $ wire
xm_fine_var27 fine_sd27 ln fine_sd27 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn27 fine_sd27 fine27 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up27 fine_sd27 fine27 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd27 fine_sd27 vss 1f      $ wire
c_wire_fine27 fine27 vss 0.5f      $ wire
xm_fine_var28 fine_sd28 lp fine_sd28 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn28 fine_sd28 fine28 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up28 fine_sd28 fine28 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd28 fine_sd28 vss 1f      $ wire
c_wire_fine28 fine28 vss 0.5f      $ wire
xm_fine_var29 fine_sd29 ln fine_sd29 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn29 fine_sd29 fine29 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up29 fine_sd29 fine29 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd29 fine_sd29 vss 1f      $ wire
c_wire_fine29 fine29 vss 0.5f      $ wire
xm_fine_var30 fine_sd30 lp fine_sd30 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn30 fine_sd30 fine30 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up30 fine_sd30 fine30 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd30 fine_sd30 vss 1f      $ wire
c_wire_fine30 fine30 vss 0.5f      $ wire
xm_fine_var31 fine_sd31 ln fine_sd31 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn31 fine_sd31 fine31 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up31 fine_sd31 fine31 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd31 fine_sd31 vss 1f      $ wire
c_wire_fine31 fine31 vss 0.5f      $ wire
xm_fine_var32 fine_sd32 lp fine_sd32 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn32 fine_sd32 fine32 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up32 fine_sd32 fine32 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd32 fine_sd32 vss 1f      $ wire
c_wire_fine32 fine32 vss 0.5f      $ wire
xm_fine_var33 fine_sd33 ln fine_sd33 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn33 fine_sd33 fine33 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up33 fine_sd33 fine33 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd33 fine_sd33 vss 1f      $ wire
c_wire_fine33 fine33 vss 0.5f      $ wire
xm_fine_var34 fine_sd34 lp fine_sd34 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn34 fine_sd34 fine34 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up34 fine_sd34 fine34 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd34 fine_sd34 vss 1f      $ wire
c_wire_fine34 fine34 vss 0.5f      $ wire
xm_fine_var35 fine_sd35 ln fine_sd35 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn35 fine_sd35 fine35 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up35 fine_sd35 fine35 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd35 fine_sd35 vss 1f      $ wire
c_wire_fine35 fine35 vss 0.5f      $ wire
xm_fine_var36 fine_sd36 lp fine_sd36 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn36 fine_sd36 fine36 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up36 fine_sd36 fine36 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd36 fine_sd36 vss 1f      $ wire
c_wire_fine36 fine36 vss 0.5f      $ wire
xm_fine_var37 fine_sd37 ln fine_sd37 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn37 fine_sd37 fine37 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up37 fine_sd37 fine37 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd37 fine_sd37 vss 1f      $ wire
c_wire_fine37 fine37 vss 0.5f      $ wire
xm_fine_var38 fine_sd38 lp fine_sd38 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn38 fine_sd38 fine38 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up38 fine_sd38 fine38 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd38 fine_sd38 vss 1f      $ wire
c_wire_fine38 fine38 vss 0.5f      $ wire
xm_fine_var39 fine_sd39 ln fine_sd39 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn39 fine_sd39 fine39 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up39 fine_sd39 fine39 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd39 fine_sd39 vss 1f      $ wire
c_wire_fine39 fine39 vss 0.5f      $ wire
xm_fine_var40 fine_sd40 lp fine_sd40 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn40 fine_sd40 fine40 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up40 fine_sd40 fine40 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd40 fine_sd40 vss 1f      $ wire
c_wire_fine40 fine40 vss 0.5f      $ wire
xm_fine_var41 fine_sd41 ln fine_sd41 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn41 fine_sd41 fine41 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up41 fine_sd41 fine41 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd41 fine_sd41 vss 1f      $ wire
c_wire_fine41 fine41 vss 0.5f      $ wire
xm_fine_var42 fine_sd42 lp fine_sd42 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn42 fine_sd42 fine42 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up42 fine_sd42 fine42 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd42 fine_sd42 vss 1f      $ wire
c_wire_fine42 fine42 vss 0.5f      $ wire
xm_fine_var43 fine_sd43 ln fine_sd43 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn43 fine_sd43 fine43 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up43 fine_sd43 fine43 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd43 fine_sd43 vss 1f      $ wire
c_wire_fine43 fine43 vss 0.5f      $ wire
xm_fine_var44 fine_sd44 lp fine_sd44 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn44 fine_sd44 fine44 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up44 fine_sd44 fine44 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd44 fine_sd44 vss 1f      $ wire
c_wire_fine44 fine44 vss 0.5f      $ wire
xm_fine_var45 fine_sd45 ln fine_sd45 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn45 fine_sd45 fine45 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up45 fine_sd45 fine45 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd45 fine_sd45 vss 1f      $ wire
c_wire_fine45 fine45 vss 0.5f      $ wire
xm_fine_var46 fine_sd46 lp fine_sd46 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn46 fine_sd46 fine46 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up46 fine_sd46 fine46 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd46 fine_sd46 vss 1f      $ wire
c_wire_fine46 fine46 vss 0.5f      $ wire
xm_fine_var47 fine_sd47 ln fine_sd47 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn47 fine_sd47 fine47 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up47 fine_sd47 fine47 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd47 fine_sd47 vss 1f      $ wire
c_wire_fine47 fine47 vss 0.5f      $ wire
xm_fine_var48 fine_sd48 lp fine_sd48 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn48 fine_sd48 fine48 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up48 fine_sd48 fine48 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd48 fine_sd48 vss 1f      $ wire
c_wire_fine48 fine48 vss 0.5f      $ wire
xm_fine_var49 fine_sd49 ln fine_sd49 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn49 fine_sd49 fine49 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up49 fine_sd49 fine49 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd49 fine_sd49 vss 1f      $ wire
c_wire_fine49 fine49 vss 0.5f      $ wire
xm_fine_var50 fine_sd50 lp fine_sd50 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn50 fine_sd50 fine50 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up50 fine_sd50 fine50 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd50 fine_sd50 vss 1f      $ wire
c_wire_fine50 fine50 vss 0.5f      $ wire
xm_fine_var51 fine_sd51 ln fine_sd51 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn51 fine_sd51 fine51 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up51 fine_sd51 fine51 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd51 fine_sd51 vss 1f      $ wire
c_wire_fine51 fine51 vss 0.5f      $ wire
xm_fine_var52 fine_sd52 lp fine_sd52 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn52 fine_sd52 fine52 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up52 fine_sd52 fine52 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd52 fine_sd52 vss 1f      $ wire
c_wire_fine52 fine52 vss 0.5f      $ wire
xm_fine_var53 fine_sd53 ln fine_sd53 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn53 fine_sd53 fine53 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up53 fine_sd53 fine53 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd53 fine_sd53 vss 1f      $ wire
c_wire_fine53 fine53 vss 0.5f      $ wire
xm_fine_var54 fine_sd54 lp fine_sd54 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn54 fine_sd54 fine54 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up54 fine_sd54 fine54 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd54 fine_sd54 vss 1f      $ wire
c_wire_fine54 fine54 vss 0.5f      $ wire
xm_fine_var55 fine_sd55 ln fine_sd55 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn55 fine_sd55 fine55 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up55 fine_sd55 fine55 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd55 fine_sd55 vss 1f      $ wire
c_wire_fine55 fine55 vss 0.5f      $ wire
xm_fine_var56 fine_sd56 lp fine_sd56 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn56 fine_sd56 fine56 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up56 fine_sd56 fine56 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd56 fine_sd56 vss 1f      $ wire
c_wire_fine56 fine56 vss 0.5f      $ wire
xm_fine_var57 fine_sd57 ln fine_sd57 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn57 fine_sd57 fine57 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up57 fine_sd57 fine57 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd57 fine_sd57 vss 1f      $ wire
c_wire_fine57 fine57 vss 0.5f      $ wire
xm_fine_var58 fine_sd58 lp fine_sd58 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn58 fine_sd58 fine58 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up58 fine_sd58 fine58 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd58 fine_sd58 vss 1f      $ wire
c_wire_fine58 fine58 vss 0.5f      $ wire
xm_fine_var59 fine_sd59 ln fine_sd59 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn59 fine_sd59 fine59 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up59 fine_sd59 fine59 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd59 fine_sd59 vss 1f      $ wire
c_wire_fine59 fine59 vss 0.5f      $ wire
xm_fine_var60 fine_sd60 lp fine_sd60 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn60 fine_sd60 fine60 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up60 fine_sd60 fine60 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd60 fine_sd60 vss 1f      $ wire
c_wire_fine60 fine60 vss 0.5f      $ wire
xm_fine_var61 fine_sd61 ln fine_sd61 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn61 fine_sd61 fine61 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up61 fine_sd61 fine61 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd61 fine_sd61 vss 1f      $ wire
c_wire_fine61 fine61 vss 0.5f      $ wire
xm_fine_var62 fine_sd62 lp fine_sd62 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn62 fine_sd62 fine62 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up62 fine_sd62 fine62 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd62 fine_sd62 vss 1f      $ wire
c_wire_fine62 fine62 vss 0.5f      $ wire
xm_fine_var63 fine_sd63 ln fine_sd63 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
xm_fine_dn63 fine_sd63 fine63 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_fine_up63 fine_sd63 fine63 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
c_wire_fine_sd63 fine_sd63 vss 1f      $ wire
c_wire_fine63 fine63 vss 0.5f      $ wire

* CLOCK BUFFERS
x_c_div_in lp div_in cap_cmim w=5.8u l=5.8u      $ 50 fF, near three times the inverter input
x_r_div_in div_mid div_in vss rppd w=0.5u l=58u      $ 30 kohm, self-bias at the trip point
xm_div_mid_n div_mid div_in vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u      $ Wn 3u, Wp 2x: cin 18 fF, so ck_out still reaches the rail at ss -40 C on a 0.19 V swing a side
xm_div_mid_p div_mid div_in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_ck_div_n ck_div div_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ restores the rail at ss 125 C, where the tank swing is 0.16 V a side
xm_ck_div_p ck_div div_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
c_wire_div_in div_in vss 0.4f      $ wire
c_wire_div_mid div_mid vss 0.4f      $ wire
c_wire_ck_div ck_div vss 1f      $ wire
x_c_out_in ln out_in cap_cmim w=5.8u l=5.8u
x_r_out_in out_mid out_in vss rppd w=0.5u l=58u
xm_out_mid_n out_mid out_in vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xm_out_mid_p out_mid out_in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_ck_out_n ck_out out_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_ck_out_p ck_out out_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
c_wire_out_in out_in vss 0.4f      $ wire
c_wire_out_mid out_mid vss 0.4f      $ wire
c_wire_ck_out ck_out vss 1f      $ wire
.ends dco
