tinstart core alone, code 7 at mid fine voltage, tail from the core's mirror input at 146 uA
.include ../spice/xfmr.sp

vsupply vdd 0 {vdd}

* tank and the core's wires, as in the top
xtp dp_tank gn_tank vdd xfmr
xtn dn_tank gp_tank vdd xfmr
rwdp dp_tank dp_spine 0.296
lwdp dp_spine dp 0.0239n
rwdn dn_tank dn_spine 0.296
lwdn dn_spine dn 0.0239n
rwgp gp_tank gp 1.95
rwgn gn_tank gn 1.95
rwvss core_vss 0 0.297
xcore dp dn gp gn vtail core_iref sleep vtune code0 code1 code2 vdd core_vss core

* tail bias: the least reference current of the corners (ss, 1.08 V, -40 C)
* into the core's own mirror input, with vtail joined to it as the filter
* joins them in the top
iref vdd vtail 146u
rwiref vtail core_iref 5.63

* awake, code 7, mid fine voltage
vsleep sleep 0 0
vcode high 0 {vdd}
rcode2 high code2 1k
rcode1 high code1 1k
rcode0 high code0 1k
vtune tune 0 {vdd/2}
rtune tune vtune 1k

* start kick, about 10 mV differential
iseed dn dp pulse(0 300u 2n 10p 10p 10p 1)

.control
save v(dp) v(dn)
tran 5p 60n 0 5p
write core_swing.raw v(dp) v(dn)
.endc

.end
