* output buffer: swing, rise time and power into the transmitter

.option method=trap
.param tck={1/2.44g}

* SUPPLIES
vsup vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}

* CLOCK
* Two kit inverters stand in for the DCO's output inverter.
vck ckg 0 pulse(0 {vdd} 0.1n 30p 30p {tck/2-30p} {tck})
rck ckg ck0 50
xsh1 ck1 ck0 vdd 0 sg13g2_inv_1
xsh2 ck ck1 vdd 0 sg13g2_inv_4
cw1 ck1 0 0.4f $ wire
cw2 ck 0 1f $ wire

* BUFFER AND LOAD
xbuf vdd_buf 0 ck out outbuf
* transmitter input, 50 fF
xload out 0 cap_cmim w=5.77u l=5.77u

.control
set num_threads=1
tran 2p 8.2n 0 4p
* a failed meas keeps the old value, so each starts where the check below fails
let out_high = -1
let out_low = 2
let rise_start = 1
let rise_end = 0
let fall_start = 1
let fall_end = 0
let supply = v(vdd)
let low = 0.1 * supply[0]
let high = 0.9 * supply[0]
meas tran out_high max v(out) from=4.1n to=8.2n
meas tran out_low min v(out) from=4.1n to=8.2n
meas tran rise_start when v(out)=$&low rise=6
meas tran rise_end when v(out)=$&high rise=6
meas tran fall_start when v(out)=$&high fall=6
meas tran fall_end when v(out)=$&low fall=6
meas tran supply_current avg i(vbuf) from=4.1n to=8.2n
let swing_v = out_high - out_low
if rise_end > rise_start and fall_end > fall_start and swing_v > 0
  let rise_ps = (rise_end - rise_start) * 1e12
  let fall_ps = (fall_end - fall_start) * 1e12
  let power_mw = -supply_current * supply[0] * 1e3
  echo "outbuf_swing_v = $&swing_v"
  echo "outbuf_rise_ps = $&rise_ps"
  echo "outbuf_fall_ps = $&fall_ps"
  echo "outbuf_power_mw = $&power_mw"
else
  echo "outbuf: edge measurement failed"
  quit 1
end
.endc

.end
