band deck output: code 0 at 2.55 GHz until 100 ns, then code 7 at 2.33 GHz
.param f0=2.55e9 f7=2.33e9

* supply current enters the drain against the reference direction of l1, so
* i(l1) is negative. the ripple runs at 2.5 ghz to fill each 20 ns window exactly
.subckt xfmr
bsupply 0 d i = (time < 100n ? -1.5m : -1.2m) + 0.4m*sin(2*pi*2.5e9*time)
l1 d 0 1n
.ends

* the bank node u0a1 and the gate gn carry a bump after the 1 ns edge, which
* only a peak over the whole run sees; gp carries a larger one before the
* edge, which must not count. the bank switch is off at code 0 and on at code 7
.subckt core
vtail tail 0 0.2
bvgp vgp 0 v = 0.5 + (time < 100n ? 0.4*sin(2*pi*f0*time) : 0.32*sin(2*pi*f7*time))
bvgn vgn 0 v = 0.5 + (time < 100n ? 0.45*sin(2*pi*f0*time) : 0.32*sin(2*pi*f7*time))
bsw0 sw0 0 v = (time < 100n ? 0 : 1.0)
bu0a1 u0a1 0 v = (time < 100n ? 0.6 + 0.3*sin(2*pi*f0*time) + (time > 5n && time < 6n ? 0.3 : 0) : 0.02*sin(2*pi*f7*time))
bu0b1 u0b1 0 v = (time < 100n ? 0.6 - 0.3*sin(2*pi*f0*time) : -0.02*sin(2*pi*f7*time))
.ends

.subckt tinstart
bdp dp 0 v = 1.2 + (time < 100n ? 0.3*sin(2*pi*f0*time) : 0.22*sin(2*pi*f7*time))
bdn dn 0 v = 1.2 - (time < 100n ? 0.3*sin(2*pi*f0*time) : 0.22*sin(2*pi*f7*time))
bgp gp 0 v = 0.7 - (time < 100n ? 0.35*sin(2*pi*f0*time) : 0.27*sin(2*pi*f7*time)) + (time > 0.2n && time < 0.6n ? 0.5 : 0)
bgn gn 0 v = 0.7 + (time < 100n ? 0.37*sin(2*pi*f0*time) : 0.29*sin(2*pi*f7*time)) + (time > 3n && time < 4n ? 0.1 : 0)
xtp xfmr
xtn xfmr
xcore core
.ends

xdut tinstart
vvdd vdd 0 1.2
vvtune vtune 0 0.6

* outn dips by 0.2 V after the edge, so the n follower's gate-source voltage
* sets the peak
boutp outp 0 v = 0.6 + (time < 100n ? 0.2*sin(2*pi*f0*time) : 0.15*sin(2*pi*f7*time))
boutn outn 0 v = 0.6 - (time < 100n ? 0.2*sin(2*pi*f0*time) : 0.15*sin(2*pi*f7*time)) - (time > 7n && time < 8n ? 0.2 : 0)

.control
set num_threads=1
tran 5p 130n 0 5p
write band.raw v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn) v(xdut.xcore.tail) v(xdut.xcore.vgp) v(xdut.xcore.vgn) v(vtune) v(outp) v(outn) v(xdut.xcore.u0a1) v(xdut.xcore.u0b1) v(xdut.xcore.sw0) v(vdd) i(l.xdut.xtp.l1) i(l.xdut.xtn.l1)
.endc
.end
