tinstart core alone, code 7 at mid fine voltage, tail from a mirror diode at 146 uA
.include ../spice/xfmr.sp

vsupply vdd 0 {vdd}

* tank and the core's wire resistance, as in the top
xtp dp_tank gn_tank vdd xfmr
xtn dn_tank gp_tank vdd xfmr
rwdp dp_tank dp 0.153
rwdn dn_tank dn 0.153
rwgp gp_tank gp 2.28
rwgn gn_tank gn 2.35
xcore dp dn gp gn vtail sleep vtune code0 code1 code2 vdd 0 core

* tail bias: a copy of the mirror's input device, fed with the least
* reference current of the corners (ss, 1.08 V, -40 C)
iref vdd vtail 146u
xdiode vtail vtail 0 0 sg13_lv_nmos w=12u l=2u ng=3 as=3.04p ad=1.52p ps=16.76u pd=8.76u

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
