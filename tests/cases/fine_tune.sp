fine tuning at codes 0 and 7, vtune in five steps of 0.3 v
.param code=0 step=0
.param freq={(code == 0 ? 2.3e9 + 40e6*step - 4e6*step*step : 2.6e9 + 30e6*step - 2e6*step*step)}

* gate swing falls with the code on vgp and rises on vgn
.subckt core
vvgp vgp 0 sin(0.5 {0.35 - 0.01*code} {freq} 0 0 0)
vvgn vgn 0 sin(0.5 {0.3 + 0.01*code} {freq} 0 0 180)
.ends

.subckt tinstart
vdp dp 0 sin(0.9 0.25 {freq} 0 0 0)
vdn dn 0 sin(0.9 0.25 {freq} 0 0 180)
xcore core
.ends

xdut tinstart
vvtune vtune 0 {0.3*step}

.control
set num_threads=1
foreach code 0 7
  foreach step 0 1 2 3 4
    alterparam code=$code
    alterparam step=$step
    reset
    tran 5p 30n 0 5p
    write tune_{$code}_{$step}.raw v(xdut.dp) v(xdut.dn) v(xdut.xcore.vgp) v(xdut.xcore.vgn) v(vtune)
  end
end
.endc
.end
