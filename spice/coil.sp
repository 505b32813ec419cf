.subckt coil lp ln ct
* Model of the drawn centre-tapped coil, since the kit has no inductor model.
* Fitted to 2.0 nH differential with Q 10 at 2.44 GHz, series and substrate loss together.

* WINDINGS
l_half_p lp tap_p 0.651n      $ half of 2.0 nH at k 0.5
l_half_n tap_n ln 0.651n      $ wound on from the tap, so the halves aid
k_halves l_half_p l_half_n 0.5      $ coupling of the interleaved halves
r_series_p tap_p ct 1.34      $ metal loss, sets Q 10 with the substrate
r_series_n tap_n ct 1.34
c_turns lp ln 15f      $ turn to turn

* SUBSTRATE
c_oxide_p lp sub_p 100f      $ winding over field oxide
c_oxide_n ln sub_n 100f
r_sub_p sub_p 0 300      $ substrate alone gives Q 124
r_sub_n sub_n 0 300
c_sub_p sub_p 0 30f
c_sub_n sub_n 0 30f
.ends coil
