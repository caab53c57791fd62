one differential tone a raw file, named by its frequency in mhz
.param mhz=2400

.subckt tinstart
vdp dp 0 sin(0.9 0.25 {mhz*1e6} 0 0 0)
vdn dn 0 sin(0.9 0.25 {mhz*1e6} 0 0 180)
.ends

xdut tinstart

.control
set num_threads=1
foreach mhz 2380 2410 2420 2440 2450 2480 2510 2540 2570 2600 2620 2630 2650 2690 2720 2770 2800
  alterparam mhz=$mhz
  reset
  tran 5p 30n 0 5p
  write tone_{$mhz}.raw v(xdut.dp) v(xdut.dn)
end
.endc
.end
