fine tuning at codes 0 and 7 in one run, levels as in the tune deck
* frequencies in MHz: code 0 at 2300 + 40 s - 4 s^2, code 7 at 2600 + 30 s - 2 s^2,
* s = vtune/(vdd/4); the level s = 2.5 from 75.05 ns is reached with an 8 ns
* time constant. swap = 1 exchanges the code 0 levels s = 2 and s = 3
.param swap=0
.param tau=8n
.param f00=2300e6 f01=2336e6 f02={swap ? 2384e6 : 2364e6} f03={swap ? 2364e6 : 2384e6} f04=2396e6
.param f0h=2375e6
.param f70=2600e6 f71=2628e6 f72=2652e6 f73=2672e6 f74=2688e6

* the phase in cycles is the integral of the frequency on a 1 F capacitor
bfreq freq 0 v = time < 25n ? f00 : time < 50n ? f01 : time < 75.05n ? f02
+ : time < 135n ? f02 + (f0h - f02)*(1 - exp(-(time - 75.05n)/tau))
+ : time < 160n ? f03 : time < 215n ? (time < 185n ? f04 : f74)
+ : time < 240n ? f73 : time < 265n ? f72 : time < 290n ? f71 : f70
bphase 0 phase i = v(freq)
cphase phase 0 1 ic=0

* gate swing falls with the code on vgp and rises on vgn
.subckt core phase
bvgp vgp 0 v = 0.5 + (time < 185n ? 0.35 : 0.28)*sin(2*pi*v(phase))
bvgn vgn 0 v = 0.5 - (time < 185n ? 0.3 : 0.37)*sin(2*pi*v(phase))
.ends

.subckt tinstart phase
bdp dp 0 v = 0.9 + 0.25*sin(2*pi*v(phase))
bdn dn 0 v = 0.9 - 0.25*sin(2*pi*v(phase))
xcore phase core
.ends

xdut phase tinstart
vvtune vtune 0 pwl(0 0 25n 0 25.1n 0.3 50n 0.3 50.1n 0.6 75n 0.6 75.1n 0.75 135n 0.75 135.1n 0.9
+ 160n 0.9 160.1n 1.2 215n 1.2 215.1n 0.9 240n 0.9 240.1n 0.6 265n 0.6 265.1n 0.3 290n 0.3 290.1n 0)

.control
set num_threads=1
tran 5p 315n 0 5p uic
write tune.raw v(xdut.dp) v(xdut.dn) v(xdut.xcore.vgp) v(xdut.xcore.vgn) v(vtune)
alterparam swap=1
reset
tran 5p 315n 0 5p uic
write tune_swapped.raw v(xdut.dp) v(xdut.dn) v(xdut.xcore.vgp) v(xdut.xcore.vgn) v(vtune)
.endc
.end
