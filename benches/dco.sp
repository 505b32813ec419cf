DCO band ends, mid-band steps and power

* SUPPLIES AND CLOCK
vsupply vdd 0 {vdd}
vdco vdd_dco 0 {vdd}      $ DCO and coil tap alone, for dco_power_mw
ren vdd en 1k
vclock clock 0 pulse(0 {vdd} 2n 40p 40p 4.96n 10n)
rclock clock ref 50

* DEVICE UNDER TEST
xcoil lp ln vdd_dco coil
xdco vdd_dco 0 lp ln ib_dco coarse4 coarse3 coarse2 coarse1 coarse0 track15 track14 track13 track12
+ track11 track10 track9 track8 track7 track6 track5 track4 track3 track2 track1 track0 fine63
+ fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49
+ fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35
+ fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21
+ fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0 ck_div ck_out dco

* BIAS
xbias vdd 0 en ref ib_dtc ib_dco ib_tdc vref bias
xm_dtc_load ib_dtc ib_dtc vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=2.9p ad=2.9p ps=21.2u pd=21.2u      $ DTC mirror input
xm_tdc_load ib_tdc ib_tdc vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u      $ TDC mirror input
xm_vref_load 0 vref 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u      $ DTC regulator gate

* LOADS
xload_div ck_div 0 cap_cmim w=1.83u l=1.83u      $ 5 fF, the divider's clock inverter (wn 1u, inverter table)
xload_out ck_out 0 cap_cmim w=2.58u l=2.58u      $ 10 fF, output buffer input, estimated

