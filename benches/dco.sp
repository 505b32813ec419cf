DCO band ends, bands set at the operating point, mid-band steps and power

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
* Logic levels at set_*, scaled to the rail and fed through 1 kohm. Each run loads its own
* levels with alter.
vset_coarse4 set_coarse4 0 pwl(0 0 1n 0)
vset_coarse3 set_coarse3 0 pwl(0 0 1n 0)
vset_coarse2 set_coarse2 0 pwl(0 0 1n 0)
vset_coarse1 set_coarse1 0 pwl(0 0 1n 0)
vset_coarse0 set_coarse0 0 pwl(0 0 1n 0)
vset_track_high set_track_high 0 pwl(0 0 1n 0)
vset_track_low set_track_low 0 pwl(0 0 1n 0)
vset_fine_high set_fine_high 0 pwl(0 0 1n 0)
vset_fine_low set_fine_low 0 pwl(0 0 1n 0)
e_coarse4 drive_coarse4 0 set_coarse4 0 {vdd}
e_coarse3 drive_coarse3 0 set_coarse3 0 {vdd}
e_coarse2 drive_coarse2 0 set_coarse2 0 {vdd}
e_coarse1 drive_coarse1 0 set_coarse1 0 {vdd}
e_coarse0 drive_coarse0 0 set_coarse0 0 {vdd}
e_track_high drive_track_high 0 set_track_high 0 {vdd}
e_track_low drive_track_low 0 set_track_low 0 {vdd}
e_fine_high drive_fine_high 0 set_fine_high 0 {vdd}
e_fine_low drive_fine_low 0 set_fine_low 0 {vdd}
r_coarse4 drive_coarse4 coarse4 1k
r_coarse3 drive_coarse3 coarse3 1k
r_coarse2 drive_coarse2 coarse2 1k
r_coarse1 drive_coarse1 coarse1 1k
r_coarse0 drive_coarse0 coarse0 1k
r_track15 drive_track_high track15 1k
r_track14 drive_track_high track14 1k
r_track13 drive_track_high track13 1k
r_track12 drive_track_high track12 1k
r_track11 drive_track_high track11 1k
r_track10 drive_track_high track10 1k
r_track9 drive_track_high track9 1k
r_track8 drive_track_high track8 1k
r_track7 drive_track_low track7 1k
r_track6 drive_track_low track6 1k
r_track5 drive_track_low track5 1k
r_track4 drive_track_low track4 1k
r_track3 drive_track_low track3 1k
r_track2 drive_track_low track2 1k
r_track1 drive_track_low track1 1k
r_track0 drive_track_low track0 1k
r_fine63 drive_fine_high fine63 1k
r_fine62 drive_fine_high fine62 1k
r_fine61 drive_fine_high fine61 1k
r_fine60 drive_fine_high fine60 1k
r_fine59 drive_fine_high fine59 1k
r_fine58 drive_fine_high fine58 1k
r_fine57 drive_fine_high fine57 1k
r_fine56 drive_fine_high fine56 1k
r_fine55 drive_fine_high fine55 1k
r_fine54 drive_fine_high fine54 1k
r_fine53 drive_fine_high fine53 1k
r_fine52 drive_fine_high fine52 1k
r_fine51 drive_fine_high fine51 1k
r_fine50 drive_fine_high fine50 1k
r_fine49 drive_fine_high fine49 1k
r_fine48 drive_fine_high fine48 1k
r_fine47 drive_fine_high fine47 1k
r_fine46 drive_fine_high fine46 1k
r_fine45 drive_fine_high fine45 1k
r_fine44 drive_fine_high fine44 1k
r_fine43 drive_fine_high fine43 1k
r_fine42 drive_fine_high fine42 1k
r_fine41 drive_fine_high fine41 1k
r_fine40 drive_fine_high fine40 1k
r_fine39 drive_fine_high fine39 1k
r_fine38 drive_fine_high fine38 1k
r_fine37 drive_fine_high fine37 1k
r_fine36 drive_fine_high fine36 1k
r_fine35 drive_fine_high fine35 1k
r_fine34 drive_fine_high fine34 1k
r_fine33 drive_fine_high fine33 1k
r_fine32 drive_fine_high fine32 1k
r_fine31 drive_fine_low fine31 1k
r_fine30 drive_fine_low fine30 1k
r_fine29 drive_fine_low fine29 1k
r_fine28 drive_fine_low fine28 1k
r_fine27 drive_fine_low fine27 1k
r_fine26 drive_fine_low fine26 1k
r_fine25 drive_fine_low fine25 1k
r_fine24 drive_fine_low fine24 1k
r_fine23 drive_fine_low fine23 1k
r_fine22 drive_fine_low fine22 1k
r_fine21 drive_fine_low fine21 1k
r_fine20 drive_fine_low fine20 1k
r_fine19 drive_fine_low fine19 1k
r_fine18 drive_fine_low fine18 1k
r_fine17 drive_fine_low fine17 1k
r_fine16 drive_fine_low fine16 1k
r_fine15 drive_fine_low fine15 1k
r_fine14 drive_fine_low fine14 1k
r_fine13 drive_fine_low fine13 1k
r_fine12 drive_fine_low fine12 1k
r_fine11 drive_fine_low fine11 1k
r_fine10 drive_fine_low fine10 1k
r_fine9 drive_fine_low fine9 1k
r_fine8 drive_fine_low fine8 1k
r_fine7 drive_fine_low fine7 1k
r_fine6 drive_fine_low fine6 1k
r_fine5 drive_fine_low fine5 1k
r_fine4 drive_fine_low fine4 1k
r_fine3 drive_fine_low fine3 1k
r_fine2 drive_fine_low fine2 1k
r_fine1 drive_fine_low fine1 1k
r_fine0 drive_fine_low fine0 1k

