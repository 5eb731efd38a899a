Tian probe on a two-pole loop with a 100 Ohm driver into 10k and 10p
* driver is an inverting gain of 1000 with poles at 1 kHz and 1 MHz
ey e1 0 y 0 -1000
r1 e1 p1 1k
c1 p1 0 159.15n
ep p1b 0 p1 0 1
r2 p1b p2 1k
c2 p2 0 159.15p
eo eo 0 p2 0 1
ro eo x 100
vprobe y x dc 0 ac 1
iprobe 0 x dc 0 ac 0
rl y 0 10k
cl y 0 10p
.control
set wr_singlescale
set wr_vecnames
ac dec 50 1 1g
wrdata loop_voltage.txt v(x) v(y) i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 1 1g
wrdata loop_current.txt v(x) v(y) i(vprobe)
.endc
.end
