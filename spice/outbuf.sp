.subckt outbuf vdd vss in out

* TAPER
* Three inverters at a fan-out near 3 into the transmitter's 50 fF (FO3
* 59 ps at tt). The first stage loads the DCO with about 2 fF.
xn1 n1 in vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp1 n1 in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xn2 n2 n1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.636p ad=0.636p ps=4.66u pd=4.66u
xp2 n2 n1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 as=0.954p ad=0.954p ps=6.46u pd=6.46u
* last stage: 14 fF of input against the 50 fF load
xn3 out n2 vss vss sg13_lv_nmos w=7.2u l=0.13u ng=4 as=1.638p ad=1.638p ps=10.82u pd=10.82u
xp3 out n2 vdd vdd sg13_lv_pmos w=10.8u l=0.13u ng=4 as=2.457p ad=2.457p ps=15.32u pd=15.32u

* WIRE
cin in vss 0.4f $ wire
cn1 n1 vss 0.4f $ wire
cn2 n2 vss 1f $ wire
cout out vss 2f $ wire
.ends outbuf