* START-UP KICK
* The tank nodes are held 20 mV apart at the operating point, so the coil starts near its
* running current.
.ic v(lp)={vdd+0.02} v(ln)={vdd-0.02}

* Guesses for the bias outputs. Without them the operating point fails at ss and -40 C.
.nodeset v(ib_dco)=0.5 v(vref)=0.95

* RUNS
* Every run starts from its own operating point, and the first code of each is the one set
* there. Within a run only bits 0 and 1 and the tracking bank ever fall, because a falling
* bit's switch node climbs to vdd through 26 kohm and the larger bits would need tens of ns to
* settle. The last run applies bands 16, 24 and 31 after the start, and 0 after a step away,
* for comparison with the same codes set at the operating point. Each code is measured over
* the last 0.6 ns of its hold, after 0.3 to 3.2 ns for the tank to settle.
* reset precedes each run: without it, the second and later runs start without the coil
* current of the .ic kick and take 5 ns to grow.

.control
set num_threads=1
option method=trap
save v(lp) v(ln) v(ck_div) v(ck_out) i(vdco) v(vdd) v(drive_coarse4) v(drive_coarse3) v(drive_coarse2) v(drive_coarse1) v(drive_coarse0) v(drive_track_high) v(drive_track_low) v(drive_fine_high) v(drive_fine_low)

