coil impedance at 2.44 GHz
.include ../spice/coil.sp

xcoil lp ln ct coil
vtap ct 0 dc 0
idrive_p 0 lp dc 0 ac 1
idrive_n ln 0 dc 0 ac 1

.control
ac lin 1 2.44g 2.44g
let zdiff = v(lp) - v(ln)
let omega = 2 * pi * frequency
let coil_l_nh = imag(zdiff) / omega * 1e9
let coil_q = imag(zdiff) / real(zdiff)
print coil_l_nh coil_q
.endc
.end
