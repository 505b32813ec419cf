.subckt pll vdd vss en ref out
+ code7 code6 code5 code4 code3 code2 code1 code0 trim2 trim1 trim0 coarse4 coarse3 coarse2 coarse1
+ coarse0 track15 track14 track13 track12 track11 track10 track9 track8 track7 track6 track5 track4
+ track3 track2 track1 track0 fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54
+ fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40
+ fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26
+ fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12
+ fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 p3 p2 p1 p0 carry
+ restart q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 sign

* BIAS
xbias vdd vss en ref ib_dtc ib_dco ib_tdc vref bias

* OSCILLATOR
xcoil lp ln vdd coil
xdco vdd vss lp ln ib_dco
+ coarse4 coarse3 coarse2 coarse1 coarse0 track15 track14 track13 track12 track11 track10 track9
+ track8 track7 track6 track5 track4 track3 track2 track1 track0 fine63 fine62 fine61 fine60 fine59
+ fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45
+ fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31
+ fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17
+ fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2
+ fine1 fine0 ck_div ck_out dco
xbuf vdd vss ck_out out outbuf

* DIVIDER
* Released by ref_d, which the controller holds at code 0 through a restart
xdiv vdd vss ck_div p3 p2 p1 p0 carry restart ref_d div_o divider

* DTC AND TDC
xdtc vdd vss ref ib_dtc vref code7 code6 code5 code4 code3 code2 code1 code0 trim2 trim1 trim0 ref_d dtc
xtdc vdd vss ref_d div_o ib_tdc
+ q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 sign restart tdc

* WIRES BETWEEN BLOCKS
cw_ck_div ck_div vss 8f
cw_ck_out ck_out vss 8f
cw_div_o div_o vss 10f
cw_ref_d ref_d vss 5f
cw_ref ref vss 20f
cw_ib_dtc ib_dtc vss 10f
cw_ib_dco ib_dco vss 10f
cw_ib_tdc ib_tdc vss 10f
cw_vref vref vss 10f
.ends
