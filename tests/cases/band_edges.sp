band edges at codes 0 and 7 with winding currents and core stress nodes
.param code=0
.param freq={(code == 0 ? 2.55e9 : 2.33e9)}
.param side={(code == 0 ? 0.3 : 0.22)}
.param supply={(code == 0 ? 1.5m : 1.2m)}

* supply current enters the drain against the reference direction of l1, so
* i(l1) is negative. the ripple runs at 2.5 ghz to fill the 20 ns window exactly
.subckt xfmr
isupply 0 d sin({-supply} 0.4m 2.5g 0 0 0)
l1 d 0 1n
.ends

.subckt core
vtail tail 0 0.2
vvgp vgp 0 sin(0.5 {side + 0.1} {freq} 0 0 0)
.ends

.subckt tinstart
vdp dp 0 sin(1.2 {side} {freq} 0 0 0)
vdn dn 0 sin(1.2 {side} {freq} 0 0 180)
vgp gp 0 sin(0.7 {side + 0.05} {freq} 0 0 180)
xtp xfmr
xtn xfmr
xcore core
.ends

xdut tinstart
vvtune vtune 0 0.6

.control
set num_threads=1
tran 5p 30n 0 5p
write band_code0.raw v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.xcore.tail) v(xdut.xcore.vgp) v(vtune) i(l.xdut.xtp.l1) i(l.xdut.xtn.l1)
alterparam code=7
reset
tran 5p 30n 0 5p
write band_code7.raw v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.xcore.tail) v(xdut.xcore.vgp) v(vtune) i(l.xdut.xtp.l1) i(l.xdut.xtn.l1)
.endc
.end