* BANDS 4 TO 7
reset
alter @vset_coarse4[pwl] = [ 0n 0 12.9n 0 ]
alter @vset_coarse3[pwl] = [ 0n 0 12.9n 0 ]
alter @vset_coarse2[pwl] = [ 0n 1 12.9n 1 ]
alter @vset_coarse1[pwl] = [ 0n 0 5.05n 0 5.1n 1 9.05n 1 9.1n 0 11.35n 0 11.4n 1 12.9n 1 ]
alter @vset_coarse0[pwl] = [ 0n 0 3.75n 0 3.8n 1 6.55n 1 6.6n 0 10.05n 0 10.1n 1 12.9n 1 ]
alter @vset_track_high[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
alter @vset_track_low[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
alter @vset_fine_high[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
alter @vset_fine_low[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
tran 7.5p 12.9n
let tank = v(lp) - v(ln)
let supply = -i(vdco)
wrdata dco_run1.dat tank v(ck_div) v(ck_out) supply v(vdd) v(drive_coarse4) v(drive_coarse3) v(drive_coarse2) v(drive_coarse1) v(drive_coarse0) v(drive_track_high) v(drive_track_low) v(drive_fine_high) v(drive_fine_low)
destroy all

* BANDS 8 TO 11
reset
alter @vset_coarse4[pwl] = [ 0n 0 12.9n 0 ]
alter @vset_coarse3[pwl] = [ 0n 1 12.9n 1 ]
alter @vset_coarse2[pwl] = [ 0n 0 12.9n 0 ]
alter @vset_coarse1[pwl] = [ 0n 0 5.05n 0 5.1n 1 9.05n 1 9.1n 0 11.35n 0 11.4n 1 12.9n 1 ]
alter @vset_coarse0[pwl] = [ 0n 0 3.75n 0 3.8n 1 6.55n 1 6.6n 0 10.05n 0 10.1n 1 12.9n 1 ]
alter @vset_track_high[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
alter @vset_track_low[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
alter @vset_fine_high[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
alter @vset_fine_low[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
tran 7.5p 12.9n
let tank = v(lp) - v(ln)
let supply = -i(vdco)
wrdata dco_run2.dat tank v(ck_div) v(ck_out) supply v(vdd) v(drive_coarse4) v(drive_coarse3) v(drive_coarse2) v(drive_coarse1) v(drive_coarse0) v(drive_track_high) v(drive_track_low) v(drive_fine_high) v(drive_fine_low)
destroy all

* BANDS 12 TO 15
reset
alter @vset_coarse4[pwl] = [ 0n 0 12.9n 0 ]
alter @vset_coarse3[pwl] = [ 0n 1 12.9n 1 ]
alter @vset_coarse2[pwl] = [ 0n 1 12.9n 1 ]
alter @vset_coarse1[pwl] = [ 0n 0 5.05n 0 5.1n 1 9.05n 1 9.1n 0 11.35n 0 11.4n 1 12.9n 1 ]
alter @vset_coarse0[pwl] = [ 0n 0 3.75n 0 3.8n 1 6.55n 1 6.6n 0 10.05n 0 10.1n 1 12.9n 1 ]
alter @vset_track_high[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
alter @vset_track_low[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
alter @vset_fine_high[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
alter @vset_fine_low[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
tran 7.5p 12.9n
let tank = v(lp) - v(ln)
let supply = -i(vdco)
wrdata dco_run3.dat tank v(ck_div) v(ck_out) supply v(vdd) v(drive_coarse4) v(drive_coarse3) v(drive_coarse2) v(drive_coarse1) v(drive_coarse0) v(drive_track_high) v(drive_track_low) v(drive_fine_high) v(drive_fine_low)
destroy all

* BANDS 16 TO 19 AND THE MID-BAND STEPS
reset
alter @vset_coarse4[pwl] = [ 0n 1 19.5n 1 ]
alter @vset_coarse3[pwl] = [ 0n 0 19.5n 0 ]
alter @vset_coarse2[pwl] = [ 0n 0 19.5n 0 ]
alter @vset_coarse1[pwl] = [ 0n 0 5.05n 0 5.1n 1 10.35n 1 10.4n 0 19.5n 0 ]
alter @vset_coarse0[pwl] = [ 0n 0 3.75n 0 3.8n 1 6.55n 1 6.6n 0 9.05n 0 9.1n 1 11.35n 1 11.4n 0 19.5n 0 ]
alter @vset_track_high[pwl] = [ 0n 0 7.45n 0 7.5n 1 13.45n 1 13.5n 0 19.5n 0 ]
alter @vset_track_low[pwl] = [ 0n 0 7.45n 0 7.5n 1 17.65n 1 17.7n 0 19.5n 0 ]
alter @vset_fine_high[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.25n 1 12.3n 0 16.45n 0 16.5n 1 17.65n 1 17.7n 0 19.5n 0 ]
alter @vset_fine_low[pwl] = [ 0n 0 7.45n 0 7.5n 1 15.25n 1 15.3n 0 16.45n 0 16.5n 1 19.5n 1 ]
tran 7.5p 19.5n
let tank = v(lp) - v(ln)
let supply = -i(vdco)
wrdata dco_run4.dat tank v(ck_div) v(ck_out) supply v(vdd) v(drive_coarse4) v(drive_coarse3) v(drive_coarse2) v(drive_coarse1) v(drive_coarse0) v(drive_track_high) v(drive_track_low) v(drive_fine_high) v(drive_fine_low)
destroy all

* BANDS 20 TO 23
reset
alter @vset_coarse4[pwl] = [ 0n 1 12.9n 1 ]
alter @vset_coarse3[pwl] = [ 0n 0 12.9n 0 ]
alter @vset_coarse2[pwl] = [ 0n 1 12.9n 1 ]
alter @vset_coarse1[pwl] = [ 0n 0 5.05n 0 5.1n 1 9.05n 1 9.1n 0 11.35n 0 11.4n 1 12.9n 1 ]
alter @vset_coarse0[pwl] = [ 0n 0 3.75n 0 3.8n 1 6.55n 1 6.6n 0 10.05n 0 10.1n 1 12.9n 1 ]
alter @vset_track_high[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
alter @vset_track_low[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
alter @vset_fine_high[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
alter @vset_fine_low[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
tran 7.5p 12.9n
let tank = v(lp) - v(ln)
let supply = -i(vdco)
wrdata dco_run5.dat tank v(ck_div) v(ck_out) supply v(vdd) v(drive_coarse4) v(drive_coarse3) v(drive_coarse2) v(drive_coarse1) v(drive_coarse0) v(drive_track_high) v(drive_track_low) v(drive_fine_high) v(drive_fine_low)
destroy all

* BANDS 24 TO 27
reset
alter @vset_coarse4[pwl] = [ 0n 1 12.9n 1 ]
alter @vset_coarse3[pwl] = [ 0n 1 12.9n 1 ]
alter @vset_coarse2[pwl] = [ 0n 0 12.9n 0 ]
alter @vset_coarse1[pwl] = [ 0n 0 5.05n 0 5.1n 1 9.05n 1 9.1n 0 11.35n 0 11.4n 1 12.9n 1 ]
alter @vset_coarse0[pwl] = [ 0n 0 3.75n 0 3.8n 1 6.55n 1 6.6n 0 10.05n 0 10.1n 1 12.9n 1 ]
alter @vset_track_high[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
alter @vset_track_low[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
alter @vset_fine_high[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
alter @vset_fine_low[pwl] = [ 0n 0 7.45n 0 7.5n 1 12.9n 1 ]
tran 7.5p 12.9n
let tank = v(lp) - v(ln)
let supply = -i(vdco)
wrdata dco_run6.dat tank v(ck_div) v(ck_out) supply v(vdd) v(drive_coarse4) v(drive_coarse3) v(drive_coarse2) v(drive_coarse1) v(drive_coarse0) v(drive_track_high) v(drive_track_low) v(drive_fine_high) v(drive_fine_low)
destroy all

* BANDS 28 TO 31
reset
alter @vset_coarse4[pwl] = [ 0n 1 12.6n 1 ]
alter @vset_coarse3[pwl] = [ 0n 1 12.6n 1 ]
alter @vset_coarse2[pwl] = [ 0n 1 12.6n 1 ]
alter @vset_coarse1[pwl] = [ 0n 1 3.75n 1 3.8n 0 5.65n 0 5.7n 1 8.75n 1 8.8n 0 11.05n 0 11.1n 1 12.6n 1 ]
alter @vset_coarse0[pwl] = [ 0n 1 4.75n 1 4.8n 0 9.75n 0 9.8n 1 12.6n 1 ]
alter @vset_track_high[pwl] = [ 0n 0 7.15n 0 7.2n 1 12.6n 1 ]
alter @vset_track_low[pwl] = [ 0n 0 7.15n 0 7.2n 1 12.6n 1 ]
alter @vset_fine_high[pwl] = [ 0n 0 7.15n 0 7.2n 1 12.6n 1 ]
alter @vset_fine_low[pwl] = [ 0n 0 7.15n 0 7.2n 1 12.6n 1 ]
tran 7.5p 12.6n
let tank = v(lp) - v(ln)
let supply = -i(vdco)
wrdata dco_run7.dat tank v(ck_div) v(ck_out) supply v(vdd) v(drive_coarse4) v(drive_coarse3) v(drive_coarse2) v(drive_coarse1) v(drive_coarse0) v(drive_track_high) v(drive_track_low) v(drive_fine_high) v(drive_fine_low)
destroy all

* BANDS 0 TO 3, THEN 16, 24 AND 31 APPLIED AFTER THE START
reset
alter @vset_coarse4[pwl] = [ 0n 0 13.75n 0 13.8n 1 20.8n 1 ]
alter @vset_coarse3[pwl] = [ 0n 0 16.85n 0 16.9n 1 20.8n 1 ]
alter @vset_coarse2[pwl] = [ 0n 0 18.95n 0 19n 1 20.8n 1 ]
alter @vset_coarse1[pwl] = [ 0n 0 5.95n 0 6n 1 11.45n 1 11.5n 0 18.95n 0 19n 1 20.8n 1 ]
alter @vset_coarse0[pwl] = [ 0n 0 3.75n 0 3.8n 1 5.05n 1 5.1n 0 7.45n 0 7.5n 1 10.55n 1 10.6n 0 12.45n 0 12.5n 1 13.75n 1 13.8n 0 18.95n 0 19n 1 20.8n 1 ]
alter @vset_track_high[pwl] = [ 0n 1 8.75n 1 8.8n 0 20.8n 0 ]
alter @vset_track_low[pwl] = [ 0n 1 8.75n 1 8.8n 0 20.8n 0 ]
alter @vset_fine_high[pwl] = [ 0n 1 8.75n 1 8.8n 0 20.8n 0 ]
alter @vset_fine_low[pwl] = [ 0n 1 8.75n 1 8.8n 0 20.8n 0 ]
tran 7.5p 20.8n
let tank = v(lp) - v(ln)
let supply = -i(vdco)
wrdata dco_run8.dat tank v(ck_div) v(ck_out) supply v(vdd) v(drive_coarse4) v(drive_coarse3) v(drive_coarse2) v(drive_coarse1) v(drive_coarse0) v(drive_track_high) v(drive_track_low) v(drive_fine_high) v(drive_fine_low)
destroy all
.endc
.end
