bohx2 input reflection
.include ../spice/bohx2.spice
.include ../spice/bohx2_det.spice
.include include/fixture.sp
.include include/codes_mid.sp
.include include/enable_high.sp
.include include/clock.sp

* 50 ohm port, AC-coupled, with a probe for the input current
Vport port_src 0 dc 0 ac 1
Rport port_src port_ac 50
Cport port_ac port_probe 50p
Vprobe port_probe RFIN 0

.control
* hold mode, code at mid
op
ac lin 11 1.2g 1.25g
let zin = v(rfin)/i(vprobe)
let gamma = (zin-50)/(zin+50)
let s11 = db(gamma)
meas ac s11_db max s11 from=1.2g to=1.25g
.endc
.end
