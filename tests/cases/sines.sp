differential sines at 2.4 and 1.2 ghz with a mid-rail reference and a ramp
.param freq=2.4e9

.subckt tinstart
vdp dp 0 sin(0.6 0.3 {freq} 0 0 0)
vdn dn 0 sin(0.6 0.3 {freq} 0 0 180)
.ends

xdut tinstart
vmid mid 0 0.6
vramp ramp 0 pwl(0 0 60n 1.2)

.control
set num_threads=1
tran 5p 60n 0 5p
write sine_2g4.raw v(xdut.dp) v(xdut.dn) v(mid) v(ramp)
alterparam freq=1.2e9
reset
tran 5p 60n 0 5p
write sine_1g2.raw v(xdut.dp) v(xdut.dn) v(mid) v(ramp)
.endc
.end