* CONTROL CODES
* Every code is held 1.4 ns and the last 0.9 ns of it is measured: the 32 bands at both ends,
* then coarse 16 with fine 0, 32, 64 at track 8 and track 0 and 16 at fine 32.
vset_coarse4 set_coarse4 0 pwl(0n 0 45.9n 0 45.95n {vdd})
vset_coarse3 set_coarse3 0 pwl(0n 0 23.5n 0 23.55n {vdd} 45.9n {vdd} 45.95n 0 68.3n 0 68.35n {vdd}
+ 90.7n {vdd} 90.75n 0)
vset_coarse2 set_coarse2 0 pwl(0n 0 12.3n 0 12.35n {vdd} 23.5n {vdd} 23.55n 0 34.7n 0 34.75n {vdd}
+ 45.9n {vdd} 45.95n 0 57.1n 0 57.15n {vdd} 68.3n {vdd} 68.35n 0 79.5n 0 79.55n {vdd} 90.7n {vdd}
+ 90.75n 0)
vset_coarse1 set_coarse1 0 pwl(0n 0 6.7n 0 6.75n {vdd} 12.3n {vdd} 12.35n 0 17.9n 0 17.95n {vdd}
+ 23.5n {vdd} 23.55n 0 29.1n 0 29.15n {vdd} 34.7n {vdd} 34.75n 0 40.3n 0 40.35n {vdd} 45.9n {vdd}
+ 45.95n 0 51.5n 0 51.55n {vdd} 57.1n {vdd} 57.15n 0 62.7n 0 62.75n {vdd} 68.3n {vdd} 68.35n 0
+ 73.9n 0 73.95n {vdd} 79.5n {vdd} 79.55n 0 85.1n 0 85.15n {vdd} 90.7n {vdd} 90.75n 0)
vset_coarse0 set_coarse0 0 pwl(0n 0 3.9n 0 3.95n {vdd} 6.7n {vdd} 6.75n 0 9.5n 0 9.55n {vdd}
+ 12.3n {vdd} 12.35n 0 15.1n 0 15.15n {vdd} 17.9n {vdd} 17.95n 0 20.7n 0 20.75n {vdd} 23.5n {vdd}
+ 23.55n 0 26.3n 0 26.35n {vdd} 29.1n {vdd} 29.15n 0 31.9n 0 31.95n {vdd} 34.7n {vdd} 34.75n 0
+ 37.5n 0 37.55n {vdd} 40.3n {vdd} 40.35n 0 43.1n 0 43.15n {vdd} 45.9n {vdd} 45.95n 0 48.7n 0
+ 48.75n {vdd} 51.5n {vdd} 51.55n 0 54.3n 0 54.35n {vdd} 57.1n {vdd} 57.15n 0 59.9n 0 59.95n {vdd}
+ 62.7n {vdd} 62.75n 0 65.5n 0 65.55n {vdd} 68.3n {vdd} 68.35n 0 71.1n 0 71.15n {vdd} 73.9n {vdd}
+ 73.95n 0 76.7n 0 76.75n {vdd} 79.5n {vdd} 79.55n 0 82.3n 0 82.35n {vdd} 85.1n {vdd} 85.15n 0
+ 87.9n 0 87.95n {vdd} 90.7n {vdd} 90.75n 0)
vset_track_high set_track_high 0 pwl(0n 0 2.5n 0 2.55n {vdd} 3.9n {vdd} 3.95n 0 5.3n 0 5.35n {vdd}
+ 6.7n {vdd} 6.75n 0 8.1n 0 8.15n {vdd} 9.5n {vdd} 9.55n 0 10.9n 0 10.95n {vdd} 12.3n {vdd} 12.35n 0
+ 13.7n 0 13.75n {vdd} 15.1n {vdd} 15.15n 0 16.5n 0 16.55n {vdd} 17.9n {vdd} 17.95n 0 19.3n 0
+ 19.35n {vdd} 20.7n {vdd} 20.75n 0 22.1n 0 22.15n {vdd} 23.5n {vdd} 23.55n 0 24.9n 0 24.95n {vdd}
+ 26.3n {vdd} 26.35n 0 27.7n 0 27.75n {vdd} 29.1n {vdd} 29.15n 0 30.5n 0 30.55n {vdd} 31.9n {vdd}
+ 31.95n 0 33.3n 0 33.35n {vdd} 34.7n {vdd} 34.75n 0 36.1n 0 36.15n {vdd} 37.5n {vdd} 37.55n 0
+ 38.9n 0 38.95n {vdd} 40.3n {vdd} 40.35n 0 41.7n 0 41.75n {vdd} 43.1n {vdd} 43.15n 0 44.5n 0
+ 44.55n {vdd} 45.9n {vdd} 45.95n 0 47.3n 0 47.35n {vdd} 48.7n {vdd} 48.75n 0 50.1n 0 50.15n {vdd}
+ 51.5n {vdd} 51.55n 0 52.9n 0 52.95n {vdd} 54.3n {vdd} 54.35n 0 55.7n 0 55.75n {vdd} 57.1n {vdd}
+ 57.15n 0 58.5n 0 58.55n {vdd} 59.9n {vdd} 59.95n 0 61.3n 0 61.35n {vdd} 62.7n {vdd} 62.75n 0
+ 64.1n 0 64.15n {vdd} 65.5n {vdd} 65.55n 0 66.9n 0 66.95n {vdd} 68.3n {vdd} 68.35n 0 69.7n 0
+ 69.75n {vdd} 71.1n {vdd} 71.15n 0 72.5n 0 72.55n {vdd} 73.9n {vdd} 73.95n 0 75.3n 0 75.35n {vdd}
+ 76.7n {vdd} 76.75n 0 78.1n 0 78.15n {vdd} 79.5n {vdd} 79.55n 0 80.9n 0 80.95n {vdd} 82.3n {vdd}
+ 82.35n 0 83.7n 0 83.75n {vdd} 85.1n {vdd} 85.15n 0 86.5n 0 86.55n {vdd} 87.9n {vdd} 87.95n 0
+ 89.3n 0 89.35n {vdd} 90.7n {vdd} 90.75n 0 96.9n 0 96.95n {vdd})
vset_track_low set_track_low 0 pwl(0n 0 2.5n 0 2.55n {vdd} 3.9n {vdd} 3.95n 0 5.3n 0 5.35n {vdd}
+ 6.7n {vdd} 6.75n 0 8.1n 0 8.15n {vdd} 9.5n {vdd} 9.55n 0 10.9n 0 10.95n {vdd} 12.3n {vdd} 12.35n 0
+ 13.7n 0 13.75n {vdd} 15.1n {vdd} 15.15n 0 16.5n 0 16.55n {vdd} 17.9n {vdd} 17.95n 0 19.3n 0
+ 19.35n {vdd} 20.7n {vdd} 20.75n 0 22.1n 0 22.15n {vdd} 23.5n {vdd} 23.55n 0 24.9n 0 24.95n {vdd}
+ 26.3n {vdd} 26.35n 0 27.7n 0 27.75n {vdd} 29.1n {vdd} 29.15n 0 30.5n 0 30.55n {vdd} 31.9n {vdd}
+ 31.95n 0 33.3n 0 33.35n {vdd} 34.7n {vdd} 34.75n 0 36.1n 0 36.15n {vdd} 37.5n {vdd} 37.55n 0
+ 38.9n 0 38.95n {vdd} 40.3n {vdd} 40.35n 0 41.7n 0 41.75n {vdd} 43.1n {vdd} 43.15n 0 44.5n 0
+ 44.55n {vdd} 45.9n {vdd} 45.95n 0 47.3n 0 47.35n {vdd} 48.7n {vdd} 48.75n 0 50.1n 0 50.15n {vdd}
+ 51.5n {vdd} 51.55n 0 52.9n 0 52.95n {vdd} 54.3n {vdd} 54.35n 0 55.7n 0 55.75n {vdd} 57.1n {vdd}
+ 57.15n 0 58.5n 0 58.55n {vdd} 59.9n {vdd} 59.95n 0 61.3n 0 61.35n {vdd} 62.7n {vdd} 62.75n 0
+ 64.1n 0 64.15n {vdd} 65.5n {vdd} 65.55n 0 66.9n 0 66.95n {vdd} 68.3n {vdd} 68.35n 0 69.7n 0
+ 69.75n {vdd} 71.1n {vdd} 71.15n 0 72.5n 0 72.55n {vdd} 73.9n {vdd} 73.95n 0 75.3n 0 75.35n {vdd}
+ 76.7n {vdd} 76.75n 0 78.1n 0 78.15n {vdd} 79.5n {vdd} 79.55n 0 80.9n 0 80.95n {vdd} 82.3n {vdd}
+ 82.35n 0 83.7n 0 83.75n {vdd} 85.1n {vdd} 85.15n 0 86.5n 0 86.55n {vdd} 87.9n {vdd} 87.95n 0
+ 89.3n 0 89.35n {vdd} 95.5n {vdd} 95.55n 0 96.9n 0 96.95n {vdd})
vset_fine_high set_fine_high 0 pwl(0n 0 2.5n 0 2.55n {vdd} 3.9n {vdd} 3.95n 0 5.3n 0 5.35n {vdd}
+ 6.7n {vdd} 6.75n 0 8.1n 0 8.15n {vdd} 9.5n {vdd} 9.55n 0 10.9n 0 10.95n {vdd} 12.3n {vdd} 12.35n 0
+ 13.7n 0 13.75n {vdd} 15.1n {vdd} 15.15n 0 16.5n 0 16.55n {vdd} 17.9n {vdd} 17.95n 0 19.3n 0
+ 19.35n {vdd} 20.7n {vdd} 20.75n 0 22.1n 0 22.15n {vdd} 23.5n {vdd} 23.55n 0 24.9n 0 24.95n {vdd}
+ 26.3n {vdd} 26.35n 0 27.7n 0 27.75n {vdd} 29.1n {vdd} 29.15n 0 30.5n 0 30.55n {vdd} 31.9n {vdd}
+ 31.95n 0 33.3n 0 33.35n {vdd} 34.7n {vdd} 34.75n 0 36.1n 0 36.15n {vdd} 37.5n {vdd} 37.55n 0
+ 38.9n 0 38.95n {vdd} 40.3n {vdd} 40.35n 0 41.7n 0 41.75n {vdd} 43.1n {vdd} 43.15n 0 44.5n 0
+ 44.55n {vdd} 45.9n {vdd} 45.95n 0 47.3n 0 47.35n {vdd} 48.7n {vdd} 48.75n 0 50.1n 0 50.15n {vdd}
+ 51.5n {vdd} 51.55n 0 52.9n 0 52.95n {vdd} 54.3n {vdd} 54.35n 0 55.7n 0 55.75n {vdd} 57.1n {vdd}
+ 57.15n 0 58.5n 0 58.55n {vdd} 59.9n {vdd} 59.95n 0 61.3n 0 61.35n {vdd} 62.7n {vdd} 62.75n 0
+ 64.1n 0 64.15n {vdd} 65.5n {vdd} 65.55n 0 66.9n 0 66.95n {vdd} 68.3n {vdd} 68.35n 0 69.7n 0
+ 69.75n {vdd} 71.1n {vdd} 71.15n 0 72.5n 0 72.55n {vdd} 73.9n {vdd} 73.95n 0 75.3n 0 75.35n {vdd}
+ 76.7n {vdd} 76.75n 0 78.1n 0 78.15n {vdd} 79.5n {vdd} 79.55n 0 80.9n 0 80.95n {vdd} 82.3n {vdd}
+ 82.35n 0 83.7n 0 83.75n {vdd} 85.1n {vdd} 85.15n 0 86.5n 0 86.55n {vdd} 87.9n {vdd} 87.95n 0
+ 89.3n 0 89.35n {vdd} 90.7n {vdd} 90.75n 0 94.1n 0 94.15n {vdd} 95.5n {vdd} 95.55n 0)
vset_fine_low set_fine_low 0 pwl(0n 0 2.5n 0 2.55n {vdd} 3.9n {vdd} 3.95n 0 5.3n 0 5.35n {vdd}
+ 6.7n {vdd} 6.75n 0 8.1n 0 8.15n {vdd} 9.5n {vdd} 9.55n 0 10.9n 0 10.95n {vdd} 12.3n {vdd} 12.35n 0
+ 13.7n 0 13.75n {vdd} 15.1n {vdd} 15.15n 0 16.5n 0 16.55n {vdd} 17.9n {vdd} 17.95n 0 19.3n 0
+ 19.35n {vdd} 20.7n {vdd} 20.75n 0 22.1n 0 22.15n {vdd} 23.5n {vdd} 23.55n 0 24.9n 0 24.95n {vdd}
+ 26.3n {vdd} 26.35n 0 27.7n 0 27.75n {vdd} 29.1n {vdd} 29.15n 0 30.5n 0 30.55n {vdd} 31.9n {vdd}
+ 31.95n 0 33.3n 0 33.35n {vdd} 34.7n {vdd} 34.75n 0 36.1n 0 36.15n {vdd} 37.5n {vdd} 37.55n 0
+ 38.9n 0 38.95n {vdd} 40.3n {vdd} 40.35n 0 41.7n 0 41.75n {vdd} 43.1n {vdd} 43.15n 0 44.5n 0
+ 44.55n {vdd} 45.9n {vdd} 45.95n 0 47.3n 0 47.35n {vdd} 48.7n {vdd} 48.75n 0 50.1n 0 50.15n {vdd}
+ 51.5n {vdd} 51.55n 0 52.9n 0 52.95n {vdd} 54.3n {vdd} 54.35n 0 55.7n 0 55.75n {vdd} 57.1n {vdd}
+ 57.15n 0 58.5n 0 58.55n {vdd} 59.9n {vdd} 59.95n 0 61.3n 0 61.35n {vdd} 62.7n {vdd} 62.75n 0
+ 64.1n 0 64.15n {vdd} 65.5n {vdd} 65.55n 0 66.9n 0 66.95n {vdd} 68.3n {vdd} 68.35n 0 69.7n 0
+ 69.75n {vdd} 71.1n {vdd} 71.15n 0 72.5n 0 72.55n {vdd} 73.9n {vdd} 73.95n 0 75.3n 0 75.35n {vdd}
+ 76.7n {vdd} 76.75n 0 78.1n 0 78.15n {vdd} 79.5n {vdd} 79.55n 0 80.9n 0 80.95n {vdd} 82.3n {vdd}
+ 82.35n 0 83.7n 0 83.75n {vdd} 85.1n {vdd} 85.15n 0 86.5n 0 86.55n {vdd} 87.9n {vdd} 87.95n 0
+ 89.3n 0 89.35n {vdd} 90.7n {vdd} 90.75n 0 92.7n 0 92.75n {vdd})
r_coarse4 set_coarse4 coarse4 1k
r_coarse3 set_coarse3 coarse3 1k
r_coarse2 set_coarse2 coarse2 1k
r_coarse1 set_coarse1 coarse1 1k
r_coarse0 set_coarse0 coarse0 1k
r_track15 set_track_high track15 1k
r_track14 set_track_high track14 1k
r_track13 set_track_high track13 1k
r_track12 set_track_high track12 1k
r_track11 set_track_high track11 1k
r_track10 set_track_high track10 1k
r_track9 set_track_high track9 1k
r_track8 set_track_high track8 1k
r_track7 set_track_low track7 1k
r_track6 set_track_low track6 1k
r_track5 set_track_low track5 1k
r_track4 set_track_low track4 1k
r_track3 set_track_low track3 1k
r_track2 set_track_low track2 1k
r_track1 set_track_low track1 1k
r_track0 set_track_low track0 1k
r_fine63 set_fine_high fine63 1k
r_fine62 set_fine_high fine62 1k
r_fine61 set_fine_high fine61 1k
r_fine60 set_fine_high fine60 1k
r_fine59 set_fine_high fine59 1k
r_fine58 set_fine_high fine58 1k
r_fine57 set_fine_high fine57 1k
r_fine56 set_fine_high fine56 1k
r_fine55 set_fine_high fine55 1k
r_fine54 set_fine_high fine54 1k
r_fine53 set_fine_high fine53 1k
r_fine52 set_fine_high fine52 1k
r_fine51 set_fine_high fine51 1k
r_fine50 set_fine_high fine50 1k
r_fine49 set_fine_high fine49 1k
r_fine48 set_fine_high fine48 1k
r_fine47 set_fine_high fine47 1k
r_fine46 set_fine_high fine46 1k
r_fine45 set_fine_high fine45 1k
r_fine44 set_fine_high fine44 1k
r_fine43 set_fine_high fine43 1k
r_fine42 set_fine_high fine42 1k
r_fine41 set_fine_high fine41 1k
r_fine40 set_fine_high fine40 1k
r_fine39 set_fine_high fine39 1k
r_fine38 set_fine_high fine38 1k
r_fine37 set_fine_high fine37 1k
r_fine36 set_fine_high fine36 1k
r_fine35 set_fine_high fine35 1k
r_fine34 set_fine_high fine34 1k
r_fine33 set_fine_high fine33 1k
r_fine32 set_fine_high fine32 1k
r_fine31 set_fine_low fine31 1k
r_fine30 set_fine_low fine30 1k
r_fine29 set_fine_low fine29 1k
r_fine28 set_fine_low fine28 1k
r_fine27 set_fine_low fine27 1k
r_fine26 set_fine_low fine26 1k
r_fine25 set_fine_low fine25 1k
r_fine24 set_fine_low fine24 1k
r_fine23 set_fine_low fine23 1k
r_fine22 set_fine_low fine22 1k
r_fine21 set_fine_low fine21 1k
r_fine20 set_fine_low fine20 1k
r_fine19 set_fine_low fine19 1k
r_fine18 set_fine_low fine18 1k
r_fine17 set_fine_low fine17 1k
r_fine16 set_fine_low fine16 1k
r_fine15 set_fine_low fine15 1k
r_fine14 set_fine_low fine14 1k
r_fine13 set_fine_low fine13 1k
r_fine12 set_fine_low fine12 1k
r_fine11 set_fine_low fine11 1k
r_fine10 set_fine_low fine10 1k
r_fine9 set_fine_low fine9 1k
r_fine8 set_fine_low fine8 1k
r_fine7 set_fine_low fine7 1k
r_fine6 set_fine_low fine6 1k
r_fine5 set_fine_low fine5 1k
r_fine4 set_fine_low fine4 1k
r_fine3 set_fine_low fine3 1k
r_fine2 set_fine_low fine2 1k
r_fine1 set_fine_low fine1 1k
r_fine0 set_fine_low fine0 1k

* START-UP KICK
* The tank nodes are held 20 mV apart at the operating point, so the coil starts near its
* running current and the swing settles within 2 ns.
.ic v(lp)={vdd+0.02} v(ln)={vdd-0.02}

* Guesses for the bias outputs. Without them the operating point fails at ss and -40 C.
.nodeset v(ib_dco)=0.5 v(vref)=0.95

.control
set num_threads=1
option method=trap
save v(lp) v(ln) v(ck_div) v(ck_out) i(vdco) v(vdd) v(set_coarse4) v(set_coarse3) v(set_coarse2) v(set_coarse1) v(set_coarse0) v(set_track_high) v(set_track_low) v(set_fine_high) v(set_fine_low)
* 7.5 ps is 50 steps a cycle at 2.66 GHz; trapezoidal warping reads at most 0.13% low.
tran 7.5p 98.3n
let tank = v(lp) - v(ln)
let supply = -i(vdco)
wrdata dco_sweep.dat tank v(ck_div) v(ck_out) supply v(vdd) v(set_coarse4) v(set_coarse3)
+ v(set_coarse2) v(set_coarse1) v(set_coarse0) v(set_track_high) v(set_track_low) v(set_fine_high)
+ v(set_fine_low)
.endc
.end
