codes 0 to 7 in one run, as in the codes deck: code 0 until 30 ns, then 20 ns a code
* four sweeps, chosen by sweep = 0 to 3, in MHz:
* 0 middle: 2800 2720 2650 2600 2570 2510 2420 2380
* 1 first: 2800 2770 2690 2620 2570 2510 2420 2380
* 2 last: 2800 2720 2650 2600 2540 2450 2410 2380
* 3 rise: 2800 2720 2650 2600 2630 2570 2480 2440
.param sweep=0
.param f0={(sweep == 0 ? 2800 : sweep == 1 ? 2800 : sweep == 2 ? 2800 : 2800)*1e6}
.param f1={(sweep == 0 ? 2720 : sweep == 1 ? 2770 : sweep == 2 ? 2720 : 2720)*1e6}
.param f2={(sweep == 0 ? 2650 : sweep == 1 ? 2690 : sweep == 2 ? 2650 : 2650)*1e6}
.param f3={(sweep == 0 ? 2600 : sweep == 1 ? 2620 : sweep == 2 ? 2600 : 2600)*1e6}
.param f4={(sweep == 0 ? 2570 : sweep == 1 ? 2570 : sweep == 2 ? 2540 : 2630)*1e6}
.param f5={(sweep == 0 ? 2510 : sweep == 1 ? 2510 : sweep == 2 ? 2450 : 2570)*1e6}
.param f6={(sweep == 0 ? 2420 : sweep == 1 ? 2420 : sweep == 2 ? 2410 : 2480)*1e6}
.param f7={(sweep == 0 ? 2380 : sweep == 1 ? 2380 : sweep == 2 ? 2380 : 2440)*1e6}

* the phase in cycles is the integral of the frequency on a 1 F capacitor
bfreq freq 0 v = time < 30n ? f0 : time < 50n ? f1 : time < 70n ? f2 : time < 90n ? f3 : time < 110n ? f4 : time < 130n ? f5 : time < 150n ? f6 : f7
bphase 0 phase i = v(freq)
cphase phase 0 1 ic=0

.subckt tinstart phase
bdp dp 0 v = 0.9 + 0.25*sin(2*pi*v(phase))
bdn dn 0 v = 0.9 - 0.25*sin(2*pi*v(phase))
.ends

xdut phase tinstart

.control
set num_threads=1
foreach sweep 0 1 2 3
  alterparam sweep=$sweep
  reset
  tran 5p 170n 0 5p uic
  write codes_{$sweep}.raw v(xdut.dp) v(xdut.dn)
end
.endc
.end
