two-pole loop with a known phase margin for the loop-gain measurement
* forward gain -100 with poles at 100 kHz and 10 MHz; the loop is cut between x (driving) and y (driven)
E1 n1 0 y 0 -100
R1 n1 n2 1k
C1 n2 0 1.5915n
E2 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 15.915p
R3 n4 x 10
Rl y 0 1meg
Vprobe x y dc 0 ac 1
Iprobe 0 x dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
ac dec 50 1k 1g
let v_voltage = v(x)
let i_voltage = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1k 1g
let v_current = v(x)
let i_current = i(vprobe)
let v_voltage = ac1.v_voltage
let i_voltage = ac1.i_voltage
wrdata tian_two_pole.txt v_voltage i_voltage v_current i_current
.endc
.end
