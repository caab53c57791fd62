fine tuning at codes 0 and 7 in one run, levels as in the tune deck
* frequencies in MHz: code 0 at 2300 + 40 s - 4 s^2, code 7 at 2600 + 30 s - 2 s^2,
* s = vtune/(vdd/4); the level s = 2.5 from 90.05 ns is reached with an 8 ns
* time constant. swap = 1 exchanges the code 0 levels s = 2 and s = 3
.param swap=0
.param tau=8n
.param f00=2300e6 f01=2336e6 f02={swap ? 2384e6 : 2364e6} f03={swap ? 2364e6 : 2384e6} f04=2396e6
.param f0h=2375e6
.param f70=2600e6 f71=2628e6 f72=2652e6 f73=2672e6 f74=2688e6

* the phase in cycles is the integral of the frequency on a 1 F capacitor
bfreq freq 0 v = time < 30n ? f00 : time < 60n ? f01 : time < 90.05n ? f02
+ : time < 150n ? f02 + (f0h - f02)*(1 - exp(-(time - 90.05n)/tau))
+ : time < 180n ? f03 : time < 245n ? (time < 210n ? f04 : f74)
+ : time < 275n ? f73 : time < 305n ? f72 : time < 335n ? f71 : f70
bphase 0 phase i = v(freq)
cphase phase 0 1 ic=0

* gate swing falls with the code on vgp and rises on vgn
.subckt core phase
bvgp vgp 0 v = 0.5 + (time < 210n ? 0.35 : 0.28)*sin(2*pi*v(phase))
bvgn vgn 0 v = 0.5 - (time < 210n ? 0.3 : 0.37)*sin(2*pi*v(phase))
.ends

.subckt tinstart phase
bdp dp 0 v = 0.9 + 0.25*sin(2*pi*v(phase))
bdn dn 0 v = 0.9 - 0.25*sin(2*pi*v(phase))
xcore phase core
.ends

xdut phase tinstart
vvtune vtune 0 pwl(0 0 30n 0 30.1n 0.3 60n 0.3 60.1n 0.6 90n 0.6 90.1n 0.75 150n 0.75 150.1n 0.9
+ 180n 0.9 180.1n 1.2 245n 1.2 245.1n 0.9 275n 0.9 275.1n 0.6 305n 0.6 305.1n 0.3 335n 0.3 335.1n 0)

.control
set num_threads=1
tran 5p 365n 0 5p uic
write tune.raw v(xdut.dp) v(xdut.dn) v(xdut.xcore.vgp) v(xdut.xcore.vgn) v(vtune)
alterparam swap=1
reset
tran 5p 365n 0 5p uic
write tune_swapped.raw v(xdut.dp) v(xdut.dn) v(xdut.xcore.vgp) v(xdut.xcore.vgn) v(vtune)
.endc
.end
